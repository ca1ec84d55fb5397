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
- Fix: more current in the pair (230 uA each in a 24/0.35 pair), G ~ 2.5 at RL 2 kohm; the comparator's
  comments carry G = gm RL / 2.

## 3. The comparator decides in ~190 ps, not <= 60 ps (DR-1 not closed)
- Seen: benches/comparator.sp (triangle from the project's integrator at 0.6 GHz): delay 188 ps at tt,
  402 ps at ss_cold, 130 ps at ff_hot (final sizes). The first whole circuit without compensation gave 72 to 83% duty at tt
  (doubler bench, all four input conditions).
- Cause: two slow parts the plan did not count. (a) The self-biased output inverter, biased at its trip
  point, is a linear amplifier of gain A ~ 13 whose output lags a ramp by A / (2 pi f_unity): 78 ps with only
  5 fF of load (f_unity ~ 30 GHz at L = 0.15), more with its real load; a steeper ramp (more G) hardly
  changes this linear lag. (b) The pair's drain pole RL Co, with the output inverter's input (Miller
  included) seen through Cac: 35 to 50 ps. Sweeps of the inverter's size (2 to 16 units), a resistive
  divider to lower its gain, the pair's size and current and RL moved the total by less than 20%.
- Fix in this first cut: the direct path carries the delay that no copy holds, as a line of three
  inverters before the copies of the comparator's two output inverters (insdbl_xor). This centres duty at
  tt (49.1 to 51.9%, doubler bench) but does not track the comparator over corners: at ss_cold duty is 66
  to 85% and at 0.66 GHz pulses merge (1.03 to 1.10 edges per period), so a working macro also fails its
  self-test there (count 4). Open: a decision stage whose delay tracks a digital copy,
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
- Fix, in two steps: 460 uA per side with a 6/0.35 mirror gave 2 to 9 ps at tt, but that mirror needed
  Vsg = 1.26 V and left the tail in triode (scripts/tables/cmp_headroom.csv); the final 230 uA per side,
  24/0.35 pair and 16/0.35 mirror give 0.8 ps at tt, -21.7 ps at ss_cold and 20.4 ps at ff_hot (comparator
  bench), open with 3.

## 8. The squarer's second stage rose slower than it fell
- Seen: doubler bench, tt, 0.66 GHz: s2 rise 63 ps, fall 50 ps into the two drivers, a 13 ps duty error.
- Cause: the centred cell's ratio is chosen for its trip point, not for equal edges, and s2's input is
  already a square.
- Fix: s2's pfet_01v8 widened from 12 to 18 um, the integrator driver's pfet from 36 to 44 um.
- Open: the squarer bench (150 ns, settled bias) shows a duty error of -10 / +8.5 / -13 ps at 1.2 Vpp and
  about -23 ps at 0.3 Vpp at tt / ss_cold / ff_hot, against the 4 ps budget.

## 9. A dead input could pass the self-test (second review, case 1)
- Seen in review: with no LO every self-biased stage rests at its highest gain; device noise (which a
  transient does not simulate) or a small leak could clock the input prescaler, and a count near 8 would
  pass a dead input.
- Fix: the input prescaler is clocked through a Schmitt trigger on the input stage's output (thresholds
  VDD/2 +0.20/-0.24 V at tt (+0.26/-0.39 V at ss_cold), far above amplified noise, far below the smallest signal there), not from the
  squarer; the self-test bench's dead-input scenario injects a 10 mVpp leak at fin plus 1 mV rms of
  seeded noise at rf_in.

## 10. One wide finger is not four unit inverters
- Seen: scripts/centred_table.py: the centred cell drawn as one 4/6/2 um finger has VM - VDD/2 of -37 / -20
  / -34 mV (entry C-1.5-0.5-k4); as four fingers of the unit, -6.9 / +1.5 / +5.1 mV (C-1.5-0.5-k4f).
- Cause: the kit's models are binned by finger width; a 4 um device takes another bin's thresholds.
- Fix: every centred stage is drawn in fingers of the unit (nf = k), and the tail mirror's 46 um in 23
  fingers of its 2 um diode.

## 11. The input stage's gain fell under 5 at ss_cold
- Seen: entry C-1.5-0.5-k4f: 4.1 at 0.66 GHz at ss_cold (9.8 at tt) with 5 fF a unit of load; the self-test
  bench found clk_in8 dead at ss_cold, 0.3 Vpp, with the first Schmitt trigger (hysteresis +0.38/-0.45 V).
- Cause: at -40 C and 1.62 V the centred cell's pfets conduct little at the trip point.
- Fix: 8 units in the input stage (Cc 2 pF, Rf 50 kohm to keep Rf Cc = 100 ns) and a smaller Schmitt
  hysteresis: the input prescaler now counts at ss_cold (self-test bench, 0.54 GHz: count 7, pass).

## 12. Bench traps met in the self-test bench
- Icarus starts every input at 0 with no event, so a low test_en never cleared the registers and done never
  came: the bench makes the logic's test_en unknown for the first ns, giving the asynchronous clear its edge.
- trrandom's breakpoints against the XSPICE events stopped ngspice with "timestep too small" at the done
  edge: `.option minbreak=1e-13` in the bench.
- With no LO the operating point may find the Schmitt trigger's unstable middle state: the bench sets its
  output low with .nodeset, as a powered-up macro has settled.

## 13. Additive jitter misses its stretch row
- Seen: jitter bench (a .noise estimate at the deciding nodes): 1.33 ps rms at tt, 0.3 Vpp, 0.54 GHz,
  mostly the comparator (1.28 ps): its tail bias diode, the pair, the mirror and RL.
- Open: filtering the tail's bias and a larger pair are the next steps.

## 14. A prescaler with a stopped clock moved by itself
- Seen: self-test bench, dead input, ff_hot (first whole sign-off run): the Schmitt tap held the input
  prescaler's clock high, yet clk_in8 started toggling 230 ns after test_en (190 crossings in 200 ns); at
  tt and ff_hot every dead-input run also showed one clk_in8 edge at test_en.
- Cause: (a) the TSPC stages' dynamic nodes float while the clock is held (A and B with it high, the
  output with it low), and at ff_hot the off pfets' leakage (~40 nA/um) flips them; (b) the input gate
  NAND(clk, en) made a clock edge of its own when en rose while clk was high.
- Fix: weak keepers on each stage's floating nodes (div8 bench: stuck_moves 0 at every corner, 730 without
  them at ff_hot), and a clock-gating latch that passes en only while clk is low (dead-input runs at tt and
  ff_hot: in8_edges 0); the divider still divides 1.72 GHz at ss_cold. Both are held by the project's own
  rows div8_still and dead_input_still.

## 15. The decision inverter slowed 2.5 times at ss_cold (R-1)
- Seen: doubler bench, ss_cold, 0.66 GHz, first design: duty 85%, 1.03 to 1.10 edges per period. The
  comparator's output inverter (standard-Vt centred cell, biased at its trip point) slowed from 97 to 248 ps
  while its rail-driven copy slowed from 27 to 38 ps.
