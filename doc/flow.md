# The self-test logic through OpenROAD

The self-test logic (rtl/selftest.sv) is taken through the stock OpenROAD-flow-scripts (ORFS) flow on
sky130hd, from synthesis to detailed route and GDS. The routed design is then timed at the slow and the fast
corner, one corner in each session, with the parasitics extracted from the route and a 5% derate. The flow
sizes nothing by hand and adds no cells of its own beyond what the stock steps insert.

## Running it

`make flow` runs `flow/run.sh build/flow` on two cores. The script takes the work folder as its argument,
works in $SIGNOFF_DIR when it runs as a sign-off command bench, and otherwise uses build/flow. ORFS's logs,
objects, reports and results go under that folder (WORK_HOME), and are removed at the start of every run,
so nothing from an earlier run is reused. When it ends it prints three lines.

| figure | meaning |
|---|---|
| route_violations | detailed-route DRC violations of the final route (ORFS's metric detailedroute__route__drc_errors) |
| slack_slow_ns | worst of setup and hold slack at ss_n40C_1v60 |
| slack_fast_ns | worst of setup and hold slack at ff_100C_1v95 |

If a step of the flow fails, a result file is missing, or a timing session stops or gives no slack, the
script prints the cause on stderr, prints none of the three lines and exits with 1. The ORFS log is
orfs.log in the work folder, and each corner's timing report is sta_slow.log or sta_fast.log.

## Flow setup

flow/config.mk follows the form of ORFS's gcd example. Synthesis reads the SystemVerilog through Yosys's
built-in read_slang (SYNTH_HDL_FRONTEND = slang), and abc maps against the fastest clock (6.06 ns). The
flow repairs timing at two corners (CORNERS = slow fast), with the ss_n40C_1v60 and ff_100C_1v95 Liberty
files of the kit, and with 0.1 ns of setup and hold margin. The core is sized for 35% utilisation, which
gives a die of 58 by 58 um.

The output delays count from tck's mean arrival at its registers, which exists only once the clock tree is
built. So the stock timing repair after CTS is skipped (SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl
sets `::clock_tree_built`, reads the SDC again, repairs timing and legalises. The tie cells (conb_1) keep
one free site on each side at every legalisation (flow/pad_tie.tcl), because a conb_1 next to some cells
breaks npc.2 in the GDS.

## Constraints

flow/selftest.sdc holds the constraints that the flow repairs against and that the final timing reads.

### Clocks

The three clocks are declared at their fastest, clk_in8 at 82.5 MHz (12.12 ns), clk_out8 at 165 MHz
(6.06 ns) and tck at 20 MHz (50 ns), with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is
driven by a sky130_fd_sc_hd__buf_2 and every output sees 20 fF. The derate of 5% (early 0.95, late 1.05)
is in the SDC, so the flow repairs against the same derate that the final timing applies.

### Crossings

The clocks are unrelated, so every path between them must be left out of synchronous timing and still
bounded. We do not use `set_clock_groups -asynchronous` for this, because OpenSTA gives the groups priority
over `set_max_delay`. With the groups added, the path into win_o1 comes out unconstrained (slack INF)
instead of bounded. Each crossing therefore has its own `set_max_delay -ignore_clock_latency` (OpenSTA's
form of -datapath_only) and a `set_false_path -hold`.

| crossing | from | to | bound |
|---|---|---|---|
| window into its synchroniser | clk_in8 registers | win_o1 D | 6.06 ns |
| done_in into its synchroniser | clk_in8 registers | done_t1 D | 12.12 ns |
| test_en, the asynchronous clear | test_en | every register's RESET_B | 3.0 ns |
| the held count | count registers | tck endpoints (fail D and the count pins) | 27 ns |

window and done_in come straight from flops, and each must reach its first synchroniser stage within one
period of the faster clock of its pair. The second stages (win_o2, en_i2, en_t2, done) are timed as
ordinary paths in their own domains, which leaves them most of a period to resolve.

test_en clears every register while low. At its release each register's D input already equals its
cleared value, except in en_i1 and en_t1, whose D is tied high and which are the first stages of the
enable's two-flop synchronisers. The release therefore needs no recovery or removal timing against any
clock. The 3 ns bound keeps its arrival close on all 21 registers, and the recovery time of each flop is
checked against that bound.

The count is held data. It stops at most three clk_out8 cycles (22.2 ns at 135 MHz) after the window
closes, while the tck edge that loads fail from it comes a full tck period (50 ns) after done_in, so it is
frozen 27.8 ns before it is read. Its paths into tck's registers and out of its pins get 27 ns. The other
0.8 ns are left for the clock latencies, which a bound with -ignore_clock_latency does not see.

### Outputs

done, fail and count[3:0] are slow pins read by the tester on tck. Their output delay is 25 ns for setup
(half the tester period for the way to the tester) and 0 ns for hold, counted from tck's mean arrival at
its registers (`at_mean_arrival` from /opt/signoff/sdc.tcl, which picks done's clock pin). The count pins
also fall under the 27 ns bound of the held count, which leaves them 2 ns after the output delay. That is
tighter than the tester needs, since the tester reads count only after done, but we keep the one bound for
every endpoint of the crossing.

## Timing after the route

For each corner the script starts its own openroad session. It reads that corner's Liberty file alone, the
routed database (6_final.odb), ORFS's OpenRCX extraction (6_final.spef) and flow/selftest.sdc with
`::clock_tree_built` set, and sets the 5% derate again. Clocks are propagated. The session stops if any
net with a load has no parasitics. The drivers left unannotated are three unused half-adder sums, the
tie cells' unused LO outputs and the clock tree's dummy load, none of which drives anything.

OpenSTA warns that clk_out8 and tck have no common period. This is harmless, because every path between
the two is under the count's max delay.

## Figures of the last run

`make flow` on the work tree over commit 214101f, with the flow files not yet committed, took 79 s of wall
time on two cores. The same figures came from `signoff sim` with the flow as a command bench (80 s), and
the clean-clone CIs of commits d9696a4 and 0e9182a read the same three figures (route violations 0, slack
0.437 ns slow and 0.159 ns fast) in 69 and 66 s.

| figure | value |
|---|---|
| standard cells (without 28 taps and 204 fillers) | 83 |
| of which registers (sky130_fd_sc_hd__dfrtp_1) | 21 |
| of which clock buffers (three clocks and one dummy load) | 10 |
| of which port and repair buffers | 8 |
| cell area (with taps) | 1114 um2 |
| die | 58.0 x 58.0 um (3363 um2), 48% of the core used |
| detailed-route violations | 0 (antenna violations 0) |
| KLayout DRC of the GDS (`make drc` in ORFS) | 0 |

| corner | worst setup slack | worst setup path | worst hold slack | worst hold path |
|---|---|---|---|---|
| slow (ss_n40C_1v60) | 0.437 ns | count[1] register to the count[1] pin (the held count's 2 ns) | 0.609 ns | win_o1 to win_o2 |
| fast (ff_100C_1v95) | 1.490 ns | count[1] register to the count[1] pin | 0.159 ns | win_o1 to win_o2 |

The worst setup path within a clock is the count's increment in clk_out8, with 1.713 ns of slack at the
slow corner (4.741 ns at the fast one). The hold slacks of the three synchronisers' second stages (win_o2,
en_t2, en_i2) lie within 24 ps of each other at each corner, with no wire delay on those paths.

## Limits of this timing

OpenRCX on sky130hd has a single nominal extraction corner, so both corners are timed on nominal RC. The
slow corner would see somewhat more wire delay with maximum RC and the fast corner somewhat less with
minimum RC. Wires are short in this 58 um block, and the slacks above are large against the wire delays in
the reports.
