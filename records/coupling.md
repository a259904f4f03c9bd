Written by make coupling from signoff sim records/coupling.toml sp, one run a case.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | mu | mu_floor | s21 (dB) | s11 (dB) |
|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at least 9 | at most -7 |
| tt | 1.234 | 1.234 | 12.94 | -15.39 |
| slow_hot | 1.223 | 1.223 | 11.38 | -13.38 |
| slow_cold | 1.23 | 1.23 | 12.12 | -15.12 |
| fast_cold | 1.235 | 1.235 | 14.29 | -13.5 |
| tt c_grounds_extra=180f c_well_extra=60f | 1.219 | 1.219 | 12.97 | -15.18 |
| slow_hot c_grounds_extra=180f c_well_extra=60f | 1.223 | 1.223 | 11.41 | -13.42 |
| slow_cold c_grounds_extra=180f c_well_extra=60f | 1.201 | 1.201 | 12.15 | -15.13 |
| fast_cold c_grounds_extra=180f c_well_extra=60f | 1.143 | 1.143 | 14.31 | -13.15 |
| tt c_grounds_extra=250f c_well_extra=60f | 1.138 | 1.138 | 12.98 | -15.12 |
| slow_hot c_grounds_extra=250f c_well_extra=60f | 1.174 | 1.174 | 11.42 | -13.44 |
| slow_cold c_grounds_extra=250f c_well_extra=60f | 1.101 | 1.101 | 12.16 | -15.14 |
| fast_cold c_grounds_extra=250f c_well_extra=60f | 1.077 | 1.077 | 14.31 | -13.05 |
| tt r_join=100.0 | 1.232 | 1.232 | 13.11 | -14.04 |
| slow_hot r_join=100.0 | 1.223 | 1.223 | 11.51 | -12.42 |
| slow_cold r_join=100.0 | 1.229 | 1.229 | 12.27 | -13.91 |
| fast_cold r_join=100.0 | 1.227 | 1.227 | 14.5 | -12.64 |
| tt r_join=10.0 | 1.164 | 1.164 | 13.37 | -9.653 |
| slow_hot r_join=10.0 | 1.214 | 1.214 | 11.6 | -8.875 |
| slow_cold r_join=10.0 | 1.199 | 1.199 | 12.42 | -9.853 |
| fast_cold r_join=10.0 | 1.09 | 1.09 | 15.07 | -10.22 |
| tt r_join=1.0 | 1.16 | 1.16 | 12.57 | -9.69 |
| slow_hot r_join=1.0 | 1.19 | 1.19 | 10.83 | -8.833 |
| slow_cold r_join=1.0 | 1.18 | 1.18 | 11.63 | -9.839 |
| fast_cold r_join=1.0 | 1.057 | 1.057 | 14.21 | -11.22 |
| tt l_ground=1n | **0.9047 (missed)** | **0.9047 (missed)** | 12.95 | -12.84 |
| slow_hot l_ground=1n | **0.8765 (missed)** | **0.8765 (missed)** | 11.42 | -16.06 |
| slow_cold l_ground=1n | **0.7498 (missed)** | **0.7498 (missed)** | 12.12 | -15.12 |
| fast_cold l_ground=1n | **0.8668 (missed)** | **0.8668 (missed)** | 14.09 | -9.216 |

8 of the cells miss their limit.
