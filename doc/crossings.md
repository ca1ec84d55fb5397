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
file, whose corners would add to these, and CI does not run it. CI does run two configurations that hold rows
at some of these crossings: signoff/insdbl_duty_crossings.toml the duty row at ff_low_cold and ss_high_hot, and
signoff/insdbl_fin_crossings.toml the input-frequency suppression and duty rows at tt_low_hot, ss_low_hot and
ss_high_cold.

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

`signoff sim benches/crossings.toml doubler -j 8 --corner CROSSINGS --at vin_pp=0.3,1.2 --at fin=5.4e8,6.6e8
--at tstop=2e-7`, the doubler bench of signoff/insdbl.toml run 200 ns from its .ic, with the harmonic extractor
over two windows in its last 30 ns, on the drawn core's extracted netlist. At 140 ns the comparator path's e_f
is still moving at some crossings (by up to 7.3 ps between the two windows at ss_low_hot), and by 200 ns the
windows agree within 0.34 ps in e_r, 0.28 ps in e_f and 0.01 pp in duty at every case below.

"Before" is commit 14a06be, whose direct path was one chain of two capacitively loaded lvt-mix stages with the
splitter at its end; "after" is b8d046e, the splitter in front and a chain for each of its outputs
(doc/comparator-path.md, design notes 42). Both were run once, outside CI, on 2026-12-25. The rows are 44 to
56% duty and at least 25 dB of input-frequency suppression.

| crossing | duty (%), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 48.8 / 46.7 | 48.9 / 46.8 | 51.3 / 48.8 | 51.5 / 49.0 |
| tt_low_hot | 49.0 / 48.9 | 49.2 / 49.0 | 51.0 / 50.8 | 51.2 / 50.9 |
| tt_high_cold | 48.5 / 47.7 | 48.5 / 47.8 | 51.0 / 50.0 | 51.1 / 50.1 |
| tt_high_hot | 50.4 / 50.6 | 50.5 / 50.6 | 53.2 / 53.3 | 53.3 / 53.4 |
| ss_low_cold | 48.2 / 47.2 | 48.4 / 47.4 | 50.1 / 48.3 | 50.3 / 48.5 |
| ss_low_hot | 46.8 / 48.3 | 46.9 / 48.4 | 47.7 / 48.8 | 47.8 / 48.9 |
| ss_high_cold | 47.5 / 47.7 | 47.6 / 47.7 | 49.3 / 49.5 | 49.4 / 49.6 |
| ss_high_hot | 49.3 / 50.7 | 49.4 / 50.8 | 51.1 / 52.7 | 51.2 / 52.8 |
| ff_low_cold | 47.8 / 45.2 | 47.9 / 45.3 | 50.8 / 47.6 | 51.0 / 47.8 |
| ff_low_hot | 49.0 / 47.7 | 49.2 / 47.9 | 52.0 / 50.5 | 52.2 / 50.6 |
| ff_high_cold | 47.5 / 46.2 | 47.6 / 46.2 | 50.6 / 48.9 | 50.7 / 48.9 |
| ff_high_hot | 49.7 / 48.9 | 49.8 / 49.0 | 53.0 / 52.1 | 53.1 / 52.2 |
| ss_hot_low | 47.0 / 47.5 | 47.2 / 47.7 | 48.4 / 48.5 | 48.6 / 48.7 |
| ff_hot_low | 50.5 / 49.9 | 50.6 / 50.0 | 53.0 / 52.3 | 53.2 / 52.4 |
| ff_cold_high | 49.6 / 48.7 | 49.7 / 48.7 | 52.3 / 51.1 | 52.4 / 51.2 |
| ss_rc_low | 46.8 / 45.9 | 46.9 / 46.0 | 49.5 / 48.5 | 49.7 / 48.6 |
| ff_rc_high | 51.7 / 51.5 | 51.8 / 51.5 | 54.2 / 53.9 | 54.4 / 54.0 |

