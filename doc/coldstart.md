# insdbl cold start against the doubler bench

Cold start (benches/coldstart.sp, 400 ns from the operating point, figures over its last 60 ns) against
the doubler bench (80 ns from its .ic) at 0.3 Vpp and 0.66 GHz, no mismatch; extracted insdbl_core with schematic insdbl_div8, insdbl_inbuf; run by `make coldstart` (scripts/coldstart_compare.py).

| corner | figure | coldstart | doubler | coldstart - doubler |
|---|---|---|---|---|
| tt | ratio | 2 | 2 | +0 |
| tt | duty_pct | 52.574 | 52.362 | +0.212 |
| tt | fin_suppression_db | 30.392 | 34.098 | -3.706 |
| tt | h4_suppression_db | 23.043 | 23.788 | -0.745 |
| tt | supply_mw | 5.8368 | 5.8129 | +0.0239 |
| ss_cold | ratio | 2 | 2 | +0 |
| ss_cold | duty_pct | 48.601 | 48.595 | +0.006 |
| ss_cold | fin_suppression_db | 22.13 | 17.693 | +4.437 |
| ss_cold | h4_suppression_db | 25.044 | 26.781 | -1.737 |
| ss_cold | supply_mw | 3.7108 | 3.8347 | -0.1239 |
| ff_hot | ratio | 2 | 2 | +0 |
| ff_hot | duty_pct | 51.367 | 51.292 | +0.075 |
| ff_hot | fin_suppression_db | 33.515 | 33.586 | -0.071 |
| ff_hot | h4_suppression_db | 28.362 | 28.847 | -0.485 |
| ff_hot | supply_mw | 8.7938 | 8.7822 | +0.0116 |

signoff sim exited with 1 (a row of the doubler bench missed, or a run failed).
