# insdbl at the corner crossings

The three locked corners move the transistors, the supply, the temperature and the passives together, so a
block whose parts track each other can pass all three and still fail where they part. The crossings are the
other combinations that the specification's ranges allow. With slow devices at low supply and 85 C, a stage
biased near threshold speeds up while the rail-driven copies that are meant to track it slow down. Fast devices
at low supply and 85 C, and fast devices at high supply and -40 C, set the supply against the process. At 1.8 V
and 27 C, slow devices with low resistors and capacitors and fast devices with high ones set the passives against
the transistors.

Two sets of crossings are run, both defined in benches/crossings.toml, which copies the benches and cells of
signoff/insdbl.toml and some of the specification's rows for reading. It does not include the locked limits
file, whose corners would add to these, and CI does not run it (signoff/insdbl_duty_crossings.toml, which CI
does run, holds the duty row at two of the twelve crossings below).

- The twelve crossings of 1.62 and 1.98 V with -40 and 85 C, for tt devices with typical passives, ss with high
  and ff with low ones, as the locked corners pair them. ss_low_cold is the locked ss_cold and ff_high_hot the
  locked ff_hot. The whole doubler runs there on the extracted core (first section).
- Five crossings that part the supply from the process with typical passives, or the passives from the process
  at 1.8 V and 27 C. Each block's shortest bench ran there on the schematic; the whole doubler runs there on
  the extracted core.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| tt_low_cold, tt_low_hot, tt_high_cold, tt_high_hot | tt | 1.62, 1.98 | -40, 85 | typical |
| ss_low_cold, ss_low_hot, ss_high_cold, ss_high_hot | ss | 1.62, 1.98 | -40, 85 | high |
| ff_low_cold, ff_low_hot, ff_high_cold, ff_high_hot | ff | 1.62, 1.98 | -40, 85 | low |
| ss_hot_low | ss | 1.62 | 85 | typical |
| ff_hot_low | ff | 1.62 | 85 | typical |
| ff_cold_high | ff | 1.98 | -40 | typical |
| ss_rc_low | ss | 1.8 | 27 | low |
| ff_rc_high | ff | 1.8 | 27 | high |

Figures in bold with "(miss)" miss a row of the specification or a block's budget.

## Doubler on the extracted core

`signoff sim benches/crossings.toml doubler -j 8 --corner CROSSINGS --at vin_pp=0.3,1.2 --at fin=5.4e8,6.6e8`,
the doubler bench of signoff/insdbl.toml (140 ns from its .ic, the harmonic extractor over two windows at the
end) on the drawn core's extracted netlist. "Before" is the circuit of commit 61aec8c, whose direct path was
six standard-Vt inverters; "after" is the direct path of two capacitively loaded lvt-mix stages
(doc/comparator-path.md, design notes 41). Both were run once, outside CI, on 2026-12-25, before with the
same corners under shorter names in a scratch copy of the configuration. The rows are 44 to 56% duty and at
least 25 dB of input-frequency suppression.

| crossing | duty (%), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 44.0 / 48.8 | 44.1 / 48.9 | 45.3 / 51.3 | 45.5 / 51.5 |
| tt_low_hot | 50.0 / 49.0 | 50.1 / 49.2 | 52.2 / 51.0 | 52.4 / 51.2 |
| tt_high_cold | 47.9 / 48.5 | 47.9 / 48.5 | 50.2 / 51.0 | 50.3 / 51.1 |
| tt_high_hot | 52.5 / 50.4 | 52.5 / 50.5 | 55.6 / 53.2 | 55.7 / 53.3 |
| ss_low_cold | 47.5 / 48.2 | 47.7 / 48.4 | 48.8 / 50.0 | 49.1 / 50.3 |
| ss_low_hot | 53.2 / 46.8 | 53.3 / 46.9 | 55.2 / 47.7 | 55.3 / 47.8 |
| ss_high_cold | 51.3 / 47.5 | 51.4 / 47.6 | 53.9 / 49.3 | 54.0 / 49.4 |
| ss_high_hot | **56.2 (miss)** / 49.3 | **56.2 (miss)** / 49.4 | **59.4 (miss)** / 51.1 | **59.6 (miss)** / 51.2 |
| ff_low_cold | **40.6 (miss)** / 47.8 | **40.8 (miss)** / 47.9 | **42.1 (miss)** / 50.8 | **42.2 (miss)** / 51.0 |
| ff_low_hot | 46.3 / 49.0 | 46.4 / 49.2 | 48.7 / 52.0 | 48.8 / 52.2 |
| ff_high_cold | 44.0 / 47.5 | 44.0 / 47.6 | 46.2 / 50.6 | 46.2 / 50.7 |
| ff_high_hot | 48.2 / 49.7 | 48.3 / 49.8 | 51.2 / 53.0 | 51.3 / 53.1 |

