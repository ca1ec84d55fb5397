# insdbl datasheet

insdbl doubles a 0.54 to 0.66 GHz LO sine into a 1.08 to 1.32 GHz rail-to-rail square for the mixer LO buffer
of a sub-GHz/L-band transceiver. It is a hard macro on SKY130 at 1.8 V. The input is AC-coupled inside the
macro and squared, an RC integrator turns the square into a triangle, and a comparator fires where the
triangle crosses its own mean, a quarter period after each edge. A transmission-gate XOR of the comparator
with a matched-delay direct path (a splitter, then for each of its outputs two lvt-mix stages slewing into MIM
capacitors) gives two output pulses per input period. The output duty cycle sets
the fourth-harmonic spur, and the spacing of alternate pulses sets the input-frequency spur.

A self-test for a production tester is built in. It needs only slow digital pins and a 20 MHz tester clock,
and it tells whether the macro doubles.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | in | LO sine, 0.3 to 1.2 Vpp open-circuit from a 50 ohm source, 0.54 to 0.66 GHz, AC-coupled inside |
| lo_out | out | doubled LO, rail to rail, into the mixer LO buffer's gate (50 fF) |
| ibias | in | 20 uA reference current sunk into the macro, for the comparator's tail |
| test_en | in | slow pin: high runs the self-test, low clears it and gates both prescalers off |
| tck | in | tester clock, 20 MHz |
| done | out | slow pin: the self-test's verdict is ready |
| fail | out | slow pin: 1 for a failed self-test, valid while done is high |
| count[3:0] | out | slow pins: output-prescaler cycles counted in the self-test's window |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| LO input | 0.3 to 1.2 Vpp open-circuit behind 50 ohm, 0.54 to 0.66 GHz |
| output load | 50 fF of gate (the mixer LO buffer) |
| bias | 20 uA into ibias |
| tester clock | 20 MHz on tck; test_en asynchronous to it |

The macro is signed off at three corners: tt (1.8 V, 27 C), ss_cold (slow devices, 1.62 V, -40 C, resistors
and capacitors high) and ff_hot (fast devices, 1.98 V, 85 C, resistors and capacitors low).

## Results

