# Prescaler (insdbl_div8)

The self-test times its window in two clock domains, the squared input (sq_tap) and the output (lo_out). Each
domain has its own divide-by-8 prescaler, cells/insdbl_div8.spice, so the logic sees clocks of at most 215 MHz.

The clock passes a NAND with the latched enable, a clock inverter and three true single-phase clock (TSPC)
divide-by-2 stages, then a two-inverter buffer to q. Each stage is the nine-device TSPC flip-flop (precharged
p-latch, n-precharge stage, clocked output stage). Its output is the inverse of its D, so feeding it back to
D divides by 2, and each output's rising edge clocks the next stage.

While en is low the NAND's output is high, every stage's clock is held low, and an nfet on each stage's output
(gate en_n) pulls it low. Every node then sits at a rail and only leakage flows. When en rises, the first gated
clock edge steps all three stages from 0 to 1, so q rises on it and then toggles every 4 input periods. The
enable latch passes en only while clk is low, because en rising while clk was held high used to make a clock
edge of its own (design notes 14).

A clock stopped at either level with en high (a dead LO leaves the input Schmitt trigger at one level) must
leave q still. The TSPC nodes float with the clock held, and at ff_hot the 0.15 um pfets' leakage made the
first stage oscillate by itself, so each stage has weak keepers on A, B and out. Their sizes and reasons are
beside the devices in the cell. The gates use L = 0.15 um everywhere but in the keepers, for speed; no
figure depends on the flip-flop's duty or trip points.

## Figures

benches/div8.sp, schematic cell with its estimated wire loads, `signoff sim signoff/insdbl.toml div8 --corner
CORNER` on 2026-12-24 (cells of commit 1111521):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| divides 1.72 GHz (fmax_ok) | 1 | 1 | 1 |
| output over input frequency (fq_ratio) | 8 | 8 | 8 |
| first q edge after en, input cycles (start_cycles) | 2.34 | 2.87 | 2.10 |
| q crossings with the clock held 500 ns high, then low (stuck_moves) | 0 | 0 | 0 |
| idle supply current, en low (idle_ua), uA | 0.0025 | 0.00007 | 0.585 |

The idle current is set by the off pfets with VDD across them (the three output stages, the clock inverter and
q, 12.5 um in all); the keepers' pfets that are off while idle have L = 0.5 um.
