Written by make coupling from signoff sim records/coupling.toml sp, one run a case.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | mu | mu_floor | s21 (dB) | s11 (dB) |
|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at least 9 | at most -7 |
| tt | 1.097 | 1.097 | 14.09 | -14.13 |
| slow_hot | 1.082 | 1.082 | 12.67 | -12.36 |
| slow_cold | 1.083 | 1.083 | 13.43 | -13.98 |
| fast_cold | 1.103 | 1.103 | 15.31 | -12.07 |
| tt c_grounds_extra=180f c_well_extra=60f | 1.064 | 1.064 | 14.12 | -13.96 |
| slow_hot c_grounds_extra=180f c_well_extra=60f | 1.052 | 1.052 | 12.7 | -12.39 |
| slow_cold c_grounds_extra=180f c_well_extra=60f | 1.052 | 1.052 | 13.46 | -14 |
| fast_cold c_grounds_extra=180f c_well_extra=60f | 1.084 | 1.084 | 15.33 | -11.77 |
| tt c_grounds_extra=250f c_well_extra=60f | 1.056 | 1.056 | 14.13 | -13.91 |
| slow_hot c_grounds_extra=250f c_well_extra=60f | 1.045 | **1.045 (missed)** | 12.71 | -12.42 |
| slow_cold c_grounds_extra=250f c_well_extra=60f | 1.046 | **1.046 (missed)** | 13.47 | -14.02 |
| fast_cold c_grounds_extra=250f c_well_extra=60f | 1.031 | **1.031 (missed)** | 15.34 | -11.67 |
| tt r_join=100.0 | 1.083 | 1.083 | 14.26 | -12.91 |
| slow_hot r_join=100.0 | 1.083 | 1.083 | 12.81 | -11.57 |
| slow_cold r_join=100.0 | 1.078 | 1.078 | 13.59 | -12.97 |
| fast_cold r_join=100.0 | 1.062 | 1.062 | 15.54 | -11.28 |
| tt r_join=10.0 | **0.9406 (missed)** | **0.9406 (missed)** | 14.59 | -9.061 |
| slow_hot r_join=10.0 | **0.9612 (missed)** | **0.9612 (missed)** | 13 | -8.436 |
| slow_cold r_join=10.0 | **0.9437 (missed)** | **0.9437 (missed)** | 13.83 | -9.318 |
| fast_cold r_join=10.0 | **0.9096 (missed)** | **0.9096 (missed)** | 16.18 | -9.23 |
| tt r_join=1.0 | **0.8981 (missed)** | **0.8981 (missed)** | 13.83 | -9.165 |
| slow_hot r_join=1.0 | **0.9143 (missed)** | **0.9143 (missed)** | 12.32 | -8.323 |
| slow_cold r_join=1.0 | **0.8982 (missed)** | **0.8982 (missed)** | 13.14 | -9.249 |
| fast_cold r_join=1.0 | **0.8748 (missed)** | **0.8748 (missed)** | 15.3 | -10.87 |
| tt l_ground=1n | 1.016 | **1.016 (missed)** | 14 | -12.77 |
| slow_hot l_ground=1n | 1.05 | 1.05 | 12.56 | -16.68 |
| slow_cold l_ground=1n | 1.024 | **1.024 (missed)** | 13.27 | -15.83 |
| fast_cold l_ground=1n | **0.8145 (missed)** | **0.8145 (missed)** | 15.05 | -8.508 |

23 of the cells miss their limit.