Each figure is tagged by the view it comes from: **extracted** (the whole macro in ngspice, with the drawn
core's extracted netlist and the input stage and prescalers as schematic), **schematic** (a block bench on
the schematic), **model** (the real-number SystemVerilog model with its parameters from block runs of the
extracted core) or **logic** (the self-test's RTL, or its routed netlist). A range is over the input extremes
(0.3 and 1.2 Vpp at 0.54 and 0.66 GHz) unless the row names one condition.

Transistor figures come from `signoff run` on commit b8d046e (the clean-clone CI of the head repeats the same
simulations); the model's records from `make records` at commit 17810d8.

| figure | condition | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|---|
| output rising edges per input period | | 1.99 to 2.01 | 2 | 2 | 2 | extracted |
| output duty cycle | mean over output periods, untrimmed | 44 to 56% | 49.1 to 51.8% | 47.2 to 48.5% | 48.9 to 52.2% | extracted |
| output duty cycle where supply and temperature part from the process | ff, low passives, 1.62 V, -40 C; ss, high passives, 1.98 V, 85 C | 44 to 56% | 45.1 to 47.8% (ff); 50.7 to 52.9% (ss) | | | extracted |
| input-frequency suppression | | >= 25 dB | 35.0 to 42.1 dB | 26.0 to 32.8 dB | 35.9 to 40.9 dB | extracted |
| input-frequency suppression where supply and temperature part from the process | tt, 1.62 V, 85 C; ss, high passives, 1.62 V, 85 C and 1.98 V, -40 C | >= 25 dB | 26.3 to 33.8 dB (tt); 27.8 to 41.5 dB (ss, 85 C); 25.4 to 29.0 dB (ss, -40 C) | | | extracted |
| input-frequency suppression, mean - 3 sigma | 30 mismatch draws, 0.3 Vpp, 0.66 GHz | >= 20 dB | 20.9 dB (mean 36.9, least 29.1) | | | extracted |
| fourth input harmonic below the doubled tone | | | 26.4 to 37.1 dB | 20.5 to 24.1 dB | 24.3 to 35.8 dB | extracted |
| fourth input harmonic, worst of 200 draws | tt, the four input extremes | >= 20 dB (stretch) | 19.9 dB (misses) | | | model |
| alternate-edge errors \|e_r\|, \|e_f\| | | | 0.6 to 7.7, 3.4 to 5.0 ps | 11.4 to 21.6, 0.8 to 8.5 ps | 1.6 to 6.6, 3.7 to 6.5 ps | extracted |
| duty over 0.54 to 0.66 GHz in 5 MHz steps | 0.3 and 1.2 Vpp | 44 to 56% | 49.7 to 51.9% | 47.7 to 49.1% | 49.7 to 52.4% | model |
| input-frequency suppression over 0.54 to 0.66 GHz | 0.3 and 1.2 Vpp | >= 25 dB | 34.8 to 42.5 dB | 29.0 to 31.3 dB | 34.9 to 40.6 dB | model |
| model duty against the whole doubler's | the four input extremes | <= 2 pp | 0.14 to 0.71 pp | 0.43 to 0.86 pp | 0.23 to 0.82 pp | model against extracted |
| supply power | 0.6 GHz in, test logic idle | <= 9 mW | 7.1 to 7.4 mW | | | extracted |
| additive jitter, rms | 0.3 Vpp, 0.54 GHz, a .noise estimate | <= 1 ps (stretch) | 1.15 ps (misses) | 1.24 ps (misses) | 1.03 ps (misses) | extracted |
| start-up, supply at 90% to every bias within 10 mV | sine on | <= 1000 ns | 141 to 211 ns | 167 to 256 ns | 116 to 167 ns | schematic |
| phase margin, worst self-biased stage | | >= 60 deg | 83.2 deg | 71.9 deg | 89.4 deg | extracted |
| self-test verdict | working, dead input, output stuck low, stuck high | right | right | right | right | extracted with logic |
| self-test done after test_en | working and stuck (dead input) | <= 8 tck cycles | 4 (8) | 4 (8) | 4 (8) | extracted with logic |
| self-test bench around the model | 28 cases and 48 random phases | 0 failures | 0 | | | logic |
| outputs unknown after the reset test | Icarus | 0 | 0 | | | logic |
| route violations, worst slack at slow / fast | sky130_fd_sc_hd, 5% derate | 0, >= 0 ns | 0, 0.437 / 0.159 ns | | | logic |

The input-frequency suppression holds at the three corners and, outside CI, at every crossing of 1.62 and
1.98 V with -40 and 85 C and five more (doc/crossings.md, extracted). Its least, 25.4 dB, is with slow
devices and high passives at 1.98 V, -40 C, 1.2 Vpp and 0.66 GHz, where the squared input's duty error is
largest; that error passes straight into the spacing of alternate output pulses.

## Curves

The model's duty and input-frequency suppression over the whole input band, with block parameters from
settled runs of the extracted core at each corner. `make records` makes the three model plots with
model/records.py, beside their tables in doc/model-records.md:

![Model duty against input frequency](model_duty.png)

![Model input-frequency suppression against input frequency](model_fin_suppression.png)

The model's output spectrum at tt with 0.6 GHz in. The fourth harmonic of the input (the output's second)
follows the duty, and the odd harmonics follow the spacing of alternate pulses:

![Model output spectrum](model_spectrum.png)

The drawn core (squarer, integrator, comparator and XOR), 11510 um2 (sign-off figure insdbl_core.area_um2,
signoff run on commit b8d046e; picture by layout/plot.py):