| crossing | input-frequency suppression (dB), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 26.8 / 27.6 | 28.5 / 28.4 | **23.1 (miss)** / **24.1 (miss)** | 26.8 / 26.4 |
| tt_low_hot | 25.9 / **24.2 (miss)** | 26.0 / 26.0 | 26.2 / **23.3 (miss)** | 26.7 / 27.7 |
| tt_high_cold | 37.0 / 34.3 | 32.3 / 30.5 | 40.8 / 35.7 | 33.0 / 30.3 |
| tt_high_hot | 40.3 / 36.7 | 36.1 / 42.2 | 42.7 / 33.1 | 34.7 / 42.9 |
| ss_low_cold | 27.4 / 27.9 | 29.2 / 27.9 | **23.1 (miss)** / **24.2 (miss)** | 28.3 / 27.2 |
| ss_low_hot | 27.7 / 25.5 | **24.8 (miss)** / 27.4 | 31.5 / **24.9 (miss)** | **24.8 (miss)** / 34.5 |
| ss_high_cold | 29.9 / 26.6 | 27.4 / **24.7 (miss)** | 32.2 / 27.7 | 26.4 / **23.7 (miss)** |
| ss_high_hot | 31.2 / 41.6 | 29.3 / 37.7 | 34.8 / 40.6 | 28.1 / 38.5 |
| ff_low_cold | **24.9 (miss)** / 26.6 | 27.7 / 29.0 | **22.6 (miss)** / **24.5 (miss)** | 26.0 / 27.1 |
| ff_low_hot | **24.5 (miss)** / **23.7 (miss)** | 26.7 / 26.1 | **23.7 (miss)** / **22.8 (miss)** | 27.2 / 26.6 |
| ff_high_cold | 33.5 / 34.0 | 33.8 / 33.4 | 35.2 / 36.8 | 38.8 / 37.7 |
| ff_high_hot | 34.5 / 30.1 | 48.9 / 36.5 | 33.5 / 28.8 | 46.7 / 34.6 |

| crossing | \|e_r\| (ps), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 8.5 / 7.2 | 3.6 / 5.1 | 17.3 / 15.6 | 2.8 / 4.9 |
| tt_low_hot | 4.8 / 19.4 | 7.5 / 6.9 | 8.4 / 23.3 | 10.2 / 4.2 |
| tt_high_cold | 6.2 / 9.9 | 12.6 / 16.3 | 4.3 / 7.9 | 10.7 / 14.6 |
| tt_high_hot | 3.8 / 7.6 | 8.3 / 2.7 | 0.8 / 10.1 | 8.0 / 2.7 |
| ss_low_cold | 12.2 / 8.5 | 12.6 / 16.7 | 22.7 / 19.6 | 10.4 / 14.9 |
| ss_low_hot | 4.0 / 16.9 | 20.8 / 0.3 | 0.3 / 23.4 | 23.1 / 0.1 |
| ss_high_cold | 18.6 / 27.2 | 24.8 / 33.6 | 11.0 / 19.6 | 22.4 / 31.0 |
| ss_high_hot | 14.3 / 1.9 | 18.2 / 6.0 | 8.2 / 4.2 | 17.9 / 5.6 |
| ff_low_cold | 18.1 / 15.5 | 6.6 / 3.9 | 19.9 / 17.3 | 5.6 / 2.9 |
| ff_low_hot | 18.4 / 25.9 | 6.3 / 13.4 | 19.2 / 26.6 | 2.8 / 9.9 |
| ff_high_cold | 8.0 / 5.6 | 2.7 / 5.0 | 7.2 / 4.6 | 0.9 / 3.3 |
| ff_high_hot | 10.8 / 18.1 | 1.8 / 8.5 | 9.9 / 17.2 | 2.0 / 8.7 |

