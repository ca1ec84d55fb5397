# Self-test logic (rtl/selftest.sv)

The self-test tells a production tester, through slow pins and its 20 MHz clock (tck), whether the macro
doubles. It compares the two prescaled clocks over a fixed window. In 4 cycles of clk_in8 (32 input periods)
a doubler gives 8 cycles of clk_out8, so the logic counts clk_out8 over that window and passes a count of 7
to 9. The margin of one each way covers the phase of the two clocks at the crossings.

Each clock has its own domain. The window is timed in the clk_in8 domain, starting two clk_in8 edges after
test_en rises (its synchroniser) and lasting 4 cycles, so it closes on the 7th clk_in8 edge. The window
reaches the clk_out8 domain through two flops and enables a 4-bit counter there, which saturates at 15. When
the window closes, done_in crosses into the tck domain through two flops, and on the second tck edge after it
done rises with fail set unless the count is 7 to 9. By then the count has been still for at least 27.8 ns,
so tck reads it as held data. A timeout counter in the tck domain, started through its own two flops, latches
done with fail on the 8th tck edge after test_en when the window never closes (a dead input). A stuck output
leaves the count at 0, so it fails when the window closes.

test_en low clears every register asynchronously, and the macro gates both prescalers with it. At the clear's
release every register's input equals its cleared value except those of en_i1 and en_t1, which are tied high
and are the first flops of their synchronisers, so the release needs no recovery timing elsewhere.

## Ports

| port | direction | description |
|---|---|---|
| clk_in8 | in | input prescaler output, f_in / 8 (67.5 to 82.5 MHz), still while test_en is low |
| clk_out8 | in | output prescaler output, f_out / 8 (135 to 165 MHz), still while test_en is low |
| tck | in | tester clock, 20 MHz |
| test_en | in | high starts the test and low clears the logic, asynchronous to every clock |
| done | out | verdict ready, held until test_en falls |
| fail | out | 1 for a failed test, valid while done is high |
| count[3:0] | out | clk_out8 cycles counted in the window (0 to 15) |

## Registers

All 21 registers are sky130_fd_sc_hd__dfrtp_1 flops after synthesis, cleared to 0 by test_en low. The names
of the synchronisers' first flops (en_i1, win_o1, en_t1, done_t1) are used by the flow's SDC.

| register | bits | clock | content |
|---|---|---|---|
| en_i1, en_i2 | 1, 1 | clk_in8 | test_en synchroniser |
| win_cnt | 3 | clk_in8 | window cycles elapsed, 0 to 4 |
| window | 1 | clk_in8 | counting window, driven straight from this flop into win_o1 |
| done_in | 1 | clk_in8 | window closed, driven straight from this flop into done_t1 |
| win_o1, win_o2 | 1, 1 | clk_out8 | window synchroniser |
| count | 4 | clk_out8 | saturating count while win_o2 is high (output) |
| en_t1, en_t2 | 1, 1 | tck | test_en synchroniser for the timeout |
| done_t1 | 1 | tck | first flop of the done_in synchroniser |
| to_cnt | 3 | tck | timeout counter, from the third tck edge, holds at 6 |
| done | 1 | tck | verdict ready (output) |
| fail | 1 | tck | verdict (output) |

## Timing at the pins

With zero-delay RTL and the model's prescalers, done comes on the 3rd or 4th tck edge after test_en for a
working macro, 2.75 to 3.82 tck periods after it over the bench's cases at 0.54 to 0.66 GHz. With a dead input,
the timeout's done comes on the 8th edge, 7.00 to 7.88 periods after test_en over the bench's phases. The
timeout's edge at nine phases of test_en against tck is also checked by `make timeout`.

## Synthesis

Yosys 0.69 with the commands below reads the RTL without a warning and gives 57 cells of sky130_fd_sc_hd at
747 um2, of which 21 are dfrtp_1 flops (526 um2), with no latch. The `check -assert` pass finds no problem.
abc prints only its notes that the mapped network is combinational and that the library has multi-output
cells.

```
TMPDIR=/tmp yosys -p "read_slang rtl/selftest.sv; synth -top selftest; dfflibmap -liberty $LIB; \
  abc -liberty $LIB; opt_clean; read_liberty -lib $LIB; stat -liberty $LIB; check -assert"
```

Here LIB is $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. The
read_liberty line lets check see the cells' pin directions. Without it, check reports every output as
undriven.

## The self-checking bench (rtl/selftest_tb.sv)

The bench places the logic behind the macro's model (model/insdbl_model.sv, its typical parameters), whose
two prescalers make clk_in8 and clk_out8 from lo_in and lo_out. lo_in is a square at the LO frequency. For the
cases that need another output, the bench forces the model's lo_out, either to a level (stuck output) or to
its own clock (the ratio cases), so the model's output prescaler divides what the bench gives it.

Every case raises test_en at a set phase against tck and checks six things: done rises on the expected tck
edge, done comes within 8 tck periods of test_en, fail and count are as expected, the three outputs hold for
two more tck edges, and test_en low clears them at once. The expected edge is the 8th for a timeout. Otherwise
it is the second tck edge after the 7th clk_in8 edge, which the bench sees at the logic's pins. Each failed
check adds one to the figure `failures`.

In the ratio cases the input half period is a whole number of femtoseconds, and so is every output half
period derived from it (0.9135 ns for 0.547 GHz, 0.7875 ns for 0.635 GHz). The two clocks then stay locked,
the window holds exactly 4 x ratio clk_out8 cycles, and the count is that number at every phase. For
example, ratio 1.75 gives exactly 7.

### Cases and results