![The drawn core](insdbl_core_layout.png)

The model's duty agrees with the transistors' within 0.9 pp at every corner (row model_duty, 0.82 pp at
worst, CI of 3c98b2a, model against extracted). Its input-frequency suppression leaves out the pair's loading of the
triangle's ramps, so it reads up to a few dB above the transistors at ss_cold (doc/model-records.md).

## Supply current

With a live LO and the test logic idle the macro draws 3.4 to 3.6 mA at tt (6.1 to 6.5 mW at 1.8 V, row
power). With no LO at rf_in every self-biased stage rests near its trip point, and the stages after it
conduct from rail to rail, so the current stays of the same order. With test_en low:

| corner | supply | current | power |
|---|---|---|---|
| tt | 1.8 V | 2.48 mA | 4.47 mW |
| ss_cold | 1.62 V | 1.48 mA | 2.40 mW |
| ff_hot | 1.98 V | 4.72 mA | 9.35 mW |

These come from the doubler bench with the sine's amplitude at zero (`signoff sim signoff/insdbl.toml doubler
--corner C --samples 0 --at vin_pp=0 --at fin=6e8`, extracted, the cells of commit 3c98b2a), averaged over
the run's last 40 ns; the harmonic extractor finds no edges there and fails, as it must. The 20 uA into ibias is included. During a self-test with a dead
input the output prescaler can toggle on the squared leak, and its current is not in this table.

## Self-test procedure

The self-test counts output cycles against input cycles over a fixed window. In 4 cycles of the input
prescaler (32 LO periods) a doubler gives 8 cycles of the output prescaler, and the logic passes a count of 7
to 9. The margin of one each way covers the phase of the two prescaled clocks at the logic's crossings.

1. Power the macro, give ibias its 20 uA and drive the LO at rf_in, with test_en low. Wait at least 1 us, so
   that every self-biased stage has settled (the slowest took 256 ns at ss_cold: row startup, schematic, CI
   of 3c98b2a).
2. Run tck at 20 MHz. test_en may rise at any phase against tck.
3. Raise test_en and keep it high.
4. Read done, fail and count[3:0] on the 9th tck rising edge after test_en rose, or later (450 ns at 20
   MHz). done is high by then in every case, and all three pins hold until test_en falls.
5. Lower test_en. It clears the logic at once and stops both prescalers, and the doubler runs on.

| part | done | fail | count | done rises on |
|---|---|---|---|---|
| working macro | 1 | 0 | 7 to 9 (8 nominal) | the 3rd or 4th tck edge after test_en |
| dead input (no LO) | 1 | 1 | 0 | the 8th tck edge (the timeout) |
| output stuck low or high | 1 | 1 | 0 | the 3rd or 4th tck edge |
| output at the input frequency | 1 | 1 | 4 | the 3rd or 4th tck edge |
| output at 1.5 or 2.5 times the input frequency | 1 | 1 | 6 or 10 | the 3rd or 4th tck edge |

The counts and tck edges in this table come from the logic bench around the model (logic, CI of 3c98b2a).

The timeout latches done with fail on the 8th tck rising edge after test_en, unless the window's done came
first. If test_en rises within the first synchroniser flop's recovery and removal window around a tck edge,
the timeout's done comes on the 8th or 9th edge, which is why step 4 reads on the 9th. With a dead input the
output may still toggle (the core squares the LO pin's leak and noise), but the input prescaler stays still,
so the window never opens and the verdict stays a fail with count 0.

In the whole macro with the logic in ngspice's d_cosim (the selftest bench, extracted, CI of 3c98b2a), done
rose on the 4th tck edge after test_en for a working macro and for an output stuck low or high, and on the
8th with a dead input, with every verdict right at every corner. The logic's own bench around the model
adds the counts 4, 6, 7, 9 and 10, test_en dropped and raised again, and 48 phases of test_en against the
three clocks (doc/selftest.md).
