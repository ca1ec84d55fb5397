# insdbl review table

The project's review table: each finding of the plan's design review (DR-1 to DR-7) and of the second
review of the plan, with the test or run that covers it, its status, and that run's figure. All figures are
schematic (transistor-level, estimated wire loads), from runs of `signoff sim signoff/insdbl.toml BENCH
--corner CORNER` on the commit that carries this table (comparator and squarer benches at 0.6 GHz unless
stated; `make blocks` repeats them), and from `signoff run signoff/insdbl.toml` where a row says so.

| finding | covered by | status | figure (run) |
|---|---|---|---|
| DR-1 comparator too slow; own delay <= 60 ps at every corner, spread <= +-15 ps | benches/comparator.sp (`delay_ps`); rows duty and doubles | open | delay 188 ps (tt), 402 ps (ss_cold), 130 ps (ff_hot): the pair stays linear (no clipping), but the output inverter's lag on a slow ramp and the drain pole keep the delay above 60 ps; a direct-path delay line centres duty at tt only (design notes 3). Duty 49.1 to 51.9% at tt, 44.9 to 47.5% at ff_hot, 66.0 to 85.1% at ss_cold (signoff run) |
| DR-2 threshold drift and unequal edges; AC-coupled self-biased decision | benches/comparator.sp (`rf_ps`, `dw_ps`); row fin_suppression | partly closed | rise - fall 0.8 ps (tt), -21.7 ps (ss_cold), 20.4 ps (ff_hot); fin suppression 30.9 to 42.6 dB at tt, 26.5 to 30.6 dB at ff_hot, -0.6 to 30.8 dB at ss_cold (signoff run) |
| DR-3 mismatch statistic; sigma(dw) <= 2 ps, no built-in systematic error | tests/test_harmonics.py (equal pulses give the stated 100 dB floor; 1 ps of dw reads 53.7 dB, below it); row fin_suppression_mismatch | met on the schematic; sigma(dw) budget not yet shown | 22.6 dB mean - 3 sigma over 30 samples at tt, 0.3 Vpp, 0.66 GHz (limit 20; signoff run of this commit) |
| DR-4 pair's kick on ref; <= 5 ps equivalent | benches/comparator.sp (`ref_step_mv`: ref's ripple over a period, kick included) | closed at tt and ss_cold, open at ff_hot | 8.4 mV (tt), 4.3 mV (ss_cold), 14.1 mV (ff_hot) peak to peak; both crossings move together, so it enters duty, not dw; with the triangle's slope of 0.31 / 0.22 / 0.42 mV/ps a half-ripple is 14 / 10 / 17 ps, most of it R2 C2's own ripple (the T/16R2C2 term) |
| DR-5 self-biased stages' VM within 10 mV of VDD/2 at tt, ss_cold, ff_hot | scripts/centred_table.py (scripts/tables/inv_centred.csv, entry C-1.5-0.5 in fingers); benches/squarer.sp | VM closed; squared duty open | VM - VDD/2 = -6.9 / +1.5 / +5.1 mV (4 fingers, C-1.5-0.5-k4f); squarer duty error at 1.2 Vpp: -9.9 ps (tt), +8.5 ps (ss_cold), -12.6 ps (ff_hot); at 0.3 Vpp -22.6 / -24.4 / -23.2 ps (squarer bench, 0.66 GHz) |
| DR-6 short squarer devices miss the mismatch share | row fin_suppression_mismatch; row power | met on the schematic | input stage 8 units, squarer's first stages 4 and 8 units, all in unit fingers; power 3.0 to 3.2 mW at tt; the mismatch row is 22.6 dB (signoff run) |
| DR-7 CI time and cold starts | .ci/run prints its wall time; benches/coldstart.sp (`make coldstart`) against the doubler bench | closed at tt and ff_hot; ss_cold open (no doubling in either run) | tt, 0.3 Vpp, 0.66 GHz: coldstart (400 ns, no .ic) against the doubler bench (80 ns from .ic on Cc, Cac, tri and ref): duty 51.75 against 51.86%, fin suppression 30.6 against 30.9 dB, h4 26.4 against 25.9 dB, supply 3.31 against 3.33 mW; ff_hot: -0.03 pp, -0.33 dB; the doubler deck run for 400 ns from its .ic matches coldstart to four digits, so the residue is the 80 ns run's start, not the .ic values. Self-test stops at 7 tck (8.5 with a dead input) |
| Second review, case 1: a dead input could pass the self-test | benches/selftest.sp scenario 1 (10 mVpp leak at fin and 1 mV rms seeded noise at rf_in); the Schmitt-trigger tap in insdbl_squarer; the project's rows dead_input_still (selftest.in8_edges) and div8_still (div8.stuck_moves) | fixed | scenario 1, all four input conditions: fail latched by the timeout at 7 tck, verdict right at every corner (first signoff run); input-prescaler edges after test_en 0 at tt and ff_hot once the prescaler got keepers and a clock-gating latch (design notes 14; the first run had 1 edge at tt and a self-toggling prescaler at ff_hot) |

Case 1 of the second review held for the plan: with no LO, every self-biased stage rests at its highest
gain, and a prescaler clocked from the squarer would count amplified noise or a small leak; a transient
has no device noise, so the plan's dead-input scenario could not show it. The input prescaler is now
clocked through a Schmitt trigger on the input stage's output (thresholds VDD/2 +0.20/-0.24 V at tt, set between a
dead input's amplified leak and noise and the smallest signal there), and scenario 1 injects a leak and
seeded noise.
