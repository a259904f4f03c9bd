Written by make coupling from signoff sim records/coupling.toml sp, one run a case.

Netlists: lna_core and lna_bias and lna_padcap and lna_outmatch extracted from their layouts.

| Where | mu | mu_floor | s21 (dB) | s11 (dB) |
|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at least 9 | at most -7 |
| tt | 1.219 | 1.219 | 13 | -15.24 |
| slow_hot | 1.217 | 1.217 | 11.46 | -13.21 |
| slow_cold | 1.218 | 1.218 | 12.2 | -14.93 |
| fast_cold | 1.22 | 1.22 | 14.33 | -13.47 |
| tt c_grounds_extra=180f c_well_extra=60f | 1.208 | 1.208 | 13.03 | -15.04 |
| slow_hot c_grounds_extra=180f c_well_extra=60f | 1.217 | 1.217 | 11.49 | -13.24 |
| slow_cold c_grounds_extra=180f c_well_extra=60f | 1.189 | 1.189 | 12.23 | -14.93 |
| fast_cold c_grounds_extra=180f c_well_extra=60f | 1.145 | 1.145 | 14.35 | -13.13 |
| tt c_grounds_extra=250f c_well_extra=60f | 1.13 | 1.13 | 13.04 | -14.98 |
| slow_hot c_grounds_extra=250f c_well_extra=60f | 1.161 | 1.161 | 11.5 | -13.27 |
| slow_cold c_grounds_extra=250f c_well_extra=60f | 1.093 | 1.093 | 12.24 | -14.94 |
| fast_cold c_grounds_extra=250f c_well_extra=60f | 1.08 | 1.08 | 14.35 | -13.02 |
| tt r_join=100.0 | 1.217 | 1.217 | 13.16 | -13.9 |
| slow_hot r_join=100.0 | 1.216 | 1.216 | 11.59 | -12.27 |
| slow_cold r_join=100.0 | 1.217 | 1.217 | 12.34 | -13.75 |
| fast_cold r_join=100.0 | 1.212 | 1.212 | 14.54 | -12.6 |
| tt r_join=10.0 | 1.157 | 1.157 | 13.42 | -9.572 |
| slow_hot r_join=10.0 | 1.201 | 1.201 | 11.68 | -8.812 |
| slow_cold r_join=10.0 | 1.189 | 1.189 | 12.49 | -9.788 |
| fast_cold r_join=10.0 | 1.061 | 1.061 | 15.1 | -10.15 |
| tt r_join=1.0 | 1.129 | 1.129 | 12.6 | -9.644 |
| slow_hot r_join=1.0 | 1.179 | 1.179 | 10.9 | -8.814 |
| slow_cold r_join=1.0 | 1.17 | 1.17 | 11.7 | -9.815 |
| fast_cold r_join=1.0 | 1.025 | **1.025 (missed)** | 14.22 | -11.16 |
| tt l_ground=1n | **0.9126 (missed)** | **0.9126 (missed)** | 13.03 | -12.76 |
| slow_hot l_ground=1n | **0.8789 (missed)** | **0.8789 (missed)** | 11.52 | -15.86 |
| slow_cold l_ground=1n | **0.7513 (missed)** | **0.7513 (missed)** | 12.21 | -15.03 |
| fast_cold l_ground=1n | **0.8814 (missed)** | **0.8814 (missed)** | 14.15 | -9.189 |

9 of the cells miss their limit.
