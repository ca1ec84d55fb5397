# Prescaler (insdbl_div8)

The self-test times its window in two clock domains, the squared input (sq_tap) and the output (lo_out). Each
domain has its own divide-by-8 prescaler, cells/insdbl_div8.spice, so the logic sees clocks of at most 215 MHz.
The cell has 48 transistors, and the self-test deck places it twice.

The clock passes a NAND with the latched enable, a clock inverter and three true single-phase clock (TSPC)
divide-by-2 stages, then a two-inverter buffer to q. Each stage is the nine-device TSPC flip-flop (precharged
p-latch, n-precharge stage, clocked output stage) with one more nfet that holds its output low while its
clock is low. Its output is the inverse of its D, so feeding it back to D divides by 2, and each output's
rising edge clocks the next stage.

While en is low the NAND's output is high, every stage's clock is held low, and an nfet on each stage's output
(gate en_n) pulls it low. Every node then sits at a rail and only leakage flows. When en rises, the first gated
clock edge steps all three stages from 0 to 1, so q rises on it and then toggles every 4 input periods. The
enable latch passes en only while clk is low, because en rising while clk was held high used to make a clock
edge of its own (design notes 14).

## A stopped clock

A clock stopped at either level with en high (a dead LO leaves the input Schmitt trigger at one level) must
leave q still. Some nodes float while the clock is held. In each stage these are A (low) and B (either level)
while the stage's clock is high, and the output (either level) while it is low. In the latch, enl floats low
while en waits for clk to fall and high while clk is held high. At ff_hot a 0.15 um pfet leaks about 65 times
more per um than an nfet (gmid.csv, |Vgs| = 0.2 V: 40 against 0.61 nA/um). A floating high level is
therefore safe, but a floating low one is pulled up within tens of ns, and that is how the first stage once
oscillated by itself (design notes 14).

The cell has no keepers. Every pfet that faces a node floating low has L = 0.25 um, which leaks less than the
nfets (0.15 nA/um), so the node stays low. These are the latch's pull-up and, in each stage, the clocked pfets
of the p-latch and the n-stage (M2, M4). The one node that floats low behind a 0.15 um pfet, a stage's output
with its clock low, has a static pull-down instead (Mk). It is an nfet gated by A, which is the output's
inverse while the clock is low, and it reaches vss through the n-stage's B-gated nfet. It conducts only when
the output is meant to be low, so it never opposes the output pfet and can be a minimum device. With the bench's
holds lengthened from 500 ns to 20 us at ff_hot (a scratch copy of the bench), no node held low rose above
0.05 V, and no node held high fell below VDD - 0.07 V.

The longer pfets cost speed that the stages had to spare once the keepers' loads were gone. With fclk raised
in the bench's first transient at ss_cold, the cell divides at 2.8 GHz and fails at 3.0 GHz (the 82-device
cell it replaced divided at 2.2 GHz and failed at 2.4 GHz). The latch's clk pfet is 1.2/0.25, the gate area of
a 2/0.15 device, so lo_out's load does not grow. The charge that an ideal clock source delivers over one edge
at tt gives 3.3 fF with en low and 5.2 fF with en high (3.8 and 5.6 fF for the replaced cell).

## Figures

benches/div8.sp, schematic cell with its estimated wire loads, `signoff sim signoff/insdbl.toml div8 --corner
CORNER` on 2026-12-25 (the 48-device cell):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| divides 1.72 GHz (fmax_ok) | 1 | 1 | 1 |
| output over input frequency (fq_ratio) | 8 | 8 | 8 |
| first q edge after en, input cycles (start_cycles) | 2.22 | 2.66 | 2.01 |
| q crossings over all four holds (stuck_moves) | 0 | 0 | 0 |
| clock stopped with o1 o2 o3 = 0 1 1, 500 ns high, then 500 ns low (moves_stop_a, q held high) | 0 | 0 | 0 |
| clock stopped with o1 o2 o3 = 1 0 0, 500 ns high, then 500 ns low (moves_stop_b, q held low) | 0 | 0 | 0 |
| en rising with clk held high 500 ns, then clk low 500 ns (moves_en_high) | 0 | 0 | 0 |
| en rising with clk held low, 500 ns (moves_en_low) | 0 | 0 | 0 |
| idle supply current, en low (idle_ua), uA | 0.0020 | 0.000034 | 0.467 |

The idle current is set by the off 0.15 um pfets with VDD across them (the three output stages and the clock
inverter, 10 um in all). The output buffer's pfet has L = 0.25 um for that reason.

In the self-test deck the two copies now hold 96 transistors, against 164 for the 82-device cell. The same
self-test run (tt, scenario 0, 0.3 Vpp, 0.54 GHz) took 38 and 48 CPU-s with this cell against 58 and 64 with
the 82-device one. These are the deck of `signoff sim signoff/insdbl.toml selftest --corner tt --at
scenario=0 --at vin_pp=0.3 --at fin=5.4e8` rerun alternately as plain ngspice with either cell, on a machine
shared with other runs, so each time is good to about 20%. Its rows hold at all three corners
with this cell (`signoff sim signoff/insdbl.toml selftest --corner C`, prescalers schematic, core
extracted): no wrong verdict, done after 4 tester cycles (8 with a dead input, the timeout) and no
input-prescaler edge with a dead input.