- Cause: at 0.81 V and -40 C both standard-Vt devices sit below threshold at the trip point: 18 uA there
  against 124 uA at tt.
- Fix, in two steps. An lvt mix (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 2/0.35, pfet_01v8 1.5/0.15 a unit)
  kept 16 uA a unit at ss_cold against 72 at tt and brought the duty to 44.6 to 52.5% (scratch paths bench),
  but its pull-up was weak at ss_cold and its rise-fall error moved from +4 to -11 ps between corners. The
  input stage's symmetric cell (entry S-2: 51 against 151 uA a unit, a curve that stays symmetric at
  ss_cold) holds the comparator's duty error nearly constant over the corners (-17.7 / -17.6 / -14.5 ps
  with a four-finger i2), and a fifth pfet finger in i2 trims that constant away.

## 16. The pair's tail followed the triangle (R-2)
- Seen: scratch paths bench with the triangle buffered: d2 alone carried an alternate-pulse error of 13 /
  21 ps (tt / ss_cold) at its own mean, and 3 to 5 ps with an ideal tail current source.
- Cause: with the triangle at VDD/2 the 460 uA tail sat at 0.1 to 0.16 V at ss_cold, in triode, and the
  tail node follows the triangle's common mode. The tail current moved with it, and its product with the
  pair's steering is an even-order term that shifts both crossings of d2's mean the same way in voltage.
- Fix: the triangle is AC-coupled onto vb = 0.65 VDD (Cx 1.8 pF, Rb 11 kohm) with ref taken from the
  shifted node through R2 C2, and the tail mirror runs at L = 1 um: tail at 0.2 to 0.25 V at ss_cold, d2's
  error -0.9 / 3.3 ps at ss_cold / tt (scratch bench, schematic).

## 17. Two decision chains from the pair's drains were skewed
- Seen: scratch paths bench, a resistor-loaded pair with an AC-coupled decision chain on each drain: the
  chain on the tri side switched 30 to 40 ps before the chain on the ref side, and dw was 28 to 65 ps.
- Cause: with tri on one gate and a DC reference on the other, the ref side answers only through the tail
  node, whose capacitance (mostly the ref device's gate-source capacitance) delays it.
- Fix: abandoned. The comparator keeps one chain, and the XOR's complements come from equal-depth splitters.

## 18. The lvt direct path did not follow the comparator over corners
- Seen: scratch paths bench: the comparator's delay scaled x1.35 at ss_cold and x0.83 at ff_hot, the lvt-mix
  direct path x1.2 and x0.87; duty spread 10 pp. Four standard-Vt inverters (x1.4, x0.8) held the duty
  within 0.6 pp over the corners.
- Fix: six equal standard-Vt inverters in the direct path (doubler bench, schematic: duty 46.9 to 51.2% at
  every corner and input).

## 19. The output buffer undid the equal-depth splitters
- Seen: scratch paths bench: x's alternate pulses differed by 5 ps but lo_out's by 38 ps.
- Cause: x was driven on one pulse through the splitter's pass gate and on the next through its inverter,
  so x's edges had different slopes and the output buffer took them with different delays.
- Fix: both splitter outputs come from equal inverters (the pass gate sits in front of one of them).

## 20. The 80 ns doubler run had not settled at ss_cold
- Seen: doubler deck run for 80, 160 and 300 ns at ss_cold, 0.3 Vpp, 0.66 GHz: the comparator's output duty
  error read -30, -10 and -9 ps.
- Cause: the decision stage's bias settles through Rf Cac (95 ns then) with an effective time constant of
  25 to 30 ns at ss_cold, and the level shift's Rb Cx was 340 ns.
- Fix: Rf Cac 40 ns, Rb Cx 20 ns, and the harmonic extractor's window from 40 ns (50 ns since the core was
  drawn). The cost is a decision moved early by about 14 ps at tt, the same on both edges (a duty term, not
  an alternate error).

## 21. A resistively loaded driver is faster than its capacitively loaded copy
- Seen: squarer bench: sq_dir came 9 to 15 ps after sq_int with a 4/11 direct-path driver.
- Cause: the R1 driver crosses VDD/2 early into its resistive divider; the direct-path driver has to charge
  its gate load.
- Fix (partial): a 10/27.5 direct-path driver, 4 to 10 ps.

## 22. A centred trip point does not centre a self-biased inverter that is driven hard
- Seen: squarer bench, 0.66 GHz: sq_int's duty error -23 / -24 / -23 ps at 0.3 Vpp and -10 / +5 / -12 ps at
  1.2 Vpp (tt / ss_cold / ff_hot); the input stage's output alone +25 ps at ss_cold and 1.2 Vpp, its bias
  28 mV under VDD/2 while its DC trip point was 1 mV off.
- Cause: Rf equates the output's mean with the input's mean. The centred cell's pull-up at ss_cold is 0.37
  of its pull-down for a 0.2 V step (scripts/tables/inv_symmetry.csv), so the output's upper knee is soft
  and the bias falls until the areas match.
- Fix (partial): the input stage and s1 from the symmetric cell, s2 nfet_01v8 against pfet_01v8_lvt: the
  worst case fell from 24 to 18 ps. Open: ss_cold at 1.2 Vpp, +16 to +18 ps; the cell's DC trip point
  (+13 mV at tt and ff_hot) is outside the 10 mV of DR-5, traded for the symmetric curve.

## 23. The settling measure passed a ramp (R-4)
- Cause: the only guard against a moving bias compared the last 8 periods with the 8 before, with a 2 mV
  limit over about 15 ns; the Cc slip's bias moves 12 to 16 mV per 100 ns.
- Fix: scripts/settle.py fits the tail of the per-period means and fails a stage whose slope would carry it
  more than 10 mV over the run's length (the slip: 123 to 161 mV; a clean start at most 0.39 mV).

## 24. The timeout latched one edge early (R-6)
- Cause: the timeout counter starts on the third tck edge (two synchroniser flops) and compared against
  TIMEOUT - 1, so it latched on edge TIMEOUT + 2, the 7th.
- Fix: TIMEOUT = 6; `make timeout` shows the 8th edge at nine phases of test_en against tck.

## 25. A dead input still runs the output prescaler
- Seen: self-test bench, scenario 1 (a 10 mVpp leak and 1 mV rms of noise at rf_in): clk_out8 moved 47 to 70
  times at tt and 4 to 7 times at ss_cold after test_en; the doubler bench at 10 mVpp gives ratio 1.85 to
  1.94.
- Cause: the input stage and the squarer turn the leak into a rail-to-rail square, and only the input
  prescaler's tap has a Schmitt trigger.
- Open: the verdict is right, because the window never opens without clk_in8; the project's row
  dead_input_out_still lists the miss.

