Written by make coupling from signoff sim records/coupling.toml sp, one run a case.

Netlists: lna_core and lna_bias and lna_padcap and lna_outmatch extracted from their layouts.

| Where | mu | mu_floor | s21 (dB) | s11 (dB) |
|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at least 9 | at most -7 |
| tt | 1.223 | 1.223 | 13 | -15.26 |
| slow_hot | 1.219 | 1.219 | 11.47 | -13.22 |
| slow_cold | 1.22 | 1.22 | 12.2 | -14.94 |
| fast_cold | 1.225 | 1.225 | 14.33 | -13.5 |
| tt c_grounds_extra=180f c_well_extra=60f | 1.208 | 1.208 | 13.04 | -15.06 |
| slow_hot c_grounds_extra=180f c_well_extra=60f | 1.219 | 1.219 | 11.5 | -13.26 |
| slow_cold c_grounds_extra=180f c_well_extra=60f | 1.189 | 1.189 | 12.23 | -14.95 |
| fast_cold c_grounds_extra=180f c_well_extra=60f | 1.143 | 1.143 | 14.36 | -13.15 |
| tt c_grounds_extra=250f c_well_extra=60f | 1.129 | 1.129 | 13.05 | -15 |
| slow_hot c_grounds_extra=250f c_well_extra=60f | 1.161 | 1.161 | 11.51 | -13.28 |
| slow_cold c_grounds_extra=250f c_well_extra=60f | 1.092 | 1.092 | 12.24 | -14.96 |
| fast_cold c_grounds_extra=250f c_well_extra=60f | 1.077 | 1.077 | 14.36 | -13.04 |
| tt r_join=100.0 | 1.221 | 1.221 | 13.17 | -13.93 |
| slow_hot r_join=100.0 | 1.218 | 1.218 | 11.6 | -12.28 |
| slow_cold r_join=100.0 | 1.219 | 1.219 | 12.35 | -13.76 |
| fast_cold r_join=100.0 | 1.217 | 1.217 | 14.55 | -12.63 |
| tt r_join=10.0 | 1.16 | 1.16 | 13.42 | -9.593 |
| slow_hot r_join=10.0 | 1.205 | 1.205 | 11.69 | -8.819 |
| slow_cold r_join=10.0 | 1.192 | 1.192 | 12.5 | -9.794 |
| fast_cold r_join=10.0 | 1.066 | 1.066 | 15.11 | -10.2 |
| tt r_join=1.0 | 1.137 | 1.137 | 12.61 | -9.665 |
| slow_hot r_join=1.0 | 1.181 | 1.181 | 10.91 | -8.818 |
| slow_cold r_join=1.0 | 1.173 | 1.173 | 11.71 | -9.82 |
| fast_cold r_join=1.0 | 1.03 | **1.03 (missed)** | 14.23 | -11.21 |
| tt l_ground=1n | **0.9088 (missed)** | **0.9088 (missed)** | 13.02 | -12.79 |
| slow_hot l_ground=1n | **0.8775 (missed)** | **0.8775 (missed)** | 11.52 | -15.88 |
| slow_cold l_ground=1n | **0.7503 (missed)** | **0.7503 (missed)** | 12.22 | -15.03 |
| fast_cold l_ground=1n | **0.8753 (missed)** | **0.8753 (missed)** | 14.15 | -9.219 |

9 of the cells miss their limit.