| crossing | input-frequency suppression (dB), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 27.5 / 32.0 | 28.5 / 34.1 | **24.1 (miss)** / 27.1 | 26.5 / 32.7 |
| tt_low_hot | **23.9 (miss)** / 26.7 | 26.0 / 29.4 | **23.2 (miss)** / 26.3 | 27.7 / 33.8 |
| tt_high_cold | 34.1 / 30.3 | 30.8 / 28.4 | 35.7 / 31.4 | 30.9 / 28.6 |
| tt_high_hot | 36.5 / 44.2 | 42.4 / 37.2 | 33.1 / 44.1 | 43.0 / 35.0 |
| ss_low_cold | 28.0 / 32.4 | 28.6 / 34.1 | **24.3 (miss)** / 26.0 | 28.0 / 34.0 |
| ss_low_hot | **24.4 (miss)** / 27.8 | 27.4 / 32.7 | **24.4 (miss)** / 27.9 | 34.4 / 41.5 |
| ss_high_cold | 26.4 / 26.9 | 25.2 / 25.8 | 27.7 / 29.0 | **24.3 (miss)** / 25.4 |
| ss_high_hot | 40.0 / 37.0 | 37.6 / 33.7 | 40.3 / 37.5 | 38.8 / 30.7 |
| ff_low_cold | 26.6 / 30.1 | 28.9 / 34.2 | **24.5 (miss)** / 27.6 | 27.1 / 31.9 |
| ff_low_hot | **23.7 (miss)** / 26.5 | 26.2 / 29.7 | **22.7 (miss)** / 25.9 | 26.6 / 31.3 |
| ff_high_cold | 34.0 / 30.9 | 33.4 / 28.4 | 36.8 / 32.6 | 37.7 / 29.7 |
| ff_high_hot | 30.1 / 39.4 | 36.9 / 35.8 | 28.8 / 40.9 | 34.8 / 35.9 |
| ss_hot_low | **23.8 (miss)** / 27.0 | 26.5 / 31.1 | **23.4 (miss)** / 26.9 | 29.8 / 37.7 |
| ff_hot_low | **24.0 (miss)** / 26.8 | 26.4 / 29.9 | **23.3 (miss)** / 26.6 | 27.7 / 33.3 |
| ff_cold_high | 34.8 / 31.6 | 34.0 / 29.0 | 38.4 / 33.5 | 38.0 / 30.2 |
| ss_rc_low | 32.7 / 39.3 | 31.3 / 32.9 | 29.2 / 36.8 | 29.5 / 31.4 |
| ff_rc_high | 31.5 / 39.1 | 36.6 / 44.6 | 30.2 / 38.0 | 35.7 / 41.0 |

| crossing | \|e_r\| (ps), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 7.2 / 6.4 | 4.5 / 5.2 | 15.6 / 14.7 | 4.2 / 4.6 |
| tt_low_hot | 19.4 / 15.0 | 5.9 / 1.9 | 23.3 / 18.1 | 3.7 / 0.9 |
| tt_high_cold | 9.9 / 12.0 | 15.5 / 17.8 | 7.9 / 10.1 | 13.6 / 15.8 |
| tt_high_hot | 7.6 / 3.2 | 2.3 / 7.9 | 10.1 / 0.7 | 2.6 / 7.9 |
| ss_low_cold | 8.5 / 11.4 | 14.8 / 11.5 | 19.6 / 21.6 | 12.8 / 9.6 |
| ss_low_hot | 16.9 / 14.6 | 1.0 / 2.7 | 23.3 / 17.9 | 0.4 / 4.0 |
| ss_high_cold | 27.3 / 23.2 | 31.7 / 27.4 | 19.6 / 15.5 | 28.9 / 24.8 |
| ss_high_hot | 1.9 / 8.3 | 6.1 / 12.0 | 4.2 / 2.5 | 5.3 / 12.0 |
| ff_low_cold | 15.5 / 11.2 | 3.8 / 0.2 | 17.3 / 12.9 | 2.9 / 1.2 |
| ff_low_hot | 25.9 / 17.9 | 12.5 / 4.9 | 26.7 / 18.4 | 9.3 / 1.5 |
| ff_high_cold | 5.6 / 2.3 | 4.9 / 12.7 | 4.7 / 3.4 | 3.0 / 10.7 |
| ff_high_hot | 18.1 / 2.5 | 8.2 / 6.9 | 17.2 / 1.6 | 8.5 / 6.3 |
| ss_hot_low | 17.7 / 14.7 | 0.1 / 2.7 | 22.8 / 17.6 | 0.2 / 4.1 |
| ff_hot_low | 25.3 / 17.8 | 12.2 / 5.2 | 26.2 / 18.3 | 9.0 / 1.6 |
| ff_cold_high | 4.6 / 2.6 | 5.9 / 13.0 | 3.8 / 3.5 | 4.1 / 11.3 |
| ss_rc_low | 2.6 / 4.9 | 11.2 / 13.2 | 5.8 / 3.2 | 10.4 / 12.7 |
| ff_rc_high | 13.1 / 5.9 | 3.7 / 2.9 | 12.7 / 5.5 | 2.9 / 3.8 |

