Written by make coupling from signoff sim records/coupling.toml sp, one run a case.

Netlists: lna_core and lna_bias extracted from their layouts, lna_padcap and lna_outmatch as schematics.

| Where | mu | mu_floor | s21 (dB) | s11 (dB) |
|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at least 9 | at most -7 |
| tt | 1.103 | 1.103 | 15.71 | -15.47 |
| slow_hot | 1.084 | 1.084 | 14.06 | -12.16 |
| slow_cold | 1.089 | 1.089 | 14.86 | -13.88 |
| fast_cold | 1.112 | 1.112 | 17.14 | -12.93 |
| tt c_grounds_extra=180f c_well_extra=60f | 1.094 | 1.094 | 15.75 | -15.59 |
| slow_hot c_grounds_extra=180f c_well_extra=60f | 1.073 | 1.073 | 14.09 | -12.31 |
| slow_cold c_grounds_extra=180f c_well_extra=60f | 1.073 | 1.073 | 14.9 | -14.07 |
| fast_cold c_grounds_extra=180f c_well_extra=60f | 1.041 | **1.041 (missed)** | 17.15 | -12.46 |
| tt r_join=100.0 | 1.095 | 1.095 | 15.97 | -13.7 |
| slow_hot r_join=100.0 | 1.093 | 1.093 | 14.26 | -11.33 |
| slow_cold r_join=100.0 | 1.091 | 1.091 | 15.09 | -12.79 |
| fast_cold r_join=100.0 | 1.062 | 1.062 | 17.48 | -11.75 |
| tt r_join=10.0 | **0.5308 (missed)** | **0.5308 (missed)** | 16.58 | -7.439 |
| slow_hot r_join=10.0 | **0.6014 (missed)** | **0.6014 (missed)** | 14.63 | **-7 (missed)** |
| slow_cold r_join=10.0 | **0.5803 (missed)** | **0.5803 (missed)** | 15.52 | -7.613 |
| fast_cold r_join=10.0 | **0.4797 (missed)** | **0.4797 (missed)** | 18.49 | -7.692 |
| tt r_join=1.0 | **0.5285 (missed)** | **0.5285 (missed)** | 15.49 | **-6.838 (missed)** |
| slow_hot r_join=1.0 | **0.4433 (missed)** | **0.4433 (missed)** | 13.68 | **-6.289 (missed)** |
| slow_cold r_join=1.0 | **0.4851 (missed)** | **0.4851 (missed)** | 14.53 | **-6.821 (missed)** |
| fast_cold r_join=1.0 | **0.6234 (missed)** | **0.6234 (missed)** | 17.16 | -8.134 |
| tt l_ground=1n | 1.005 | **1.005 (missed)** | 15.38 | -12.79 |
| slow_hot l_ground=1n | 1.071 | 1.071 | 13.82 | -22.28 |
| slow_cold l_ground=1n | 1.047 | **1.047 (missed)** | 14.56 | -18.34 |
| fast_cold l_ground=1n | **0.7352 (missed)** | **0.7352 (missed)** | 16.44 | -7.619 |

25 of the cells miss their limit.