## 26. `make coldstart` ran at the wrong frequency
- Cause: `--at vin_pp=0.3,fin=6.6e8` is read as a vin_pp sweep over "0.3" and "fin=6.6e8".
- Fix: one `--at` for each parameter; the target runs both benches side by side.

## 27. The extracted core loses fin suppression at ss_cold and 0.3 Vpp
- Seen: doubler bench on the extracted core (tt / ss_cold / ff_hot, 0.3 and 1.2 Vpp, 0.54 and 0.66 GHz): fin
  suppression 27.7 to 33.1 / 19.3 to 26.4 / 34.7 to 38.8 dB, against 27.6 to 47.9 dB on the schematic with
  its estimated wire loads. At ss_cold, 0.3 Vpp, 0.66 GHz the six direct-path inverters add 23 ps of duty
  error (the last one drives the splitter, a heavier load than the others'), and the splitter on cmp and
  the one on dd part by 12 ps (one drives the XOR's gates, the other its data).
- Tried, each on the extracted core at the three corners: pfet_01v8_lvt in both splitters (worse everywhere,
  12.2 to 22.1 dB at ss_cold, 20.7 to 23.7 dB at tt); the splitters' output inverters from N 2/P 5 to
  N 3/P 7.5 and the first inverters' pfets from 4 to 5 um (19.0 / 20.7 dB at 0.3 Vpp, 27.4 / 28.8 dB at
  1.2 Vpp at ss_cold; kept); a direct path tapered by 1.16 a stage (18.1 to 25 dB at ss_cold, and the duty
  moved to 55 to 67%).
- Open: ss_cold at 0.3 Vpp stays under 25 dB (signoff/pending). The next step is a direct path whose last
  stage and the comparator's i2 see the same load and input slope, or a duty-correcting loop on cmp.

## 28. The extracted core is slow to simulate
- Seen: one self-test run (scenario 0, tt, 0.66 GHz) took 9.2 CPU-minutes on the extracted core against
  4.1 on the schematic; the doubler bench 2.5 to 3 minutes against about 1.
- Cause: Magic extracts each finger as a device (255 FETs against 80 schematic instances) and 277 wiring
  capacitors.
- Fix (partial): KLU in the transient decks, a third faster with the same figures (doubler, tt, 0.66 GHz:
  52.521% and 31.42 dB with either solver). The start-up bench runs the self-biased stages and their loads
  alone (20 s a run), as the architecture's bench list has it.

## 29. The self-test failed a working macro at ss_cold
- Seen: self-test bench at ss_cold (signoff run of commit f168ae8, schematic): done never came for a working
  macro at 0.66 GHz and 0.3 Vpp. On the extracted core (scratch runs of 2026-12-24): no input-prescaler edge
  at 0.3 Vpp at either frequency, and counts of 5 and 3 at 1.2 Vpp.
- Cause, two of them. The bench started from the operating point 10 ns before test_en, so the window counted
  while the core was still starting (up to 0.26 us at ss_cold, startup bench), and its .nodeset named a node
  of the squarer that the extracted core does not have. And at ss_cold the Schmitt trigger's standard-Vt
  stacks sit near threshold: its hysteresis opened to +0.26/-0.39 V against the input stage's +-0.36 V into
  the drawn core at 0.66 GHz, and sb, with 11 fF of wiring, rose only to 0.7 V before the input turned.
- Tried: the lower feedback device from 0.84/0.15 to 0.42/0.3 (thresholds +0.26/-0.27 V at ss_cold; sb still
  short of the tap's threshold); wider standard-Vt pfet stacks (2 to 6 um; toggles at 0.54 GHz only).
- Fix: the bench starts where the doubler bench does, from the settled slow nodes (a tester raises test_en
  on a running macro; the datasheet asks for 1 us of LO first), and sets the Schmitt's state on the core's
  port sq_tap. The Schmitt's stacks are lvt (N 2/0.15, P 4/0.35), feedback N 1.3 and P 1.68, and the tap
  inverter N 0.5 / P 1: thresholds +0.16/-0.11, +0.21/-0.11 and +0.09/-0.15 V at tt / ss_cold / ff_hot (DC
  sweep, schematic); on the extracted core at ss_cold, 0.3 Vpp, 0.66 GHz sb swings rail to rail and the tap
  toggles in 50 of the first 52 periods, all but the first two (scratch run, feedback N 1.2).

## 30. The doubler bench's fin suppression is not settled to a few dB
- Seen: `make coldstart` on the extracted core (doc/coldstart.md; 0.3 Vpp, 0.66 GHz): the cold start's last
  60 ns of a 400 ns run against the doubler bench's 50 to 80 ns from its .ic gave duty within 0.21 pp at every
  corner, but fin suppression 30.4 against 34.1 dB at tt, 22.1 against 17.7 dB at ss_cold and 33.5 against
  33.6 dB at ff_hot.
- Cause, at tt: the alternate-pulse error is still settling after the .ic. The same deck run for 200 ns (tt,
  0.3 Vpp, 0.66 GHz, extracted, scratch run) reads fin suppression 34.1 dB over 50 to 80 ns, 32.2 dB over 80
  to 110 ns, 31.6 dB over 110 to 140 ns and 31.5 dB over 140 to 200 ns, while duty stays at 52.36 to 52.38%.
  The 1.1 dB left against the cold start is not explained yet. At ss_cold (same conditions, 1.62 V) it
  rises instead: 17.7 dB over 50 to 80 ns, 22.5 over 80 to 110, 23.1 over 110 to 140 and 23.2 dB over 140
  to 200 ns, duty from 48.60 to 48.92%.
- Open: the doubler rows' fin figures carry this error, up to 5.5 dB; at ss_cold the settled figure, 23.2
  dB, is still under 25. The next step is an .ic on the level shift's and the decision stage's coupled
  nodes (g2, ref, cg), or a longer run, weighed against CI time.

## 31. The extracted core makes every whole-macro run slow
- Seen: the clean-clone CI of aba8c12 took 4570 s and 584 core-minutes of ngspice, 359 of them in the 39
  self-test runs (up to 837 s each) and 164 in the 44 doubler runs; the issue allows 30 minutes and 200.
- Cause: the one of note 28. The extracted core now has 257 transistors where the schematic core has 65 device
  lines: Magic extracts each finger as its own device (the tail alone is 46 devices of 2/1), and ngspice
  evaluates each one, though parallel fingers share their nodes and fall to 68 distinct devices. In a 60 ns
  slice of the tt self-test (0.3 Vpp, 0.66 GHz, ngspice's rusage) 76% of the time is device evaluation, 2.9 ms
  an iteration, about 4 Newton iterations a time point.
- Tried, scratch runs of that slice and of doubler runs taken from the CI: the self-test with XSPICE's
  truncation tolerance raised back to 7 (`.option xtrtol=7`) and a 50 ps step ceiling took 0.57 of the time,
  but d_cosim then stopped with "time reversal in Icarus Shim VPI" once in 60 ns (a rejected analog step after
  an event had gone to Icarus), which voids a run; with a 10 ps ceiling it took 0.85. The doubler with no 4 ps
  ceiling: 10 ps took 0.46 of the time (98 s against 215 s at tt, sample 7), duty -0.11 pp, fin suppression
  -0.02 dB, h4 +0.4 dB; 20 ps moved duty by -0.37 pp. At ss_cold, 0.3 Vpp, 0.66 GHz, 10 ps against 4 ps: duty
  -0.09 pp, fin -0.03 dB. The core bench at tt, 10 ps: duty 0.09 to 0.11 pp lower at the four inputs
  (extracted, `signoff sim signoff/insdbl_core.toml core --corner tt`).
- Fix, as far as it goes: the doubler and core benches take a 10 ps step ceiling, and the self-test run ends
  one tester cycle after done rises (its ceiling is now 8.5 tester cycles after test_en for every scenario, so
  a working macro's done on the 8th edge is inside the run too); the self-test keeps trtol 1. At tt, 0.3 Vpp,
  0.66 GHz the working-macro run now reads the same verdict, done (4) and count (8) and the dead-input run the
  same verdict and done (8) (extracted, signoff sim). The clean-clone CI of db8f310 took 3680 s and 467
  core-minutes (self-test 320, doubler 107, core 20), against 4570 s and 584. Against the CI of aba8c12 its
  doubler rows moved by at most 0.15 pp of duty and 0.34 dB of fin suppression, and the mismatch row by 0.05
  dB. Under eight parallel runs the gain is smaller than alone: a dead-input run took 636 to 1117 s, and these
  12 runs are 167 of the self-test's 320 core-minutes.
- Open: the self-test's dead-input runs still simulate 412 ns each, the timeout the specification sets. The
  lever left is the device count: drawing the wide devices as fewer, wider gates (the tail, the squarer's
  input stage of 20 and 16 units) changes their sizes and so the design; it is left for a later issue.

## 32. Magic's finger-by-finger netlist, and a self-test run that outlasts its verdict
- Seen: after note 31, CI still took 467 core-minutes. A 70 ns slice of the tt self-test on the extracted core
  (0.3 Vpp, 0.54 GHz, ngspice's rusage, d_cosim with no ports) spends 72% of its time loading devices; the
  same slice with the two prescalers taken out takes 0.19 of the time at the same 18,300 time points, so the
  time follows the device count. The extracted core has 257 transistors where its schematic has 65 device lines.
- Cause: Magic writes each finger of a transistor as its own device, and ngspice evaluates each one, though
  parallel fingers share all four nets and one size.
- Tried: merging them as one device with nf fingers and the summed width. In the kit's models nf does not
  stand for its fingers: four 0.5/0.35 lvt fingers conduct 50.4 uA at Vgs 0.8 V, one w=2 nf=4 device 38.9
  uA (tt, scratch deck). Merged as m copies of one finger (w=0.5, m=4) it conducts 50.4 uA, the same to the
  last digit. The kit's mismatch draws one sample a device with a spread of 1/sqrt(l*w*mult), so mult = m
  gives the spread of the fingers' independent draws together (40 seeds at tt_mm: 4.5% and 3.6% of Id, within
  the estimate's own 11%).
- Fix: `make extracted` takes Magic's netlist from `signoff extract` and scripts/merge_fingers.py writes each
  set of parallel fingers as one finger with m = mult = their number and the side's junction areas and
  perimeters shared over them (69 devices for 257; tests/test_merge_fingers.py). No two transistors of the
  core's schematic share a model, a size and all four nets, so the pair's and the mirror's halves keep draws
  of their own. signoff/insdbl.toml signs
  the whole macro off on that netlist (`extracted`, which signoff matches to the schematic and to Magic's
  capacitance); signoff/insdbl_core.toml keeps Magic's own. The core bench at tt on both netlists: duty
  within 0.001 pp, fin suppression within 0.04 dB, h4 within 0.01 dB (`signoff sim` on each, extracted). A
  first cut that counted a shorted dummy's junctions twice read 0.2 pp apart; the known-answer test covers
  that case now. Time at tt: the core bench 3.7 against 8.4 core-minutes for its four runs, a dead-input
  self-test run 535 s against 918 s, a working one 255 s against 392 s (scratch runs side by side).
- Result, clean-clone CI of f4eb4fb against that of 0793a13: every doubler figure at the three corners within
  0.001 pp of duty and 0.013 dB of fin suppression, jitter within 0.004 ps, verdicts, done and counts the same.
  Two figures moved. The mismatch row's 30 draws fall on other devices (69 draws a sample where there were
  257), and it reads 18.5 dB (mean 33.8, sigma 5.1, least 26.6) against 21.7 dB (mean 32.5, sigma 3.6, least
  26.4): the least draw is where it was, and more than half of the new variance comes from the six draws
  above 40 dB, so 30 samples place mean minus three sigma only to a few dB; the row is open in
  signoff/pending. The loop bench's input-stage margin at ss_cold read 71.9 deg against 73.9: its operating
  point, with the sine off, had left the squarer's Schmitt at its unstable middle on Magic's netlist (sb 0.84
  V) and in a stable state on the merged one (sb 1.62 V). With sb pinned by a .nodeset both netlists give
  71.936 deg (sb high) and 72.438 deg (sb low) at ss_cold, to the last digit; the loop bench now pins sb
  high, the lower margin at each corner (83.2 / 71.9 / 89.4 deg at tt / ss_cold / ff_hot, `signoff sim`,
  extracted). CI took 2092 s and 252 core-minutes against 4038 s and 515; the same simulations took 2622 s
  and 316 in the CI of ac3b433, and with the loop bench pinned, 2701 s and 323 in that of 8d2fe4d.
- Also: the self-test ran on for a tester cycle after done rose. The logic holds done, fail and count from
  that edge until test_en falls (rtl/selftest.sv), so the run now ends 5 ns after done, with the levels
  settled; the dead-input run still reaches the timeout edge. At tt, 0.3 Vpp, 0.54 GHz the working and
  stuck-high runs read the same verdicts, done 4 and counts 8 and 0. Ending 50 ns sooner, the dead-input runs
  count fewer output-prescaler edges in CI: 26 to 35 / 7 to 13 / 20 to 40 at tt / ss_cold / ff_hot against 31
  to 43 / 8 to 15 / 23 to 45.
- Tried and dropped: ngspice's device bypass (`bypass=1`) took 0.87 of a self-test run's time and 0.94 of a
  doubler run's, but moved fin suppression by up to 0.8 dB at tt; a 25 ps step ceiling in the self-test
  (d_cosim stopped on "time reversal in Icarus Shim VPI" at tt in both scenarios run); no ceiling (the run
  took longer); XSPICE's truncation tolerance at 2 or 3 (0.90 to 0.93 of the time) and the gear method
  (1.16), in 70 ns slices whose d_cosim came up with no ports (Icarus's warning), so they give the analog
  time alone and say nothing of the time reversal of note 31.

## 33. The doubler bench started a quarter period off and measured before its slow loops settled (R-8)
- Seen: the doubler deck run to 300 ns at 0.3 Vpp and 0.66 GHz (extracted, scratch runs, slow nodes saved):
  the comparator path's alternate-edge error e_f over 15 ns windows went from -135 ps (27 to 42 ns) to -25 ps
  (88 to 103 ns) and -22.4 ps (133 ns on) at ss_cold, and from -41 to -12.5 ps at tt, while e_r settled within
  30 ns except at 1.2 Vpp. At t = 0 the triangle was 91 to 106 mV under its running value at that phase,
  although the bench's comment placed the start at the triangle's mean crossing, and the level shift's vb,
  which the operating point sets to the divider's 0.65 VDD, was pulled 20 to 60 mV away and still drifting
  back at 290 ns.
- Cause: the squarer lags its input by about a third of a period (300 to 550 ps), so the sine's starting
  phase put t = 0 at the squared input's rising edge, where the triangle is at its lowest, not at its mean.
  The .ic on the triangle (VDD/2) then moved the charge on Cx, and Cx with the divider behind vb recovers
  with about 95 ns. Inside that, the input stage's and the decision stage's bias loops settle with 15 to 20
  ns at ss_cold and 0.3 Vpp, and the input stage's with about 60 ns at 1.2 Vpp, where its clipped output
  gives its loop little gain for the mean.
- Tried: (1) a restart, as an .ic for the measured run taken from a first transient of 40 ns: each slow
  node's value at the starting phase, vb, g2 and ref moved to the divider's level, and a secant step on the
  input stage's and the decision stage's means. At ss_cold, 0.3 Vpp, 0.66 GHz the two windows of an 80 ns
  measured run then agreed within 0.16 ps, but at 1.2 Vpp the input stage's corrected bias moved every
  stage after it, and e_f still changed by 4.8 ps between the windows; at the old phase the restart's
  operating point put the lagging squarer at the wrong level and the triangle started 145 mV off. (2) The
  sine's starting phase moved by 0.05, 0.2 and 0.55 of a period in single runs of 140 ns: 0.55, where the
  input has been under its bias for a while and the squared input has already fallen, so that the operating
  point agrees with the running circuit, drifted least (e_f 0.2 ps less a window at 99 to 113 ns). (3) One
  run of 120 ns with two windows in its last 30 ns: within 0.39 ps at ff_hot, but at ss_cold e_f changed by
  1.41 ps between the windows (0.3 Vpp, 0.54 GHz) and e_r by 1.12 to 1.19 ps (1.2 Vpp).
- Fix: one run of 140 ns from the .ic on the input stage's gate and the triangle, with the sine starting at
  0.55 of a period later than before. The harmonic extractor prints e_r_ps and e_f_ps and, over two windows
  of 8 (0.54 GHz) or 9 (0.66 GHz) input periods back to back at the run's end, their change and the duty's
  (settle_e_r_ps, settle_e_f_ps, settle_duty_pp); the project's rows settled_* hold them at 1 ps and 0.2 pp
  at every corner and input and over the mismatch row's 30 draws, and core_settled_* do so in the core's
  configuration. At ss_cold (`signoff sim signoff/insdbl.toml doubler --corner ss_cold`, extracted): e_r
  changes by at most 0.85 ps (1.2 Vpp), e_f by 0.42 ps, duty by 0.01 pp; over the 30 draws at tt at most
  0.11 and 0.33 ps. The self-test and core benches start at the same phase from the same .ic. The mismatch
  row, now from settled runs, reads 18.7 dB (mean 31.9, sigma 4.4, least 27.2 dB).
- Open: at 1.2 Vpp and ss_cold e_r still moves by about 0.8 ps a window at 140 ns, so that figure sits a few
  ps from its final value; the cold start (doc/coldstart.md) is the longer check.

## 34. The prescaler's 82 transistors were most of the self-test's simulation time (R-12)
- Seen: the two insdbl_div8 copies were 164 of the self-test deck's transistors and, with the prescalers
  gated off, 62% of a doubler run's time (doubler deck at tt, 0.3 Vpp, 0.66 GHz: 17.9 s with them, 6.9 s
  without, scratch runs side by side): ngspice evaluates every device at every iteration, switching or not.
- Cause: each TSPC stage carried eleven keeper devices against leakage with the clock stopped (note 14), and
  the clears, the latch's keeper and the buffers added more.
- Tried: a 46-device cell whose third stage was cleared high by a pfet, so that one inverter could drive q
  (div8 bench, ss_cold): the stage's new hold nfet latched its output low against that pfet, q sat at 1.62 V
  with en low, idle_ua read 37.4 uA and start_cycles 6.39. The bench's second clock stop did not land on the
  complement of the first (a probe copy printed o1 o2 o3 = 1 1 1 where 0 1 1 was meant), because whether
  the clock edge 116 ps after en crossed VDD/2 passed the enable latch depended on the cell's speed; and its
  hold transients took 35,234 time points each, because the gated pulse source still put a breakpoint at
  each of its edges.
- Fix: 48 transistors and no keepers. Every pfet that faces a node floating low has L = 0.25 um, which at
  ff_hot leaks less than the nfets holding the node (0.15 against 0.61 nA/um, gmid.csv), and each stage's
  output, the one node that floats low behind a 0.15 um pfet, has a static pull-down gated by A through the
  n-stage's B-gated nfet, so it never opposes the output pfet. Every stage is cleared low. The div8 bench
  holds q still at every corner in four holds (clock stops at 0 1 1 and at 1 0 0, each 500 ns high then 500
  ns low; en rising with the clock held high, then low; en rising with it held low); the clock starts 1 ns
  after en in the stop cases, and the pulse source's pulse count ends it, so the holds run at 1 ns steps.
  The cell divides up to 2.8 GHz at ss_cold (2.2 GHz before), idle_ua 0.0020 / 0.000034 / 0.467 uA at tt /
  ss_cold / ff_hot, start_cycles 2.22 / 2.66 / 2.01 (doc/prescaler.md). A copy with every pfet at L = 0.15
  gave stuck_moves 93 at ff_hot, and one without the output pull-down 937. Every self-test row holds at the
  three corners (`signoff sim signoff/insdbl.toml selftest --corner C`); a working self-test run at tt took
  about 0.7 of its time with the 82-device cell.

## 35. CI cost as a ratio on one machine (R-11, R-12)
- Seen: the same CI simulations took 81.7 core-minutes on one machine and 323 on another, and a landing's
  CI may run on two slow cores; on this session's machine (8 cores) the clean-clone CI of 9967f5c took 753 s
  and 87.3 core-minutes (self-test 52.0 over 39 runs, doubler 14.3 over 44, core bench 10.1 over 12, the rest
  10.9). Six of the twelve dead-input self-test runs repeated the other six, since a dead input has no LO
  and vin_pp changes nothing in it.
- Fix: the lock runs the dead input once per frequency (rows selftest_dead_verdict and selftest_dead_done),
  and the project's dead-input rows follow it to 0.3 Vpp; the 48-transistor prescaler (note 34); the core
  configuration's bench on the merged netlist, which `make extracted` writes from Magic's netlist (the
  configuration's core_netlist is left empty for `signoff extract`). The clean-clone CI of f4a99e1 on the
  same machine took 532 s and 60.9 core-minutes, 0.70 of 9967f5c's: self-test 27.8 over 33 runs (0.53),
  doubler 19.5 over 44 (1.36, its runs now 140 ns long, note 33), core bench 4.7 (0.47), div8 1.2 (the
  four holds at 1 ns steps), startup 3.6, the start-up fault 2.9, jitter 1.1, loop 0.1.
- Tried: the dead input's noise stepped every 100 ps in place of 50 ps took 0.85 of a dead-input run's time
  (tt, 0.54 GHz, scratch runs side by side); it would change the stimulus for 2 core-minutes and was left.
- Open: 0.70 is under the 0.75 ceiling but over the 0.65 aimed at. Scaled by their length, the 140 ns
  doubler and core runs cost about 10 core-minutes more than 80 ns runs of the same decks would
  (signoff/pending, ci_time).

## 36. The model's block parameters, measured inside the extracted core
- Design: the model (model/insdbl_model.sv) takes its parameters from a block run of the input stage and the
  extracted core as the macro has them (model/blocks.sp: the 50 ohm sine, the 50 fF load, both prescalers
  gated off as their clock pins see them), at the case's amplitude and 0.6 GHz. model/blocks.py measures each
  block at its own ports inside the core: the squared input's duty error at sq_int, the triangle's swing and
  effective R1C1 at tri, the reference's lag (g2 through ref against the triangle's own mean), the
  comparator's delay from g2 through ref to cmp for each direction, the direct path's from sq_int to dd, and
  the splitters' and XOR's from dd and from cmp to lo_out. The model then places each period's four output
  edges at the case's frequency with the exact RC crossings, which are T/4 (1 - T/(8 R1C1)) to first order.
- Seen: the first measurement paired each XOR input edge with the next edge of lo_out. At ss_cold (1.2 Vpp,
  0.6 GHz) the dd splitter and XOR take 425 to 432 ps, more than the 380 ps between lo_out's edges, so the
  next lo_out edge after a dd edge was the comparator's: xor_dir_up read 9.4 ps and the model's duty 23.0%
  against the transistors' 49.2% (`signoff sim` of the model bench, development run).
- Fix: the XOR toggles lo_out once for each input edge, so the input edges of both paths in time order map
  one to one onto lo_out's edges (blocks.xor_delays). That holds while the two inputs' delays differ by less
  than the spacing of their edges, whatever each delay is. The lag is taken as a signed offset to the
  nearest mean crossing, since each direction's own lag can be either sign.
- Settling: at ss_cold, 0.3 Vpp, the block run's figures over its last 16 periods read the same duty within
  0.14 pp from 60 ns on, but the comparator's up and down delays (their difference, the rise/fall imbalance)
  move from 472 and 517 ps at 60 ns to 494 and 495 ps at 120 ns, with their mean within 1 ps. The model bench
  in CI, whose row is on duty, runs its block runs and its whole doubler for 60 ns; the records (`make
  records`) run the block runs for 140 ns, where the imbalance has settled. The mismatch sweep (model_mc)
  takes its sigmas from 100 ns draws: over the same 8 draws at 60 ns the comparator's up and down delays
  spread by 7.9 and 9.8 ps, at 100 ns by 2.7 and 3.4 ps, and model_h4 read 16.5 against 18.9 dB (CI of
  d9696a4, and a development run at 100 ns).
- Agreement: in development runs of the model bench (`signoff sim signoff/insdbl.toml model --corner C` on
  the work tree, extracted core) the model's duty lies 0.18 to 0.78 pp above the transistors' at every
  corner and input extreme, against the row's 2 pp. The model's triangle is an ideal RC, so its alternate
  edges leave out the pair's loading of the triangle's ramps, and its fin suppression reads above the
  transistors' at ss_cold, 0.3 Vpp, 0.66 GHz: 26.2 dB in a development run of `make records` against 23.2 dB
  in the CI of f4a99e1.

## 37. The self-test's clock crossings in OpenSTA
- Seen: with the three clocks in `set_clock_groups -asynchronous`, OpenSTA let the groups override the
  `set_max_delay` bounds on the synchronisers' inputs, and the path into win_o1 came out unconstrained
  (slack INF), so a long route into a synchroniser would pass.
- Fix: no clock groups. Each crossing has `set_max_delay -ignore_clock_latency` (one period of the faster
  clock of the pair into win_o1 and done_t1, 27 ns for the held count into the tck domain, 3 ns for
  test_en's clear) and `set_false_path -hold`, so every path between the clocks is bounded and none is timed
  as a synchronous one (flow/selftest.sdc, doc/flow.md).

## 38. A gated prescaler as its clock pin sees it
- Seen: the core bench at ss_cold took 35 s a run with the two prescalers as insdbl_div8 and 19 s with only
  the devices that their clock pins drive (benches/gated_prescaler.spice: the enable latch's clocked pfet and
  the input NAND with en_n high and enl low, and their estimated wiring). The four runs' figures agreed within
  0.006 ps of e_r and e_f, 0.001 pp of duty and 0.003 dB (`signoff sim signoff/insdbl_core.toml core --corner
  ss_cold`, both decks).
- Fix: the core bench and the model's block runs load sq_tap and lo_out with gated_prescaler. Benches that
  are the whole macro (doubler, self-test, the model bench's whole doubler) keep insdbl_div8.

## 39. The model placed edges from an LO gap
- Seen: when lo_in pauses and starts again, the model took the gap as the first period. The reference's lag
  grows with the square of the period, so two of that period's four edges got negative delays (about -1.1 us
  after a 500 ns gap), which Icarus applies at once without a warning, and lo_out lost a rising edge.
- Fix: a period longer than twice the last one restarts the model, which places no edges for it. The logic
  bench waits 20 ns after each change of the LO, and its cases were not affected.

## 40. CI's cost with the model, the logic and the flow (R-16)
- Seen: the model's benches add block runs, whole doublers and mismatch draws to every CI. Over the
  clean-clone CI of 0e9182a (scripts/ci_times.py, one core a run) they took 4.4 core-minutes: the model
  bench 2.5 (12 runs, each a 60 ns block run, the model and a 60 ns whole doubler), model_mc 1.4 (two
  nominal and 8 mismatch block runs of 100 ns, then 800 model runs), model_blocks 0.3 and its circuit fault
  0.2. The logic bench and its fault take under a second, and the flow 66 s of place and route on two
  cores, which ci_times lists on its own line outside the simulation total. The CI of f4a99e1 had left 4.4
  core-minutes under the 0.75 ceiling.
- Fix: the core bench loads sq_tap and lo_out with the gated prescaler as its clock pins see it (note 38)
  and runs with KLU, as the doubler deck does (the same figures to the last printed digit at ss_cold, in
  two thirds of the time); the model bench's runs are 60 ns, which its duty row allows (note 36).
- Also: ci_times counted each fault's whole-run log (signoff's own log, spanning that fault's runs in
  parallel) beside the runs themselves, 0.3 to 1.3 core-minutes a CI; it now counts the runs alone, and the
  figures below are recounted so, 9967f5c's too.
- Measured on this session's machine (8 cores), one CI after the other in clean clones with an empty HOME:
  9967f5c took 580 s and 66.5 core-minutes, 0e9182a 512 s and 48.0 (0.72 of it), and d9696a4, a few minutes
  earlier with the same simulations but 60 ns mismatch draws and the core bench on Sparse, 567 s and 54.4
  (0.82). The benches that did not change between the commits (startup, jitter, the start-up fault) took 8%
  longer in the CI of d9696a4 than in that of 9967f5c and the same time in that of 0e9182a (6.4, 5.9 and
  5.9 core-minutes), so the machine itself moves these readings by about a tenth. A pair run at the same time (5ea620f beside 9967f5c) read 110.5
  against 137.3 core-minutes (0.80), with the unchanged benches 1.38 times slower in the first, so runs side
  by side do not share the machine evenly and are not a measure.
- Tried and left: a 20 ps step ceiling in the self-test deck in place of 10 ps (the same figures at tt in 0.93
  of the time; at 40 ps d_cosim stopped on a time reversal at 0.66 GHz), and a 50 ps one in the start-up deck
  in place of 20 ps (0.65 of the time at ss_cold, but the decision stage's bias then ramped by up to 2.2 mV
  over the run against 0.13 mV, and at 100 ps the decision stage never settled); `signoff sim` of copies of
  the decks.
- A second pair, 3944386 (this landing's documents over 0e9182a's simulations, with the core bench on KLU)
  and then 9967f5c, read 48.3 against 72.4 core-minutes (0.67) and 515 s against 638 s, with the unchanged
  benches 10% slower in the second run (5.6 and 6.2 core-minutes).
- Open: the cost reads 0.67 and 0.72 of 9967f5c's in the two pairs, under the 0.75 ceiling by less than the
  machine's own spread, and over the 0.65 aimed at (signoff/pending, ci_time).

## 41. The duty left its row where supply and temperature part from the process (R-17)
- Seen: doubler bench on the extracted core (signoff/insdbl_duty_crossings.toml on the circuit of 61aec8c):
  40.6 to 42.2% with ff devices and low passives at 1.62 V and -40 C, 56.2 to 59.6% with ss devices and high
  passives at 1.98 V and 85 C. Over the twelve crossings of 1.62 / 1.98 V with -40 / 85 C (benches/
  crossings.toml, doc/crossings.md) the duty ran 40.6 to 59.6%.
- Cause: the paths bench on the extracted core (0.3 Vpp, 0.54 GHz, a copy with the extracted core's node
  names), fitted over the twelve crossings: the comparator path's delay (379.5 ps mean, sq_int's crossing of
  ref to cmp) changes by 70.2 ps a step of process, 23.0 a step of temperature and -41.7 a step of supply;
  the six standard-Vt inverters' (310.0 ps) by 43.1, 7.6 and -48.0. Their difference moved by 25.3, 19.3 and
  9.2 ps a step, 108 ps between the two crossings above. The locked corners move process, supply and
  temperature together, so there the terms cancelled.
- Fix: the direct path as two stages of two i2 units, each into a MIM capacitor of 8.9 by 8.9 um
  (doc/comparator-path.md, "The direct path"). scripts/direct_table.py fits candidate stages' terms; an lvt-mix
  stage whose load is mostly MIM changes by 0.225, 0.080 and -0.129 a picosecond against the 0.221, 0.087
  and -0.126 that the direct path needed. Duty 46.8 to 53.3% over the twelve crossings and four input
  extremes.
- Attempts on the way, each on the extracted core:
  1. One unit a stage, 6.2 um capacitors, the stages pasted into the extracted netlist in place of the
     inverters: duty 48.1 to 54.7%, but dd's duty came 22 ps off sq_dir's (the second stage's fall 20 ps
     after its rise, its standard-Vt nfet late on a slow input), so e_r reached 30 to 37 ps at tt and
     input-frequency suppression 16.3 dB.
  2. Seven lvt nfet fingers in the second stage: dd within 4 ps of sq_dir at tt, ss_cold, ff_hot and ss with
     high passives at 1.98 V and -40 C. Drawn, each node carried about 20 fF of wiring and 5.5 fF on its top
     plate beyond the capacitor, and 6.6 um read 38.3 to 48.7%; 5.8 um read 47.1 to 53.4%, with the
     mismatch row at 21.6 dB but its least draw at 24.3 dB (|e_r| spread 5.8 ps against 2.9).
  3. Two units a stage with 8.9 um capacitors (kept): the mismatch row 21.2 dB, least draw 26.1 dB.
- Also: Cl1's bottom plate joins Cl2's along their strips, since the XOR's straps leave no room for its own
  tie at some sizes. The core is 10051 um2 (9421 before), and the macro draws 0.8 to 1.0 mW more at tt, most
  of it the two capacitors' C VDD^2 f. The squarer's direct-path driver now sees the two-unit stage's gates,
  and sq_dir comes 16 to 23 ps after sq_int (squarer bench, schematic), a delay common to both edges.
- Also: the planted slip direct_driver_width_slip (the squarer's direct-path driver pfet 2.75 um for 27.5)
  now drives the two-unit first stage's gates so slowly that the copy's block run at ss_cold stops doubling
  (16 rising edges of lo_out in 16 periods). The model bench can place no edges there and gives no value,
  and the fault check counts a row with a missing value as an error, not a catch; at tt and ff_hot the row
  reads 38.5 and 40.7%, outside 44 to 56%. The slip stays as planted, listed in signoff/pending.
- Also: CI's cost. The duty at the two crossings added 2.9 core-minutes on 140 ns runs in the clean-clone
  CI of 3c98b2a (54.6 against 80.3 for 9967f5c right after it, 0.68). The duty row needs no settling
  figures, and on 60 ns runs of the same bench (benches/doubler.sp takes its length from .param tstop,
  which the configuration's corners set) it reads within 0.05 pp of the 140 ns runs at both corners and
  all four input extremes, in 1.2 core-minutes: cf54b8c then 9967f5c read 51.0 against 78.2 (0.65).

## 42. The direct path's alternate rising edges parted where supply and temperature part from the process
- Seen: signoff/insdbl_fin_crossings.toml on the circuit of abbe98e (doubler bench, extracted core, 200 ns):
  the input-frequency suppression 23.9 and 23.2 dB with tt devices at 1.62 V and 85 C, 0.3 Vpp; 24.4 dB with
  ss devices and high passives at 1.62 V and 85 C, 0.3 Vpp; 24.3 dB with ss at 1.98 V and -40 C, 1.2 Vpp,
  0.66 GHz. Over the seventeen crossings, 14 of 68 cases missed 25 dB.
- Cause: a copy of the doubler bench saving sq_dir, l1, dd, dt, db and cmp on the extracted core. e_r is the
  squared input's duty error on sq_dir, plus the two stages' rise-fall difference (-7 to +7 ps over the
  crossings, +7.3 at ss 1.98 V -40 C), plus the dd splitter's skew, plus about 7 ps from the XOR and buffer.
  The splitter met dd's 150 to 240 ps ramp, on which its true side (an inverter) and its complement side (a
  pass gate, then an inverter) trip at different points: 15.3 ps at tt, 22.5 at tt 1.62 V 85 C, 25.7 at ff
  1.62 V 85 C, 10.2 at ss 1.98 V -40 C.
- Fix: the splitter in front of the delay, on sq_dir's fast edges, and a chain of the same two stages for
  each of its outputs, with an inverter at each chain's end (doc/comparator-path.md, "The direct path"). The
  XOR's two rising edges come through the same transitions of identical chains, so the rise-fall difference
  and the end inverters' trip point drop out of e_r; what is left is the squared input's error and the front
  splitter's offset. Suppression at least 25.4 dB at all seventeen crossings and four input extremes
  (doc/crossings.md), 26.0 dB at ss_cold (the listed miss, 24.2 dB before).
- Attempts, each on the extracted netlist with the change pasted in and its schematic copy alike:
  1. An inverter in front of the dd splitter, the XOR's data inputs swapped: the new inverter trips on dd's
     ramp itself, and the splitter's skew then ran from -0.4 ps at tt to +17.8 at ss_cold and -12 at 1.62 V
     85 C, twice the spread before.
  2. The two chains with a balanced front splitter (pass gate 2 / 4 um, first inverter 2 / 5 um): the
     offset's spread over the crossings fell to 6.4 ps, but it sat at +10.6 ps at tt, where it added to the
     squared input's positive error at 1.2 Vpp (25.3 dB at tt, 0.66 GHz).
  3. The offset set by a narrower pass gate (1.5 / 3 um: -17 ps at tt) or a stronger first inverter (P 10
     um: -30 ps): each widened the offset's spread to 12 ps, since both knobs act more at 1.62 V. With the
     pass gate at 1.75 / 3.5 um every case met but ss 1.98 V -40 C at 1.2 Vpp (23.5 dB), on the first
     drawing; the drawn XOR then cut e_f at most crossings (doc/crossings.md), which widened the window, and
     a 6.4 um first pfet with 7.45 um capacitors was kept (with 7.8 um capacitors, first pfets of 6, 6.25, 6.5
     and 7 um read 24.4, 25.0, 24.9 and 23.4 dB at the worst case).
- Also: the offset (-12 to -2 ps) balances the squared input's duty error, which runs from -12 ps at
  ss_cold, 0.3 Vpp, 0.66 GHz to +31 ps at ss 1.98 V -40 C, 1.2 Vpp; the worst cases of both signs sit at
  25.4 to 26.0 dB. A duty-correcting squarer would widen that margin (squarer_duty in signoff/pending).
- Also: a fresh reviewer, given the specification and the new plan, found the plan's rise-fall and trip-point
  claims held and the chains' mismatch small (2 ps sigma in their own stand-in); it showed that the squared
  input's error at 1.2 Vpp, ss 1.98 V -40 C could not be balanced with the plan's first offset (+3.1 ps, since
  moved to -1.8 ps there), and named the splitter's dependence on sq_dir's edge speed, the capacitors'
  tracking of the passives (the crossings ss_rc_low and ff_rc_high: 45.9 to 54.0% duty), power and the
  chains' layout match as risks. The squarer's direct driver (10 / 27.5 um) now drives the front splitter,
  and sq_dir comes 9 to 16 ps after sq_int (squarer bench, schematic).
- Also: costs. Four capacitors and their crowbar current: 7.1 to 7.4 mW at tt and 0.6 GHz (6.1 to 6.5
  before); the core is 11510 um2 (10051). The mismatch row reads 20.9 dB (mean 36.9, sigma 5.3, least draw
  29.1; 21.2 dB with mean 30.3 and least 26.1 before): the draws' dB figure spreads wider at a higher mean,
  and the row is met with less margin although every draw is better than the least before.
- Also: CI's cost. The three crossings' 12 doubler runs of 200 ns take 4.5 core-minutes. One clean-clone
  CI right after the other on this machine: f0ac5e2 45.8 core-minutes against 57.3 for 9967f5c (0.80, over
  the 0.75 ceiling; 0.72 without the crossings' runs), with the start-up bench and its fault at the same
  time in both, so without the drift that flattered the earlier pairs (0.65 and 0.68). Tried to offset it:
  140 ns crossing runs (the settling rows fail by up to 7.2 ps at ss, 1.62 V, 85 C, and at ss, 1.98 V,
  -40 C, 1.2 Vpp the suppression still rises from 24.85 dB at 140 ns to 25.38 at 200); Gear integration in
  the doubler bench (no faster); a 200 ps noise step in the dead-input self-test runs (23% off those runs,
  but a different stimulus: 26 output-prescaler edges against 35, not kept); a start-up current into the
  decision stage's gate from the bench's top level (it does not reach the extracted node). The miss is
  listed in signoff/pending (ci_time).

## 43. The main row's tap strips ended flush with their implant (R-24)
- Seen: the supply rails' tap strips along the comparator, XOR and squarer row run to the core's left and
  right edges (x = 0 and 220.63 um), where nsdm and psdm ended with the tap: four shortfalls of the 0.125 um
  enclosure (nsd.5a at y = 16.87, psd.5a at y = 0.24). `signoff run` passed DRC: the kit's KLayout deck it
  uses has no implant enclosure rule, and Magic reads the implant into its diffusion types.
- Fix: each tap strip's implant reaches 0.125 um past the strip's ends (layout/insdbl_core.py, tap_strip).
  It stays inside the core's bounding box, so the area is 11510 um2 as before (signoff run of
  insdbl_core.toml on 30dc4d9), and `make extracted` writes the same netlist as before the change.
  scripts/implant_enclosure.py checks the rule on the drawn core in `make test`, with no shortfall in the
  clean-clone CI of 30dc4d9.
