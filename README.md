# insdbl — 0.6 to 1.2 GHz LO frequency doubler, SKY130, 1.8 V

insdbl is an analog hard macro for the synthesizer of a sub-GHz/L-band transceiver: it doubles a
0.54 to 0.66 GHz LO sine (0.3 to 1.2 Vpp from 50 ohm) into a 1.08 to 1.32 GHz rail-to-rail square for
the mixer's LO buffer (50 fF), on SKY130 at 1.62 to 1.98 V and -40 to 85 C. It uses the time-delay
technique: the squared input drives a passive RC integrator, a comparator fires where the triangle
crosses its own mean (a quarter period later), and a transmission-gate XOR of the comparator with a
matched-delay direct path gives two pulses per input period. The direct path is built from the comparator's
own kind of stage, lvt-mix cells slewing into capacitors, so that the two paths' delays follow process,
supply, temperature and the passives together; a splitter in front feeds one such chain with sq_dir and one
with its complement, so that both of the XOR's rising edges come through the same transitions. Its key figure is the output duty
cycle, which sets the fourth-harmonic spur. A self-test for a production tester (slow pins, 20 MHz tester
clock) checks that the macro doubles.

```
          Cc                            insdbl_core (drawn)
 rf_in --||--> inbuf --> squarer --+-- sq_int --R1--+-- tri --Cx--> g2 --+--------------------> lvt pair --> d2 --Cac--> decision --> i2 -- cmp --> splitter --+
 (50 ohm)      (self-    |         |               C1     (onto 0.65 VDD)  +-- R2 C2 --> ref --> (pfet mirror, RL, tail from ibias)     stage (self-biased)            |
               biased)   |         +-- sq_dir --> splitter ==> two chains of two lvt-mix stages into MIM ==> dt, db ---------------------------------------> TG XOR --> lo_out
                         +-- Schmitt --> sq_tap                                                                                                                  (50 fF)
 ibias (20 uA) --> comparator tail
 test_en --+--> div8 (en) <-- sq_tap --> clk_in8 --+
           +--> div8 (en) <-- lo_out --> clk_out8 -+--> selftest (rtl/selftest.sv) --> done, fail, count[3:0]
 tck (20 MHz) -------------------------------------+
```

## Results

