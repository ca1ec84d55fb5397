# insdbl cold start against the doubler bench

Cold start (benches/coldstart.sp, 800 ns from the operating point, two windows over its last 30 ns) against
the doubler bench (140 ns from its .ic, two windows over its last 30 ns) at 0.3 Vpp and 0.66 GHz, no mismatch; figures of the later window, settle_* the change between the two, e_r_ps and e_f_ps as magnitudes; extracted insdbl_core with schematic insdbl_div8, insdbl_inbuf; run by `make coldstart` (scripts/coldstart_compare.py).

| corner | figure | coldstart | doubler | coldstart - doubler |
|---|---|---|---|---|
| tt | ratio | 2 | 2 | +0 |
| tt | duty_pct | 52.307 | 52.283 | +0.024 |
| tt | fin_suppression_db | 31.355 | 31.52 | -0.165 |
| tt | h4_suppression_db | 23.952 | 24.04 | -0.088 |
| tt | e_r_ps (magnitude) | 2.5844 | 2.5814 | +0.003 |
| tt | e_f_ps (magnitude) | 12.727 | 12.48 | +0.247 |
| tt | settle_duty_pp | 0.0019562 | 0.00077201 | +0.001184 |
| tt | settle_e_r_ps | 0.0018778 | 0.0080506 | -0.006173 |
| tt | settle_e_f_ps | 0.011677 | 0.19044 | -0.1788 |
| tt | supply_mw | 5.8163 | 5.8133 | +0.003 |
| ss_cold | ratio | 2 | 2 | +0 |
| ss_cold | duty_pct | 48.836 | 48.846 | -0.01 |
| ss_cold | fin_suppression_db | 23.157 | 23.145 | +0.012 |
| ss_cold | h4_suppression_db | 25.861 | 25.91 | -0.049 |
| ss_cold | e_r_ps (magnitude) | 22.702 | 22.681 | +0.021 |
| ss_cold | e_f_ps (magnitude) | 22.391 | 22.473 | -0.082 |
| ss_cold | settle_duty_pp | 0.0012552 | 0.0075684 | -0.006313 |
| ss_cold | settle_e_r_ps | 0.0054988 | 0.00077261 | +0.004726 |
| ss_cold | settle_e_f_ps | 0.010345 | 0.20748 | -0.1971 |
| ss_cold | supply_mw | 3.8463 | 3.8479 | -0.0016 |
| ff_hot | ratio | 2 | 2 | +0 |
| ff_hot | duty_pct | 51.181 | 51.179 | +0.002 |
| ff_hot | fin_suppression_db | 33.492 | 33.479 | +0.013 |
| ff_hot | h4_suppression_db | 29.616 | 29.637 | -0.021 |
| ff_hot | e_r_ps (magnitude) | 9.8631 | 9.8768 | -0.0137 |
| ff_hot | e_f_ps (magnitude) | 1.7497 | 1.7148 | +0.0349 |
| ff_hot | settle_duty_pp | 0.0062867 | 0.00059256 | +0.005694 |
| ff_hot | settle_e_r_ps | 0.15014 | 0.022742 | +0.1274 |
| ff_hot | settle_e_f_ps | 0.035129 | 0.089593 | -0.05446 |
| ff_hot | supply_mw | 8.7846 | 8.7835 | +0.0011 |

signoff sim exited with 1 (a row of the doubler bench missed, or a run failed).
