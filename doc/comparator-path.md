# insdbl comparator path and direct path, second design

This note is the plan for the second comparator path and direct path of the insdbl doubler. It replaces the
first design's decision stage, direct path and XOR input buffers. The integrator, the input stage, the
squarer, the prescalers and the self-test logic are unchanged by it. Figures marked "scratch" come from a
paths bench (an ideal 50% square with 20 ps edges into R1 C1 and into the direct path, the comparator and
the XOR of this plan, 80 ns from the triangle's mean crossing, the last 16 periods measured, schematic with
estimated wire loads); they were made while choosing the topology and are not sign-off figures.

## What failed in the first design

| case | seen (schematic) | cause |
|---|---|---|
| ss_cold, 0.66 GHz | duty 85%, 1.03 to 1.10 edges per period | the comparator's self-biased output inverter (standard-Vt, centred cell) conducts 18 uA at its trip point at ss_cold against 124 uA at tt and slows from 97 to 248 ps; its rail-driven copy in the direct path slows from 27 to 38 ps |
| ss_cold | tail Vds 74 to 77 mV against Vdsat 139 mV | the 24/0.35 lvt pair needs Vgs 0.75 V at 230 uA and -40 C with the triangle at 0.81 V |
| every corner | 10.4 ps of alternate-pulse error from the XOR alone | complements made by one inverter and then a second one: a direct edge passes one inverter on one pulse and two on the next |
| every corner | decision moved early by T^2/(32 tau), 35 to 52 ps at tt | the AC coupling into the output inverter sits near 78 MHz |

## The second design

```
 tri --+-----------------------------+
       R2 (res_high_po)              |
       +-- ref (C2) --> M1   M2 <----+          lvt pair, pfet_01v8_lvt mirror, RL across the drains
                         \ /                     tail from ibias
                         d2 --Cac--> cg --[decision inverter, self-biased by Rf]--> co --[i2]--> cmp
                                                                                                  |
 sq_dir --[R_d C_d delay]--[4 equal inverters]--> dd                                    splitter (ct, cb)
                                                  |                                                |
                                          splitter (dt, db) ----------- TG XOR --------------------+
                                                                          |
                                                              x --> two inverters --> lo (50 fF)
```

1. Pair. nfet_01v8_lvt, 96/0.35 in 8 fingers each (or 48/0.35, see item 9), 230 uA each, tail nfet_01v8
   92/0.5 in 46 fingers of the 2/0.5 diode that takes ibias (20 uA in, 460 uA out). The wider pair brings
   its Vgs at ss_cold from 0.75 V to about 0.65 V, so the tail keeps Vds >= Vdsat + 50 mV there. Mirror
   pfet_01v8_lvt, RL across the drains for a gain near 2 and a drain pole near 30 ps.
2. Coupling into the decision stage. Cac 0.65 pF (MIM) and Rf 150 kohm (res_high_po 0.35 um), so with the
   inverter's gain near 10 the high-pass corner is 15 to 20 MHz and the early shift T^2/(32 tau) is 5 to 8 ps.
3. Decision inverter. The standard-Vt centred cell is replaced by an lvt mix, per unit: nfet_01v8_lvt
   1/0.15, pfet_01v8_lvt 2/0.35 and pfet_01v8 1.5/0.15, four units in unit fingers. Its trip point stays at
   VDD/2 within -6.6 / +7.9 / +0.6 mV at tt / ss_cold / ff_hot (DC sweep), and its transconductance at the
   trip point moves only from 413 to 240 to 469 uS per unit (the standard-Vt cell: 268 to 71 to 421), so
   the decision no longer slows 2.5 times at ss_cold.
4. i2. The same lvt-mix cell, two units, so that its trip point tracks the decision inverter's and co
   crosses it at its own mean.
5. Direct path. sq_dir through an RC delay (res_high_po into cap_mim_m3_1, tens of ps) and four equal
   lvt-mix inverters (two units each). The inverters are copies of i2 and track the comparator's digital
   part; four equal stages keep the squared input's duty (each stage's rise-fall error is undone by the
   next). The RC delay is built from the integrator's own kinds of R and C, so it grows at ss_cold (res and
   cap high) and shrinks at ff_hot where the integrator's duty term T/(16 R1 C1) moves the other way.
6. Splitters. Each XOR input is split into true and complement at equal depth by one and the same
   splitter: the true side through two inverters, the complement through a transmission gate (gates tied on)
   and one inverter, both outputs from equal inverters, so every edge reaching the XOR has the same
   driver.
7. TG XOR and output. x = ct ? dt : db; x drives a small inverter and then the output inverter into
   50 fF and the output prescaler's gate.
8. Mean duty. D = 50% - T/(16 R1 C1) - T/(16 R2 C2) - T/(16 tau_ac) + 2 (tau_cmp - tau_dir)/T. The
   direct path's delay is set so that D is near 50% at tt, 0.6 GHz.