Last run: the logic bench of `signoff run` in the clean-clone CI of commit 0e9182a (rtl/logic_bench.sh,
Icarus Verilog 13.0, under 1 s of CPU; rows logic_bench and logic_reset met, 0 and 0, and the logic fault
caught with 5 failures). The edge is the tck edge after test_en on which done rose.

| case | expected (edge, fail, count) | came | verdict |
|---|---|---|---|
| working macro, 0.54 GHz | 4, 0, 8 | 4, 0, 8 | PASS |
| working macro, 0.66 GHz | 3, 0, 8 | 3, 0, 8 | PASS |
| dead input, lo_in low | 8, 1, 0 | 8, 1, 0 | PASS |
| dead input, lo_in high | 8, 1, 0 | 8, 1, 0 | PASS |
| dead input, lo_in low, lo_out toggling at 1.2 GHz | 8, 1, 0 | 8, 1, 0 | PASS |
| dead input, lo_in high, lo_out toggling at 0.9 GHz | 8, 1, 0 | 8, 1, 0 | PASS |
| output stuck low, 0.54 GHz and 0.66 GHz | 4, 1, 0 and 4, 1, 0 | the same | PASS |
| output stuck high, 0.54 GHz and 0.66 GHz | 3, 1, 0 and 3, 1, 0 | the same | PASS |
| output at the input frequency (ratio 1), 0.547 and 0.635 GHz | 4, 1, 4 | 4, 1, 4 | PASS |
| ratio 1.50, 0.547 and 0.635 GHz | 4, 1, 6 and 3, 1, 6 | the same | PASS |
| ratio 1.75, 0.547 and 0.635 GHz | 4, 0, 7 and 3, 0, 7 | the same | PASS |
| ratio 2.25, 0.547 and 0.635 GHz | 4, 0, 9 | 4, 0, 9 | PASS |
| ratio 2.50, 0.547 and 0.635 GHz | 4, 1, 10 | 4, 1, 10 | PASS |
| ratio 2.00, 0.547 GHz (the bench's own doubled clock) | 4, 0, 8 | 4, 0, 8 | PASS |
| ratio 4.00, 0.635 GHz (count saturates) | 3, 1, 15 | 3, 1, 15 | PASS |
| test_en dropped mid-window (count 5), then raised again | clear, then 4, 0, 8 | clear, then 4, 0, 8 | PASS |
| test_en dropped after a stuck-low fail, then raised on a working macro | 4, 1, 0, clear, then 4, 0, 8 | the same | PASS |
| test_en dropped at the 6th tck edge with a dead input, then raised on a working macro | clear, then 4, 0, 8 | the same | PASS |
| 48 random phases (12 each of working, ratio, dead input, stuck output) | | all as expected | PASS |

The random cases draw test_en's lead on the next tck edge (0 to 50 ns, to 1 fs) with $dist_uniform from seed
1, and with it the LO frequency of the working and stuck cases (0.54 to 0.66 GHz), the level of the dead and
stuck cases, and the phase of the bench's clock in the ratio cases, which take ratios 1.5, 1.75, 2.25 and 2.5
three times each. Their done came on the 3rd or 4th edge (8th for a dead input), all within 8 tck periods.
The run printed `failures = 0`.

## The reset test (rtl/selftest_reset_tb.sv)

The reset test runs five copies of the logic alone, with their clocks from the bench at their fastest rates
and every register left unknown at the start, as Icarus starts it. It first checks that all six outputs of
each copy are unknown, and stops without its figure if any is known, because then the test could show
nothing. Each copy then sees its own sequence of test_en, after which test_en falls and the outputs (done,
fail and each bit of count) are checked at the fall, 6 times over 300 ns with the clocks as they were, and 6
times over 300 ns with the clocks switched (running to stopped, or stopped to running). Every bit found x or z
adds one to the figure `unknown_outputs`.

| scenario | before the fall | unknown bits (at the fall, then both clock states) |
|---|---|---|
| test_en unknown, then low, clocks running | 6 of 6 unknown | 0, 0, 0 |
| test_en unknown, then low, clocks stopped low | 6 of 6 unknown | 0, 0, 0 |
| test_en unknown, then high 600 ns with clocks running, then low | 6 of 6 unknown | 0, 0, 0 |
| test_en unknown, then high with clocks stopped high, then low | 6 of 6 unknown | 0, 0, 0 |
| test_en unknown, then high with clocks running, unknown again for 100 ns, then low with clocks stopped | 6 of 6 unknown | 0, 0, 0 |

The last run (the same as above) printed `unknown_outputs = 0`. Note that every scenario reaches the fall
from an unknown or high test_en. An RTL clear written as `negedge test_en` runs only on an edge, and an input
that Icarus starts at 0 has none, so a test_en held low from time zero would leave the registers unknown in
simulation while the flops' level-sensitive clear holds them at 0 on silicon (design notes 12).

## Running the benches

`make logic` runs rtl/logic_bench.sh, which compiles both benches with iverilog into $SIGNOFF_DIR (else
build/logic), runs them with vvp and prints their lines. It exits non-zero when a compile or a run fails, or
when either log lacks its single figure line. Only those two lines contain " = ", so signoff reads exactly
`failures` and `unknown_outputs`. In signoff/insdbl.toml it is the command bench `logic`, judged by rows
logic_bench and logic_reset.

The planted logic fault, tests/faults/pass_window_low_slip.patch, writes the pass window's lower bound as
`count > PASS_MIN`, so a count of 7 fails. With it applied to a copy of the tree, the bench misses the five
cases at ratio 1.75 and prints `failures = 5`.