| crossing | \|e_f\| (ps), before / after: 0.3 Vpp, 0.54 GHz | 1.2 Vpp, 0.54 GHz | 0.3 Vpp, 0.66 GHz | 1.2 Vpp, 0.66 GHz |
|---|---|---|---|---|
| tt_low_cold | 23.0 / 12.4 | 21.5 / 10.8 | 25.3 / 14.1 | 21.7 / 10.3 |
| tt_low_hot | 30.5 / 21.7 | 28.3 / 19.6 | 23.2 / 14.1 | 19.1 / 9.7 |
| tt_high_cold | 5.7 / 12.2 | 6.0 / 12.3 | 1.2 / 7.7 | 1.6 / 7.9 |
| tt_high_hot | 4.3 / 1.7 | 3.7 / 2.2 | 3.4 / 2.8 | 2.3 / 3.9 |
| ss_low_cold | 20.8 / 6.9 | 16.7 / 2.6 | 20.8 / 8.4 | 13.8 / 0.3 |
| ss_low_hot | 28.6 / 17.5 | 24.6 / 13.4 | 14.0 / 5.2 | 8.9 / 0.3 |
| ss_high_cold | 3.2 / 10.7 | 2.9 / 10.4 | 1.7 / 6.0 | 1.3 / 6.5 |
| ss_high_hot | 5.6 / 1.5 | 5.0 / 2.1 | 1.4 / 5.8 | 0.4 / 7.8 |
| ff_low_cold | 21.2 / 12.5 | 20.1 / 11.4 | 22.7 / 13.9 | 20.8 / 12.1 |
| ff_low_hot | 26.6 / 19.4 | 25.2 / 18.0 | 23.1 / 15.4 | 20.4 / 12.9 |
| ff_high_cold | 10.7 / 16.1 | 11.1 / 16.6 | 5.0 / 10.4 | 5.5 / 11.0 |
| ff_high_hot | 0.3 / 5.7 | 0.9 / 6.3 | 1.7 / 3.7 | 0.9 / 4.6 |
| ss_hot_low | 31.0 / 19.9 | 27.3 / 16.2 | 20.4 / 10.8 | 15.1 / 5.0 |
| ff_hot_low | 26.8 / 19.5 | 25.0 / 17.7 | 21.2 / 13.3 | 18.0 / 10.2 |
| ff_cold_high | 9.6 / 15.0 | 9.9 / 15.5 | 4.1 / 9.6 | 4.6 / 10.0 |
| ss_rc_low | 13.5 / 4.9 | 12.4 / 3.8 | 15.2 / 5.9 | 12.2 / 2.9 |
| ff_rc_high | 9.0 / 2.5 | 8.0 / 1.7 | 8.9 / 2.5 | 7.6 / 1.2 |

Over the seventeen crossings and four input extremes the input-frequency suppression missed its row in 14
cases before (22.7 dB the least, at ff_low_hot, 0.3 Vpp, 0.66 GHz) and in none after (25.4 dB the least, at
ss_high_cold, 1.2 Vpp, 0.66 GHz). The duty runs 45.2 to 54.0% after against 46.8 to 54.4% before.

Both edge errors moved. With the splitter in front, e_r is the squared input's duty error plus the front
splitter's offset, which runs -12 to -2 ps over the crossings (e_r before carried the end splitter's 10 to 26
ps on the chain's slow ramps and the stages' rise-fall difference as well). e_f fell at most crossings
(tt_low_cold 25.3 to 14.1 ps, ss_low_cold 20.8 to 8.4 ps, tt_low_hot 30.5 to 21.7 ps) with the redrawn XOR
block, which changed the wiring of the transmission-gate XOR's data inputs and of the cmp splitter's
neighbours. Which change moved e_f was not isolated by a run of its own. The suppression fell at the crossings where the
squared input's error is most positive and e_f was small, such as tt_high_cold (35.7 to 31.4 dB at 0.3 Vpp,
0.66 GHz) and ff_high_cold (37.7 to 29.7 dB at 1.2 Vpp, 0.66 GHz), where the front splitter's negative offset
now adds to a negative squared-input error at 0.3 Vpp or leaves the positive one at 1.2 Vpp; each stays at
least 28.4 dB. The duty fell most at ff_low_cold, by up to 3.2 points to 45.2% at 0.3 Vpp and 0.54 GHz, which
is inside its row.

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