Figures from `signoff run` (`make test`) on the whole macro with the drawn core extracted (wiring
capacitance, each transistor's parallel fingers as one device with m copies; the input stage and the
prescalers schematic), from `signoff run` on commit b8d046e, 2026-12-25 (the clean-clone CI of the head runs
the same simulations). Each row holds over 0.3 to
1.2 Vpp and 0.54 to 0.66 GHz; a range is over those four input extremes. The model's rows compare the
real-number model, with its parameters from block runs of the extracted core at the same corner, with the
transistors; the logic's rows are the self-test's RTL and its routed netlist. doc/datasheet.md gives the
same figures for the integrator, with the tester procedure.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| output rising edges per input period | 1.99 to 2.01 | 2 | 2 | 2 |
| output duty cycle | 44 to 56% | 49.1 to 51.8% | 47.2 to 48.5% | 48.9 to 52.2% |
| output duty cycle where supply and temperature part from the process: ff, low passives, 1.62 V, -40 C; ss, high passives, 1.98 V, 85 C (signoff/insdbl_duty_crossings.toml) | 44 to 56% | 45.1 to 47.8% (ff); 50.7 to 52.9% (ss) | | |
| input-frequency suppression where supply and temperature part from the process: tt, 1.62 V, 85 C; ss, high passives, 1.62 V, 85 C and 1.98 V, -40 C (signoff/insdbl_fin_crossings.toml) | >= 25 dB | 26.3 to 33.8 dB (tt); 27.8 to 41.5 dB (ss, 85 C); 25.4 to 29.0 dB (ss, -40 C) | | |
| input-frequency suppression | >= 25 dB | 35.0 to 42.1 dB | 26.0 to 32.8 dB | 35.9 to 40.9 dB |
| mismatch: mean - 3 sigma of 30 samples, 0.3 Vpp, 0.66 GHz | >= 20 dB | 20.9 dB (mean 36.9, least 29.1) | | |
| supply power, 0.6 GHz, test idle | <= 9 mW | 7.1 to 7.4 mW | | |
| self-test verdicts wrong (working, dead input, output stuck low or high) | 0 | 0 | 0 | 0 |
| self-test done, tester cycles | <= 8 | 4 (8 with a dead input) | 4 (8) | 4 (8) |
| dead input: input-prescaler edges (project row) | 0 | 0 | 0 | 0 |
| dead input: output-prescaler edges (project row) | 0 | 23 to 35 (misses) | 4 to 9 (misses) | 19 to 39 (misses) |
| settling: change of e_r, e_f between two windows (project rows) | <= 1 ps | 0.14, 0.37 ps | 0.84, 0.43 ps | 0.20, 0.14 ps |
| settling: change of duty between two windows (project row) | <= 0.2 pp | 0.002 pp | 0.007 pp | 0.002 pp |
| start-up, worst self-biased stage to 10 mV | <= 1000 ns | 141 to 211 ns | 167 to 256 ns | 116 to 167 ns |
| loop phase margin, worst stage | >= 60 deg | 83.2 deg | 71.9 deg | 89.4 deg |
| additive jitter (stretch, .noise estimate) | <= 1 ps | 1.15 ps (misses) | 1.24 ps (misses) | 1.03 ps (misses) |
| fourth harmonic below the doubled tone | (no row) | 26.4 to 37.1 dB | 20.5 to 24.1 dB | 24.3 to 35.8 dB |
| alternate-edge errors \|e_r\|, \|e_f\| | (no row) | 0.6 to 7.7, 3.4 to 5.0 ps | 11.4 to 21.6, 0.8 to 8.5 ps | 1.6 to 6.6, 3.7 to 6.5 ps |
| model duty against the whole doubler's (model) | <= 2 pp | 0.14 to 0.71 pp | 0.43 to 0.86 pp | 0.23 to 0.82 pp |
| model duty, block run at 0.3 Vpp, 0.54 GHz (project row, model) | 44 to 56% | 49.8% | 47.7% | 49.7% |
| fourth harmonic, worst of 200 model draws (stretch, model) | >= 20 dB | 19.9 dB (misses) | | |
| self-test logic: failed checks of its bench around the model | 0 | 0 | | |
| self-test logic: unknown outputs after the reset test (Icarus) | 0 | 0 | | |
| self-test logic: detailed-route violations (OpenROAD, sky130_fd_sc_hd) | 0 | 0 | | |
| self-test logic: worst slack at the slow / fast corner, 5% derate | >= 0 ns | 0.437 / 0.159 ns | | |

Each doubler run starts at the sine's phase where the operating point agrees with the running circuit, from
an .ic on the input stage's gate and the triangle, and runs 140 ns; the harmonic extractor reads two windows
back to back over its last 30 ns and prints, beside the figures of the later one, the alternate-edge errors
e_r (rising edges, the direct path) and e_f (falling edges, the comparator path) and their change between the
windows. Over the 30 mismatch draws the windows agree within 0.05 and 0.34 ps. An 800 ns cold start
(doc/coldstart.md, 0.3 Vpp, 0.66 GHz, extracted) reads the same duty within 0.03 pp and the same fin
suppression within 0.26 dB at every corner (design notes 33). The start-up row simulates the self-biased
stages as schematic blocks with their loads (benches/startup.sp).
The self-test's dead input leaves the input prescaler still, so its verdict is right, but the core turns the
10 mVpp leak into a square and the output prescaler toggles (signoff/pending). The mismatch row read 21.7 dB
(mean 32.5, least 26.4) on Magic's finger-by-finger netlist of that commit's layout (CI of 0793a13, 80 ns runs),
whose 30 draws fall on other devices; 30 samples of this skewed dB figure place it only to a few dB (design
notes 32).

What is not met or not built yet is listed, with its figure and reason, in signoff/pending, which the
test command prints. doc/design_review.rst holds the design-review table, doc/design-notes.md the design
failures met and their fixes, doc/crossings.md the corner crossings run outside CI, and
doc/comparator-path.md the plan of the comparator path and direct path with what was built.

## The drawn core

