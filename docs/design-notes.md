# insdbl design notes

Each design failure met while building the macro, with its cause and the fix. Figures name the run that
made them (bench, corner, conditions) and are schematic-level unless marked otherwise.

## 1. No plain inverter holds its trip point at VDD/2 over corners (DR-5)
- Seen: `scripts/inv_table.py` (scripts/tables/inv_vm.csv, inv_best.csv): for nfet_01v8/pfet_01v8 at
  L = 0.15 um, the best Wp/Wn (3.6) leaves VM - VDD/2 at +1 / -58 / +59 mV at tt / ss_cold / ff_hot; longer L
  is worse. DR-5 asks for 10 mV at all three corners in both self-biased stages.
- Cause: at 1.62 V and -40 C both devices sit near threshold at the trip point, and the pfet_01v8's
  threshold moves further than the nfet's; a ratio can centre one corner only.
- Fix: the "centred cell": the PMOS is split into a pfet_01v8 (1.5 um per unit, L 0.15) in parallel with a
  pfet_01v8_lvt (0.5 um per unit, L 0.35). The two pfets' drifts run in opposite directions (a pfet_01v8_lvt
  alone gives +16 / +51 / -22 mV), and the mix gives -7 / +5 / 0 mV (scratch sweep of 30 mixes; the table is
  scripts/tables/inv_centred.csv). The input stage, the squarer's first two stages and the comparator's
  output inverter use it.

## 2. RL across the mirror's drains gives half the planned gain
- Seen: the first comparator (pair 16/0.35 at 115 uA each, RL 2 kohm) swung its drain 0.30 Vpp for a
  0.25 Vpp triangle: G = 1.2, not the planned gm RL = 3 (doubler bench, tt, 0.6 GHz, 0.3 Vpp).
- Cause: with RL from the output drain to the mirror's diode node, the diode node stays at AC ground for a
  differential signal (the mirror's two currents cancel there), so only the output device's half of the
  signal current flows in RL: G = gm RL / 2.
- Fix: more current in the pair (460 uA each, gm ~ 3.7 mS), G ~ 2.5 at RL 2 kohm; the architecture's
  formula for G is corrected in the comparator's comments.

## 3. The comparator decides in ~175 ps, not <= 60 ps (DR-1 not closed)
- Seen: benches/comparator.sp (triangle from the project's integrator at 0.6 GHz): delay 174 ps at tt,
  354 ps at ss_cold, 118 ps at ff_hot. The first whole circuit without compensation gave 72 to 83% duty at tt
  (doubler bench, all four input conditions).
- Cause: two slow parts the plan did not count. (a) The self-biased output inverter, biased at its trip
  point, is a linear amplifier of gain A ~ 13 whose output lags a ramp by A / (2 pi f_unity): 78 ps with only
  5 fF of load (f_unity ~ 30 GHz at L = 0.15), more with its real load; a steeper ramp (more G) hardly
  changes this linear lag. (b) The pair's drain pole RL Co, with the output inverter's input (Miller
  included) seen through Cac: 35 to 50 ps. Sweeps of the inverter's size (2 to 16 units), a resistive
  divider to lower its gain, the pair's size and current and RL moved the total by less than 20%.
- Fix in this first cut: the direct path carries the delay that no copy holds, as a line of three
  inverters before the copies of the comparator's two output inverters (insdbl_xor). This centres duty at
  tt (47.5 to 49.5%, doubler bench) but does not track the comparator over corners: at ss_cold duty is 60 to
  66% and the 0.3 Vpp cases miss pulses (see 8). Open: a decision stage whose delay tracks a digital copy,
  or a shorter one; the duty and doubles rows stay in signoff/pending until then.

## 4. A long feedback resistor slows the decision it biases
- Seen: comparator bench at tt: 219 ps with Rfo 200 kohm (200 um of res_high_po 0.35), 175 ps at 50 kohm.
- Cause: the resistor's own capacitance loads both the inverter's input and output. Also, with Rfo Cac at
  80 ns the bias had not settled in the 80 ns run (a 34 mV offset at the inverter's input).
- Fix: Rfo = 50 kohm, Rfo Cac = 20 ns.

## 5. The first XOR added 41 ps of alternate-pulse error
- Seen: doubler bench, tt, 0.3 Vpp, 0.66 GHz: fin suppression 19.7 dB; XOR delays of 160 to 200 ps.
- Cause: 1/2 um transmission gates drove the 13 um output inverter (~20 fF) directly, and the direct and
  comparator edges took different, slow paths through it.
- Fix: 2/4 um gates, 2/4.4 um complement buffers, a light first output inverter and a 5/11 um second one:
  28 dB in the same run.

## 6. Copied stages switching in opposite directions add their errors
- Seen: after 5, the comparator path's rise - fall (17 ps) and the direct path's (12 ps) added to 29 ps of
  dw (doubler bench, tt, 0.3 Vpp, 0.66 GHz).
- Cause: the comparator inverts (tri rising pulls its drain down), so its copied digital stages switched
  the other way from their copies in the direct path at each input edge.
- Fix: the direct path enters its copies through an odd delay line, so each copy switches in the same
  direction as its original; the XOR's gates are swapped to keep lo = XOR. dw from the paths fell to 13 ps.

## 7. The mirror's pole makes the drain rise slower than it falls
- Seen: comparator bench, tt: rise - fall 16 to 19 ps with a 12 um mirror at 115 to 230 uA per side.
- Cause: the output device's share of the signal current comes through the mirror, whose gate node (the
  diode) carries both mirror gates; the pair, near full steering at low current, made it worse.
- Fix: 460 uA per side, a 24/0.35 pair and a 6/0.35 mirror: 8.6 ps at tt. At ss_cold and ff_hot it is 21
  and 28 ps (comparator bench), open with 3.

## 8. The squarer's second stage rose slower than it fell
- Seen: doubler bench, tt, 0.66 GHz: s2 rise 63 ps, fall 50 ps into the two drivers, a 13 ps duty error.
- Cause: the centred cell's ratio is chosen for its trip point, not for equal edges, and s2's input is
  already a square.
- Fix: s2's pfet_01v8 widened from 12 to 18 um, the integrator driver's pfet from 36 to 44 um.
- Open: at ss_cold with 0.3 Vpp the input stage's output swings only ~1 Vpp and the squarer misses
  pulses (doubler bench: ratio 1.67 to 1.84); the squarer bench shows 49 ps of duty error at ss_cold and
  1.2 Vpp.

## 9. A dead input could pass the self-test (second review, case 1)
- Seen in review: with no LO every self-biased stage rests at its highest gain; device noise (which a
  transient does not simulate) or a small leak could clock the input prescaler, and a count near 8 would
  pass a dead input.
- Fix: the input prescaler is clocked through a Schmitt trigger on the input stage's output (thresholds
  VDD/2 +0.20/-0.24 V at tt (+0.26/-0.39 V at ss_cold), far above amplified noise, far below the smallest signal there), not from the
  squarer; the self-test bench's dead-input scenario injects a 10 mVpp leak at fin plus 1 mV rms of
  seeded noise at rf_in.
