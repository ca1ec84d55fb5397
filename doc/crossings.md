# insdbl at the corner crossings

The three locked corners move the transistors, the supply, the temperature and the passives together, so a
block whose parts track each other can pass all three and still fail where they part. The crossings are the
other combinations that the specification's ranges allow. With slow devices at low supply and 85 C, a stage
biased near threshold speeds up while the rail-driven copies that are meant to track it slow down. Fast devices
at low supply and 85 C, and fast devices at high supply and -40 C, set the supply against the process. At 1.8 V
and 27 C, slow devices with low resistors and capacitors and fast devices with high ones set the passives against
the transistors. Each block's shortest bench and the two whole-path benches were run once at each crossing, on
the schematic, outside CI.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 | 85 | typical |
| ff_hot_low | ff | 1.62 | 85 | typical |
| ff_cold_high | ff | 1.98 | -40 | typical |
| ss_rc_low | ss | 1.8 | 27 | low |
| ff_rc_high | ff | 1.8 | 27 | high |

The corners are defined in benches/crossings.toml, which copies the benches and cells of signoff/insdbl.toml
and some of the specification's rows for reading. It does not include the locked limits file, whose corners
would add to these five, and CI does not run it. Every figure below is schematic, from runs of 2026-12-24 on
the cells of commit 59ae353 that read an equal copy of that file, of the form

    signoff sim benches/crossings.toml BENCH --schematic -j 3 \
        --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high [--at ...]

with the --at given under each table. Figures in bold with "(miss)" miss a row of the specification or a
block's budget.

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

## Paths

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

## Doubler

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