layout/insdbl_core.py draws the squarer, integrator, comparator and XOR with gdstk (its resistors and MIM
capacitors from Magic's kit procedures) into build/gds/insdbl_core.gds; `make layout` runs it. The input
stage and the two prescalers stay schematic. The core's area is 11510 um2, 0.0115 mm2 (sign-off
figure insdbl_core.area_um2); the core of the 0.18 um doubler in "An L-Band CMOS Frequency Doubler using a
Time-Delay Technique" (section II) took about 0.015 mm2.

Every diffusion and tap of the core lies 0.125 um inside its implant, butting edges apart (the kit's rules
nsd.5a and psd.5a). The kit's KLayout deck that `signoff run` uses has no such rule and Magic reads the
implants into its diffusion types, so scripts/implant_enclosure.py checks it on build/gds/insdbl_core.gds
(tests/test_implant_enclosure.py, in `make test`). The clean-clone CI of 30dc4d9 found no shortfall.

![The drawn core](doc/insdbl_core_layout.png)

The picture comes from `$PYTHON_EXE layout/plot.py build/gds/insdbl_core.gds doc/insdbl_core_layout.png`.

## Set up and run

On a fresh machine of this project's kind (ngspice, Icarus Verilog, Magic, netgen, KLayout, the SKY130 kit
under $PDK_ROOT and `signoff` installed), from a clone:

```
make doubler    # the main job: the whole doubler at the typical corner, its figures printed
make test       # the tests: harmonic-extractor tests, the drawn core, `signoff run` on signoff/*.toml, signoff/pending
```

Both set up what they need first (a Python venv under build/ with numpy, pytest and gdstk from PyPI, the
self-test logic compiled for Icarus, and the drawn core). `.ci/run` calls `make test`.