| crossing | \|e_f\| (ps), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 23.0 / 22.9 | 21.7 / 21.6 | 25.0 / 25.3 | 21.5 / 21.9 |
| tt_low_hot | 29.0 / 29.1 | 28.0 / 28.1 | 22.0 / 22.5 | 18.5 / 18.9 |
| tt_high_cold | 5.0 / 5.1 | 5.5 / 5.5 | 0.9 / 0.9 | 0.9 / 1.1 |
| tt_high_hot | 4.1 / 4.1 | 3.6 / 3.5 | 3.3 / 3.2 | 2.2 / 2.3 |
| ss_low_cold | 20.4 / 21.0 | 16.7 / 17.3 | 22.5 / 20.9 | 15.2 / 14.4 |
| ss_low_hot | 23.0 / 23.7 | 23.9 / 24.5 | 12.2 / 10.6 | 10.3 / 8.8 |
| ss_high_cold | 0.8 / 0.8 | 1.5 / 1.6 | 2.8 / 2.9 | 2.5 / 2.5 |
| ss_high_hot | 4.6 / 4.6 | 4.9 / 4.9 | 0.5 / 0.7 | 0.6 / 0.3 |
| ff_low_cold | 21.2 / 21.1 | 20.1 / 20.0 | 22.8 / 22.6 | 20.9 / 20.8 |
| ff_low_hot | 26.5 / 26.4 | 25.1 / 25.0 | 22.9 / 23.0 | 20.2 / 20.3 |
| ff_high_cold | 10.5 / 10.6 | 11.0 / 11.0 | 4.9 / 5.0 | 5.3 / 5.3 |
| ff_high_hot | 0.3 / 0.3 | 1.1 / 1.1 | 1.7 / 1.7 | 0.8 / 0.9 |

Over the twelve crossings and four input extremes the duty ran 40.6 to 59.6% before, with eight cases outside
the row (ff_low_cold at every input, ss_high_hot at every input), and runs 46.8 to 53.3% after. The direct path
now follows the comparator's process and temperature terms as well as its supply term; the spread that is
left is mostly the input frequency's own (about 2.5 points from 0.54 to 0.66 GHz at each crossing).

