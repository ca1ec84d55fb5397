# insdbl — 0.6 to 1.2 GHz LO frequency doubler, SKY130, 1.8 V

insdbl is an analog hard macro for the synthesizer of a sub-GHz/L-band transceiver: it doubles a
0.54 to 0.66 GHz LO sine (0.3 to 1.2 Vpp from 50 ohm) into a 1.08 to 1.32 GHz rail-to-rail square for
the mixer's LO buffer (50 fF), on SKY130 at 1.62 to 1.98 V and -40 to 85 C. It uses the time-delay
technique: the squared input drives a passive RC integrator, a comparator fires where the triangle
crosses its own mean (a quarter period later), and a transmission-gate XOR of the comparator with a
matched direct path gives two pulses per input period. Its key figure is the output duty cycle, which
sets the fourth-harmonic spur. A self-test for a production tester (slow pins, 20 MHz tester clock)
checks that the macro doubles.

```
          Cc                            insdbl_core
 rf_in --||--> inbuf --> squarer --+-- sq_int --R1--+-- tri --> comparator (ref = tri through R2 C2) -- cmp --+
 (50 ohm)      (self-    |         |               C1            (lvt pair, mirror || RL, Cac,              XOR --> lo_out
               biased)   |         +-- sq_dir --> delay line + copies of the comparator's inverters -- dir --+     (50 fF)
                         +-- Schmitt --> sq_tap
 ibias (20 uA) --> comparator tail
 test_en --+--> div8 (en) <-- sq_tap --> clk_in8 --+
           +--> div8 (en) <-- lo_out --> clk_out8 -+--> selftest (rtl/selftest.sv) --> done, fail, count[3:0]
 tck (20 MHz) -------------------------------------+
```

## Results

Schematic figures (transistor level with estimated wire loads), from `signoff run signoff/insdbl.toml`
(`make test`) on this commit, 2026-12-23; the core is not drawn yet, so no figure is extracted. Each row
holds over 0.3 to 1.2 Vpp and 0.54 to 0.66 GHz; the range is over those four input extremes.

| row | limit | tt | ss_cold | ff_hot | tag, run |
|---|---|---|---|---|---|
| output rising edges per input period | 1.99 to 2.01 | 2 | 2 at 0.54 GHz; 1.03 to 1.10 at 0.66 GHz (misses) | 2 | schematic, doubler |
| output duty cycle | 44 to 56% | 49.1 to 51.9% | 66.0 to 85.1% (misses) | 44.9 to 47.5% | schematic, doubler |
| input-frequency suppression | >= 25 dB | 30.9 to 42.6 dB | -0.6 to 30.8 dB (misses) | 26.5 to 30.6 dB | schematic, doubler |
| mismatch, mean - 3 sigma, 30 samples, 0.3 Vpp, 0.66 GHz | >= 20 dB | 22.6 dB | | | schematic, doubler |
| supply power, 0.6 GHz, test idle | <= 9 mW | 3.0 to 3.2 mW | | | schematic, doubler |
| self-test verdicts wrong (pass, dead input, stuck output) | 0 | 0 | 1 at 0.66 GHz, working macro (misses) | 0 | schematic with logic, selftest |
| self-test done, tester cycles | <= 8 | 4 to 7 | 4 to 7 | 4 to 7 | schematic with logic, selftest |
| dead input: input-prescaler edges (project row) | 0 | 0 | 0 | 0 | schematic with logic, selftest |
| stopped clock: prescaler output moves (project row) | 0 | 0 | 0 | 0 | schematic, div8 |
| loop phase margin, worst stage | >= 60 deg | 95.4 deg | 91.7 deg | 97.0 deg | schematic, loop |
| start-up, worst stage to 10 mV | <= 1000 ns | 220.5 ns | 266.8 ns | 172.4 ns | schematic, startup |
| additive jitter (stretch) | <= 1 ps | 1.33 ps (misses) | 1.43 ps | 1.30 ps | schematic .noise estimate, jitter |
| fourth harmonic below doubled tone | (no row) | 25.8 to 37.0 dB | | | schematic, doubler |

What is not met or not built yet is listed, with its figure and reason, in signoff/pending, which the
test command prints. doc/review.md holds the design-review table, doc/design-notes.md the design
failures met and their fixes.

## Set up and run

On a fresh machine of this project's kind (ngspice, Icarus Verilog, the SKY130 kit under $PDK_ROOT and
`signoff` installed), from a clone:

```
make doubler    # the main job: the whole doubler at the typical corner, its figures printed
make test       # the tests: harmonic-extractor tests, then `signoff run` on signoff/*.toml, then signoff/pending
```

Both set up what they need first (a Python venv under build/ with numpy and pytest from PyPI, and the
self-test logic compiled for Icarus). `.ci/run` calls `make test`.

## Sign-off

The project needs `signoff`, the installed sign-off command: `make test` runs `signoff run
signoff/insdbl.toml`, which simulates every bench at tt, ss_cold and ff_hot (and 30 fixed-seed mismatch
samples) and holds each figure to the locked rows in signoff/insdbl.limits.toml. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

## Files

- cells/ — one block a file, hand-written SPICE subcircuits with the reason for each size beside it:
  insdbl_inbuf, insdbl_squarer, insdbl_integrator, insdbl_comparator, insdbl_xor, insdbl_div8; the levels
  insdbl_core and insdbl_top that the decks include.
- benches/ — plain ngspice decks: doubler, selftest, loop, startup, jitter, coldstart; block benches
  comparator, squarer, div8.
- rtl/selftest.sv — the self-test logic (first cut).
- scripts/ — harmonics.py (the harmonic extractor the doubler bench runs), the sizing-table builders
  (gmid_table.py, inv_table.py, centred_table.py, on kit.py) and their tables in scripts/tables/ (generated,
  each saying by which script).
- tests/ — pytest known-answer tests; tests/cases/ holds the project's own test inputs.
- signoff/ — insdbl.toml, the locked insdbl.limits.toml, and pending.
- doc/ — review.md, design-notes.md.