9. Open to measurement. The pair's gate capacitance on tri (about 190 fF for 96/0.35, 7% of C1) changes
   with its current and makes the triangle's two ramps unequal; a smaller pair on tri (48/0.35) halves it at
   some cost in headroom.

## Figures so far (scratch, 0.66 GHz unless stated)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator delay, tri crossing ref to cmp | 212 ps | 287 ps | 177 ps |
| direct path (four inverters, no RC) | 116 ps | 141 ps | 101 ps |
| duty, with an RC delay of about 100 ps in the direct path, 0.54 and 0.66 GHz | 46.0 to 47.3% | 44.6 to 45.4% | 46.6 to 48.5% |
| alternate-pulse error dw, with ideal complements at the XOR, 0.66 / 0.54 GHz | 9.6 / 11.8 ps | 17.3 / 20.2 ps | 13.5 / 20.4 ps |
| triangle's own alternate error (pair loading), 0.66 / 0.54 GHz | 4.7 / 7.0 ps | 4.2 / 6.2 ps | 6.6 / 9.7 ps |

The first design at the same conditions gave a comparator delay of 184 / 383 / 130 ps (tt / ss_cold / ff_hot).

## Budgets this plan is held to

Mean duty 46 to 54% at every corner and input (specification 44 to 56%); spread of tau_cmp - tau_dir over
the corners at most 30 ps; dw at most 13 ps at every corner (fin suppression >= 31 dB nominal, goal 28 dB);
sigma(dw) <= 2 ps over the mismatch run at tt (comparator residue 1.2 ps, squarer 1.2 ps, paths and XOR
0.8 ps); supply power <= 7 mW at tt; every self-biased stage's loop phase margin >= 60 deg and start-up
< 1 us.

## As built

The plan above was built with these changes, each for a measured reason given beside the devices in
cells/insdbl_comparator.spice and cells/insdbl_xor.spice and in doc/design-notes.md (notes 15 to 22):

- Tail: a 46:1 mirror of 2/1 devices (0.86 / 0.82 / 0.87 mA at tt / ss_cold / ff_hot), not 460 uA. The
  triangle reaches the pair through Cx onto vb = 0.65 VDD, with ref taken from that shifted node through
  R2 C2, so the tail keeps about 0.2 V at ss_cold; the pair is 24/0.35 in 8 fingers.
- Coupling into the decision stage: Cac 0.8 pF, Rf Cac = 40 ns (not 150 kohm), so the bias settles inside
  the 80 ns bench at ss_cold (note 20).
- Decision stage and i2: units of the symmetric cell of the input stage (scripts/sym_table.py), not the lvt
  mix of item 3.
- Direct path: at first six equal standard-Vt inverters with no RC stage, since the RC stage of item 5 gave a
  slow edge (F-4) and the lvt mix did not follow the comparator over the locked corners (note 18). The
  inverters followed the supply but not the process and temperature that the comparator follows, and the
  duty left its row where supply and temperature part from the process (note 41). The direct path is now
  the one described below.
- Splitters: the cmp splitter's output inverters N 3 / P 7.5 and first pfet 5 um (note 27); the direct
  path's splitter stands in front of its delay chains (below, note 42).

Figures of the built circuit are in README.md and doc/design_review.rst, each with its run.

## The direct path

The duty is set by the difference between the comparator path's delay and the direct path's (item 8), so the
two must follow each other over process, supply, temperature and the passives, and not only over the three
locked corners, which move all of these together. The comparator's delay is mostly a slow ramp through
self-biased lvt-mix stages: the pair's drain, AC-coupled into the decision stage, then i2. How fast those
stages slew depends on their trip-point current, which follows process and temperature strongly and the
supply less than a rail-driven inverter does. The direct path is therefore built from the same kind of stage
running the same way, with a slow output edge into the next stage's trip point.

Its second job is to place the output's rising edges. Each output pulse runs from a direct-path edge to a
comparator-path edge, and the XOR's rising edges are the direct path's, one after each edge of sq_dir. The
input-frequency component grows with the difference between the two spacings of those rising edges (e_r), so
the delay from sq_dir's rising edge must equal the delay from its falling edge. With one chain, one of those
edges travels through the stages' pull-ups and the other through their pull-downs, and the slow ramps then
meet a splitter whose true and complement sides trip at different points of the ramp. Both differences move
with supply and temperature (at tt, 1.62 V, 85 C the splitter alone put 22 ps between the two edges). So the
splitter now stands in front of the delay, on sq_dir's fast edges, and each of its outputs drives a chain of
its own:

```
              +--[inv]--[inv 6/15]-- ft --[2 units]-- l1 --[2 units, 14 lvt]-- dd --[inv 3/7.5]-- db --+
 sq_dir ------+                                      |                        |                       +--> TG XOR
              +--[pass gate]--[inv 6/15]-- fc --[2 units]-- k1 --[2 units, 14 lvt]-- kd --[inv 3/7.5]-- dt --+
                                                     |                        |
                                                 Cl1, Ck1 (MIM)           Cl2, Ck2 (MIM)
```