The input-frequency suppression misses at ten cases after, against eight before. Its misses come from the
spacing of alternate edges: e_f (the comparator path) is the same before and after within 1.6 ps, and e_r (the
direct path, with the squared input's own duty error) moved by up to 23 ps either way. It got better at
ss_low_cold (the locked ss_cold: 23.1 to 24.2 dB at 0.3 Vpp, 0.66 GHz), ff_low_cold and ss_high_hot, and worse
at tt_low_hot (26.2 to 23.3 dB), ss_high_cold at 1.2 Vpp (26.4 to 23.7 dB) and ss_low_hot at 0.3 Vpp, 0.66 GHz
(31.5 to 24.9 dB), where the direct path's two edges now part by more than the squared input's error did with
six inverters. The alternate-edge work (signoff/pending, fin_suppression) is the next step for both paths.

The five other crossings, after only:

| crossing | duty (%), 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz | input-frequency suppression (dB), same order | \|e_r\|, \|e_f\| worst (ps) |
|---|---|---|---|---|---|---|
| ss_hot_low | 47.0 | 47.2 | 48.4 | 48.6 | **23.9 (miss)**, 26.5, **23.5 (miss)**, 29.8 | 22.8, 30.4 |
| ff_hot_low | 50.5 | 50.6 | 53.0 | 53.2 | **24.4 (miss)**, 26.3, **23.5 (miss)**, 27.6 | 26.2, 24.6 |
| ff_cold_high | 49.6 | 49.7 | 52.3 | 52.4 | 35.6, 34.0, 38.8, 37.8 | 6.5, 9.6 |
| ss_rc_low | 46.8 | 46.9 | 49.5 | 49.7 | 32.7, 31.2, 29.2, 29.4 | 11.4, 15.2 |
| ff_rc_high | 51.7 | 51.8 | 54.2 | 54.4 | 32.0, 36.5, 30.6, 35.7 | 13.1, 7.9 |

The duty miss that the schematic showed at ss_rc_low before (43.85% at 0.54 GHz, section Doubler, schematic,
below) is gone: with low passives the direct path's capacitors are small too, and the path is faster where the
integrator's T/16RC term is largest.

## Blocks at the five crossings, schematic

The sections below are schematic, from runs of 2026-12-24 on the cells of commit 59ae353 that read an equal
copy of benches/crossings.toml's five corners then, of the form

    signoff sim benches/crossings.toml BENCH --schematic -j 3 \
        --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high [--at ...]

with the --at given under each table. The comparator, squarer, prescaler and bias loops are the same cells
today. The paths and doubler sections had the six-inverter direct path; the section above gives the doubler
with today's direct path on the extracted core.

## Comparator

`signoff sim benches/crossings.toml comparator`, at the deck's 0.6 GHz and again with `--at fin=5.4e8`. The
budget for dw is 13 ps at every corner.

| crossing | delay (ps) | rise - fall (ps) | dw, 0.6 GHz (ps) | dw, 0.54 GHz (ps) | ref ripple (mV) | triangle (mV) |
|---|---|---|---|---|---|---|
| ss_hot_low | 374.8 | -1.5 | 1.5 | 4.0 | 6.4 | 215 |
| ff_hot_low | 294.8 | -8.8 | 8.8 | 11.6 | 7.2 | 218 |
| ff_cold_high | 208.7 | 13.2 | **13.2 (miss)** | **15.5 (miss)** | 10.4 | 289 |
| ss_rc_low | 297.8 | 8.0 | 8.0 | 8.5 | 12.9 | 325 |
| ff_rc_high | 266.6 | -5.4 | 5.4 | 6.6 | 6.3 | 200 |

At ff_cold_high the comparator's output takes 13 to 15 ps longer on one edge than on the other, which takes
dw past its budget at both frequencies. The imbalance changes sign between crossings (positive at ff_cold_high
and ss_rc_low, negative at the other three), and a quick look found no single cause for it.

## Squarer

`signoff sim benches/crossings.toml squarer`, at the deck's 1.2 Vpp and 0.66 GHz, and again with
`--at vin_pp=0.3,1.2 --at fin=5.4e8`. The squared input's budget is 4 ps of duty error on either output.

| crossing | sq_int error, 1.2 Vpp, 0.66 GHz (ps) | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.54 GHz | sq_dir error, 1.2 Vpp, 0.66 GHz (ps) | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.54 GHz | input stage swing, 0.3 Vpp (V) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | **5.4 (miss)** | 2.7 | **-4.9 (miss)** | **8.6 (miss)** | **6.0 (miss)** | -1.5 | 1.09 |
| ff_hot_low | -3.1 | **-7.1 (miss)** | **-16.7 (miss)** | -1.1 | **-5.0 (miss)** | **-14.7 (miss)** | 1.20 |
| ff_cold_high | **6.3 (miss)** | **8.3 (miss)** | -2.5 | **7.1 (miss)** | **9.1 (miss)** | -1.7 | 1.65 |
| ss_rc_low | **11.1 (miss)** | **10.8 (miss)** | **5.6 (miss)** | **13.7 (miss)** | **13.4 (miss)** | **8.3 (miss)** | 1.37 |
| ff_rc_high | 0.8 | -0.1 | **-10.2 (miss)** | 1.9 | 1.0 | **-9.0 (miss)** | 1.43 |

Every crossing misses the 4 ps budget somewhere. The error falls by 5 to 11 ps from 1.2 Vpp to 0.3 Vpp at
every crossing at 0.54 GHz, and sq_dir carries the same error as sq_int within 3.5 ps, so it comes from the
squared input itself and not from either output's load. The budget is already open at the locked corners
(insdbl design notes, section 8), and the crossings add no new kind of failure to it. The skew between the two outputs stays
between 3.6 and 10.5 ps.

## Prescaler

`signoff sim benches/crossings.toml div8`, at the deck's clock of 1.72 GHz (1.32 GHz with 30% margin).

| crossing | fclk / fq | divides (fmax_ok) | start (clock periods) | idle current (uA) | moves with the clock stopped |
|---|---|---|---|---|---|
| ss_hot_low | 8.00 | 1 | 2.86 | 0.0051 | 0 |
| ff_hot_low | 8.00 | 1 | 2.39 | 0.284 | 0 |
| ff_cold_high | 8.00 | 1 | 2.03 | 0.00077 | 0 |
| ss_rc_low | 8.00 | 1 | 2.54 | 0.00022 | 0 |
| ff_rc_high | 8.00 | 1 | 2.18 | 0.032 | 0 |

The prescaler divides by 8 at 1.72 GHz and stays still with its clock held at every crossing.

## Self-biased loops

`signoff sim benches/crossings.toml loop`. The budget is 60 deg on each loop.

| crossing | input stage margin (deg) | comparator inverter margin (deg) | input stage fu (MHz) | comparator inverter fu (MHz) | input stage loop gain at 1 kHz |
|---|---|---|---|---|---|
| ss_hot_low | 84.1 | 98.7 | 21.9 | 50.5 | 14.8 |
| ff_hot_low | 91.2 | 101.1 | 17.2 | 38.7 | 12.2 |
| ff_cold_high | 90.7 | 102.0 | 22.2 | 49.9 | 14.8 |
| ss_rc_low | 81.8 | 98.0 | 31.2 | 72.6 | 15.6 |
| ff_rc_high | 91.3 | 101.7 | 15.9 | 35.8 | 13.9 |

## Start-up

`signoff sim benches/crossings.toml startup --at vin_pp=0.3 --at fin=5.4e8`. The row is 1000 ns.

| crossing | input stage settle (ns) | comparator inverter settle (ns) | worst (ns) | input stage bias (V) | comparator inverter bias (V) |
|---|---|---|---|---|---|
| ss_hot_low | 90.9 | 139.0 | 139.0 | 0.841 | 0.839 |
| ff_hot_low | 107.6 | 150.2 | 150.2 | 0.846 | 0.847 |
| ff_cold_high | 94.6 | 150.2 | 150.2 | 0.965 | 0.968 |
| ss_rc_low | 63.1 | 102.0 | 102.0 | 0.898 | 0.900 |
| ff_rc_high | 129.8 | 192.7 | 192.7 | 0.905 | 0.907 |

## Paths (six-inverter direct path)

`signoff sim benches/crossings.toml paths --at vin_pp=0.3 --at fin=5.4e8,6.6e8`. The direct path's delay is
sq_dir to dd and dd to dt. Duty here is that of one output period, read against the duty row.

| crossing | comparator delay, 0.66 GHz (ps) | direct sq_dir to dd, 0.66 GHz (ps) | dd to dt, 0.66 GHz (ps) | comparator minus direct, 0.54 GHz (ps) | 0.66 GHz (ps) | duty, 0.54 GHz (%) | 0.66 GHz (%) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 378.1 | 308.4 | 121.7 | 55.1 | 58.3 | 48.5 | 50.8 |
| ff_hot_low | 298.0 | 232.1 | 85.7 | 58.5 | 61.7 | 50.3 | 52.1 |
| ff_cold_high | 211.1 | 163.8 | 59.5 | 37.5 | 40.8 | 46.0 | 49.8 |
| ss_rc_low | 301.5 | 252.9 | 99.3 | 31.7 | 36.3 | **43.5 (miss)** | 46.7 |
| ff_rc_high | 269.2 | 194.1 | 71.1 | 67.2 | 70.2 | 51.3 | 54.3 |

The comparator minus direct delay spans 31.7 to 70.2 ps over the five crossings alone, against a spread of
at most 30 ps over the corners in the budgets of the second comparator path's plan (insdbl comparator path and
direct path, second design). The direct path is six rail-driven standard-Vt inverters. From ff_rc_high to
ss_rc_low at 0.66 GHz it slows by 87 ps, while the comparator with its splitter, whose pair is current-biased
and whose inverters are lvt, slows by 53 ps. The duty miss at ss_rc_low is the doubler's, below.

