# insdbl cold start against the doubler bench

Cold start (benches/coldstart.sp, 800 ns from the operating point, two windows over its last 30 ns) against
the doubler bench (140 ns from its .ic, two windows over its last 30 ns) at 0.3 Vpp and 0.66 GHz, no mismatch; figures of the later window, settle_* the change between the two, e_r_ps and e_f_ps as magnitudes; extracted insdbl_core with schematic insdbl_div8, insdbl_inbuf; run by `make coldstart` (scripts/coldstart_compare.py).

| corner | figure | coldstart | doubler | coldstart - doubler |
|---|---|---|---|---|
| tt | ratio | 2 | 2 | +0 |
| tt | duty_pct | 51.646 | 51.623 | +0.023 |
| tt | fin_suppression_db | 37.676 | 37.935 | -0.259 |
| tt | h4_suppression_db | 26.906 | 27.026 | -0.12 |
| tt | e_r_ps (magnitude) | 3.6368 | 3.6353 | +0.0015 |
| tt | e_f_ps (magnitude) | 5.1997 | 4.9702 | +0.2295 |
| tt | settle_duty_pp | 0.0017381 | 0.0015275 | +0.0002106 |
| tt | settle_e_r_ps | 0.02222 | 0.0031038 | +0.01912 |
| tt | settle_e_f_ps | 0.036421 | 0.19217 | -0.1557 |
| tt | supply_mw | 7.8686 | 7.8653 | +0.0033 |
| ss_cold | ratio | 2 | 2 | +0 |
| ss_cold | duty_pct | 48.223 | 48.234 | -0.011 |
| ss_cold | fin_suppression_db | 25.976 | 25.971 | +0.005 |
| ss_cold | h4_suppression_db | 23.271 | 23.305 | -0.034 |
| ss_cold | e_r_ps (magnitude) | 21.533 | 21.546 | -0.013 |
| ss_cold | e_f_ps (magnitude) | 8.4414 | 8.5113 | -0.0699 |
| ss_cold | settle_duty_pp | 0.0016088 | 0.0072224 | -0.005614 |
| ss_cold | settle_e_r_ps | 0.010044 | 0.017092 | -0.007048 |
| ss_cold | settle_e_f_ps | 0.0093863 | 0.22394 | -0.2146 |
| ss_cold | supply_mw | 5.5431 | 5.5455 | -0.0024 |
| ff_hot | ratio | 2 | 2 | +0 |
| ff_hot | duty_pct | 52.055 | 52.052 | +0.003 |
| ff_hot | fin_suppression_db | 40.975 | 40.876 | +0.099 |
| ff_hot | h4_suppression_db | 24.796 | 24.81 | -0.014 |
| ff_hot | e_r_ps (magnitude) | 1.6418 | 1.6304 | +0.0114 |
| ff_hot | e_f_ps (magnitude) | 3.6794 | 3.7426 | -0.0632 |
| ff_hot | settle_duty_pp | 0.00020719 | 0.0015349 | -0.001328 |
| ff_hot | settle_e_r_ps | 0.0078203 | 0.0028146 | +0.005006 |
| ff_hot | settle_e_f_ps | 0.0017229 | 0.033763 | -0.03204 |
| ff_hot | supply_mw | 11.233 | 11.232 | +0.001 |

signoff sim exited with 1 (a row of the doubler bench missed, or a run failed).