The XOR passes dt while cmp is high and db while it is low, so its rising edges are dt's rising edge (after
sq_dir rises) and db's (after sq_dir falls). Both come through the same transitions of identical chains: a
splitter output falling, the first stage's pull-up, the second stage's pull-down and the output inverter's
pull-up. The stages' rise-fall difference and the output inverters' trip point move both edges alike and
drop out of e_r. What remains is the front splitter's skew on fast edges, the two chains' mismatch, and the
squared input's own duty error, which sq_dir carries straight into e_r (the comparator path is immune to it,
since it fires at the triangle's mean). The chains' falling edges at db and dt are not used for timing: the
XOR only needs the unselected input settled before the next comparator edge, a quarter period later.

Each stage is two units of the symmetric cell that i2 uses (nfet_01v8_lvt 2.5/0.35 in five fingers,
nfet_01v8 1/0.15 and pfet_01v8_lvt 7.5/0.35 in five fingers, a unit), driving a cap_mim_m3_1 of 7.45 by 7.45 um,
about 110 fF, which is most of the node's load once the wiring (about 25 fF) and the next gates are counted.
The capacitor brings the cap corner into the stage's delay, as the integrator's T/16RC term has it. The second
stage takes the first one's slow ramp, on which its standard-Vt nfet turns on late, so it has 14 lvt nfet
fingers in place of 10, which speeds the pull-down that the rising edges take. Two units a stage, rather than
one unit with half the capacitor, halve the variance that each device's current mismatch puts into a chain's
delay.

The front splitter is the cmp splitter's kind (two inverters against a pass gate held on and one inverter),
with N 6 / P 15 um last inverters for the first stages' 70 fF of gates. Its skew sets the offset that adds to
the squared input's duty error in e_r. Balanced (pass gate 2 / 4 um, first inverter 2 / 5 um) the edge after
sq_dir falls comes 10.6 ps late at tt; a narrower pass gate or a stronger first inverter moves it earlier,
but also widens its spread over supply, because both act more at 1.62 V. The pass gate is 1.75 / 3.5 um and
the first inverter's pfet 6.4 um, which leaves the offset at -5.2 ps at tt and -11.9 to -1.8 ps over the
crossings (doubler bench, extracted, outside CI, with the squared input's error taken from the one-chain
circuit's runs), the value for which the worst cases at 0.3 Vpp (where the squared input's error is most
negative, down to -12 ps) and at 1.2 Vpp (most positive, up to +31 ps at ss, 1.98 V, -40 C) balance.

scripts/direct_table.py measures candidate stages at tt and at the twelve crossings of 1.62 and 1.98 V with
-40 and 85 C (ss with high passives, ff with low), and fits each delay's change per step of process,
temperature and supply. The comparator path on the extracted core (g2's crossing of ref to cmp, in a copy of
the paths bench with the extracted core's node names) changes per picosecond of its delay by 0.185 for
process, 0.061 for temperature and -0.110 for supply, and the six inverters by 0.139, 0.025 and -0.155.

| stage (two in series) | process, per ps | temperature, per ps | supply, per ps |
|---|---|---|---|
| standard-Vt inverter, fan-out of one | 0.155 | 0.000 | -0.197 |
| i2's cell, fan-out of one | 0.131 | 0.087 | -0.138 |
| i2's cell into 20 fF of MIM | 0.186 | 0.084 | -0.135 |
| i2's cell into 80 fF of MIM | 0.225 | 0.080 | -0.129 |

The direct path that would have held the comparator minus direct delay at its mean at every crossing (the
six inverters' delay plus that difference's excess, from the same paths runs) changes by 0.221, 0.087 and
-0.126 per picosecond of its mean, and the capacitively loaded lvt-mix stage comes closest to that. These
fits are a guide to the kind of stage, not a proof: they lump the passives with the devices, since ss and ff
carry high and low passives here, and a linear fit says nothing of how the two paths curve between its
points. The duty is judged at every crossing on the extracted core (doc/crossings.md). The capacitors' size
sets the mean duty; the front splitter sets the rising edges' offset.

The four capacitors cost about 0.3 mW each at 0.66 GHz (C VDD^2 f), and with the stages' crowbar current on
their slow edges and the front splitter the macro draws 7.1 to 7.4 mW at tt and 0.6 GHz, against 6.1 to 6.5
mW with one chain (doubler bench, extracted; signoff run on b8d046e and the clean-clone CI of 3c98b2a). Each
chain's slow edges still meet a receiving stage's trip point and current mismatch, so the two chains'
mismatch enters e_r; the mismatch row's 30 draws measure it (20.9 dB, least draw 29.1 dB).