## Doubler, schematic (six-inverter direct path)

`signoff sim benches/crossings.toml doubler --at vin_pp=0.3,1.2 --at fin=5.4e8,6.6e8`. The rows are 1.99 to
2.01 edges per period, 44 to 56% duty and at least 25 dB of input-frequency suppression.

| crossing | ratio, all four | duty, 0.3 Vpp, 0.54 GHz (%) | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|---|
| ss_hot_low | 2.00 | 48.09 | 48.26 | 50.40 | 50.65 |
| ff_hot_low | 2.00 | 49.69 | 49.78 | 52.29 | 52.55 |
| ff_cold_high | 2.00 | 46.83 | 46.82 | 49.08 | 49.08 |
| ss_rc_low | 2.00 | **43.85 (miss)** | **43.90 (miss)** | 46.30 | 46.38 |
| ff_rc_high | 2.00 | 51.40 | 51.47 | 54.12 | 54.16 |

| crossing | fin suppression, 0.3 Vpp, 0.54 GHz (dB) | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz | fourth harmonic, worst (dB) | supply (mW) |
|---|---|---|---|---|---|---|
| ss_hot_low | 41.2 | 28.5 | 26.6 | 27.5 | 24.2 | 3.40 to 3.83 |
| ff_hot_low | **24.8 (miss)** | 25.4 | 27.9 | 27.0 | 23.2 | 3.82 to 4.46 |
| ff_cold_high | 40.2 | 30.1 | 42.9 | 31.1 | 19.8 | 5.65 to 6.81 |
| ss_rc_low | 33.3 | 29.3 | 31.8 | 27.4 | 14.5 | 4.33 to 4.91 |
| ff_rc_high | 26.7 | 32.5 | 28.1 | 33.3 | 18.5 | 4.63 to 5.49 |

The output doubles at every crossing and input. Duty misses at ss_rc_low, 0.54 GHz, at both amplitudes. With
low passives the integrator's T/16RC duty terms are at their largest, and at 0.54 GHz larger still, while the
comparator minus direct delay that offsets them is at its smallest (31.7 ps, paths bench), because the
direct path's inverters slow more with the devices than the comparator does. At ff_rc_high, 0.66 GHz,
the same mechanism the other way leaves duty within the row but past the plan's 54%.

The input-frequency suppression misses at ff_hot_low, 0.3 Vpp, 0.54 GHz, by 0.2 dB. 24.8 dB at 0.54 GHz reads as
about 34 ps of alternate-pulse error. At that crossing and input the squarer's duty error is -16.7 ps, its
largest at any crossing, and the comparator's rise minus fall at 0.54 GHz is -11.6 ps, both of the same sign.
The same input at 1.2 Vpp, where the squarer's error is -7.1 ps, passes with 25.4 dB.

No row judges the fourth harmonic on the transistors; it is printed for the record and follows the duty
error.