Other targets: `make logic` (the self-test logic's self-checking bench around the model and its reset test,
in Icarus), `make flow` (the self-test logic through the stock OpenROAD flow, timed at its slow and fast
corners), `make records` (the model over 0.54 to 0.66 GHz in 5 MHz steps at each corner, recorded in
doc/model-records.md with the datasheet's plots; outside CI, it installs matplotlib into the venv), `make
timeout` (the self-test's timeout edge at nine phases of test_en in Icarus), `make coldstart` (the 800 ns
cold start beside the doubler bench at each corner, recorded in doc/coldstart.md; minutes on two cores,
outside CI), `make blocks` (block benches at the three corners) and `make tables` (the sizing tables from
ngspice sweeps).

## Sign-off

The project needs `signoff`, the installed sign-off command. `make test` runs `signoff run` on
signoff/insdbl.toml (the whole macro, with the drawn core's extracted netlist in every deck that holds it:
Magic's extraction with parallel fingers merged by `make extracted`) and on signoff/insdbl_core.toml (the
drawn core: Magic and KLayout DRC, netgen LVS, the extracted core's duty row on the same merged netlist).
Each simulates its benches at tt, ss_cold and ff_hot (and 30 fixed-seed mismatch samples for the mismatch
row) and holds each figure to the locked rows in signoff/*.limits.toml. signoff/insdbl_duty_crossings.toml
holds the specification's duty row at two crossings where supply and temperature part from the process (fast
devices at 1.62 V and -40 C, slow ones at 1.98 V and 85 C), and signoff/insdbl_fin_crossings.toml the
input-frequency suppression and duty rows at three more (tt and ss devices at 1.62 V and 85 C, ss at 1.98 V
and -40 C, on 200 ns runs), on the same doubler bench. The model's, the logic's and the
flow's benches are command benches in signoff/insdbl.toml. Four planted faults, each a patch in
tests/faults/ applied to a copy, must each break a passing row: a decimal slip in the input stage's coupling
capacitor (the start-up row), the squarer's direct-path driver a decimal place too narrow (the model's own
duty, through the block runs of the copy's redrawn core), the pass window's lower bound off by one (the
logic bench) and the load mirror's gate strapped to the wrong drain in the layout (LVS). The second reads 40.4
and 42.4% at tt and ff_hot, but at ss_cold it stops the copy's doubling in the block run, which then gives no
value, so the fault check does not count it caught; it stands in signoff/pending. Only the last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

CI prints the simulation time by bench (scripts/ci_times.py; the flow's place and route on its own line,
outside the simulation total) and its wall time. Machines differ about four times per core, so CI's cost is
judged against commit 9967f5c's on the same machine. On one machine (8 cores), with one clean-clone CI
right after the other, f0ac5e2 took 495 s and 45.8 core-minutes of simulation and 9967f5c 507 s and 57.3
(0.80, over the project's 0.75 ceiling): the self-test 17.4 over 33 runs against 34.5 over 39, the doubler
11.5 over 44 runs of 140 ns against 9.8 over 44 of 80 ns, the core's bench 1.8 against 5.8, the model's
benches 3.7, the duty at two crossings 1.1 over 8 runs of 60 ns, the input-frequency suppression at three
crossings 4.5 over 12 runs of 200 ns, and the flow 54 s of place and route outside that total. The start-up
bench and its fault, which the two commits share, took the same time in both. A second such pair, 9967f5c
then da6cb65 (whose simulated circuits are those of f0ac5e2), read 66.9 against 55.7 core-minutes (0.83).
The three crossings' runs are what takes the ratio over the ceiling; signoff/pending (ci_time) and design
notes 42 give the attempts to offset them.

## Known issues

Breaks of the kit's rules or of the project's own limits that `signoff run` does not show are listed here,
each by the name it has in the issue that reported it, with its figure. None is open. The implant enclosure
rules insdbl_core:drc:insdbl_core/nsd.5a and insdbl_core:drc:insdbl_core/psd.5a are met, and the project's
own check holds them (The drawn core, above).

## Files

- cells/ — one block a file, hand-written SPICE subcircuits with the reason for each size beside it:
  insdbl_inbuf, insdbl_squarer, insdbl_integrator, insdbl_comparator, insdbl_xor, insdbl_div8; the levels
  insdbl_core and insdbl_top that the decks include.
- layout/ — insdbl_core.py (the drawn core) and plot.py (its picture).
- benches/ — plain ngspice decks: doubler, core, selftest, loop, startup, jitter, coldstart; block benches
  comparator, squarer, paths (run with `--schematic`: it probes the core's inner nodes), div8; crossings.toml
  (the corner crossings, outside CI); gated_prescaler.spice (a prescaler gated off as its clock pin sees it,
  the load of sq_tap and lo_out in the core bench and the model's block runs).
- rtl/ — selftest.sv (the self-test logic), selftest_tb.sv (its self-checking bench around the model),
  selftest_reset_tb.sv (the reset test) and logic_bench.sh, which runs both.
- model/ — insdbl_model.sv (the real-number SystemVerilog model of the doubler and its prescalers),
  model_tb.sv (the model alone at one frequency), blocks.sp and blocks.py (the block run of the extracted
  core and the measurement of the model's parameters from it), model_bench.py (the model's command benches:
  its agreement with the whole doubler, the block run with the model alone, the 200-draw mismatch sweep and
  the records' sweep) and records.py (doc/model-records.md and the datasheet's plots).
- flow/ — config.mk, selftest.sdc, two small hooks and run.sh: the stock OpenROAD flow on sky130hd.
- scripts/ — harmonics.py (the harmonic extractor: ratio, duty, spurs, each path's alternate-edge error, and
  the two-window settling check), settle.py (the start-up measure), coldstart_compare.py,
  merge_fingers.py (the extracted core's parallel fingers as m copies), implant_enclosure.py (the drawn
  core's implant enclosure of diffusion and tap), the sizing-table builders
  (gmid_table.py, inv_table.py, centred_table.py, sym_table.py, on kit.py) and their tables in
  scripts/tables/ (generated, each saying by which script).
- tests/ — pytest known-answer tests (the harmonic extractor, the model and its block measurement, and the
  other scripts), tests/cases/ (the project's own test inputs), tests/faults/ (planted faults as patches),
  selftest_timeout_tb.sv.
- signoff/ — insdbl.toml and insdbl_core.toml, the locked limits files, and pending.
- doc/ — datasheet.md (with the tester procedure), design_review.rst, design-notes.md, comparator-path.md,
  crossings.md, coldstart.md (made by `make coldstart`), model-records.md and the model's plots (made by
  `make records`), selftest.md (the self-test logic and its bench), flow.md (the OpenROAD flow), prescaler.md,
  the layout picture.
