Written by make coupling from signoff sim records/coupling.toml sp, one run a case.

| Where | mu | mu_floor | s21 (dB) | s11 (dB) | Netlist |
|---|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at least 9 | at most -7 | |
| tt | 1.098 | 1.098 | 16.52 | -19.16 | schematic |
| slow_hot | 1.089 | 1.089 | 15.28 | -18.44 | schematic |
| slow_cold | 1.09 | 1.09 | 15.92 | -20.16 | schematic |
| fast_cold | 1.098 | 1.098 | 17.13 | -12.44 | schematic |
| tt c_grounds_extra=180f c_well_extra=60f | 1.11 | 1.11 | 16.52 | -18.57 | schematic |
| slow_hot c_grounds_extra=180f c_well_extra=60f | 1.099 | 1.099 | 15.29 | -18.87 | schematic |
| slow_cold c_grounds_extra=180f c_well_extra=60f | 1.103 | 1.103 | 15.92 | -20.63 | schematic |
| fast_cold c_grounds_extra=180f c_well_extra=60f | 1.065 | 1.065 | 17.12 | -12.1 | schematic |
| tt r_join=100.0 | 1.093 | 1.093 | 16.78 | -19.79 | schematic |
| slow_hot r_join=100.0 | 1.096 | 1.096 | 15.51 | -18.52 | schematic |
| slow_cold r_join=100.0 | 1.093 | 1.093 | 16.15 | -21.12 | schematic |
| fast_cold r_join=100.0 | 1.073 | 1.073 | 17.43 | -12.82 | schematic |
| tt r_join=10.0 | **0.9112 (missed)** | **0.9112 (missed)** | 17.74 | -15.39 | schematic |
| slow_hot r_join=10.0 | **0.9358 (missed)** | **0.9358 (missed)** | 16.36 | -11.75 | schematic |
| slow_cold r_join=10.0 | **0.9194 (missed)** | **0.9194 (missed)** | 17.01 | -13.33 | schematic |
| fast_cold r_join=10.0 | **0.8746 (missed)** | **0.8746 (missed)** | 18.86 | -18.49 | schematic |
| tt r_join=1.0 | **0.8462 (missed)** | **0.8462 (missed)** | 16.98 | -11.2 | schematic |
| slow_hot r_join=1.0 | **0.8647 (missed)** | **0.8647 (missed)** | 15.74 | -9.175 | schematic |
| slow_cold r_join=1.0 | **0.8497 (missed)** | **0.8497 (missed)** | 16.37 | -10.08 | schematic |
| fast_cold r_join=1.0 | **0.8215 (missed)** | **0.8215 (missed)** | 17.87 | -12.81 | schematic |
| tt l_ground=1n | 1.082 | 1.082 | 15.21 | -10.13 | schematic |
| slow_hot l_ground=1n | 1.099 | 1.099 | 14.26 | -14.06 | schematic |
| slow_cold l_ground=1n | **0.9243 (missed)** | **0.9243 (missed)** | 14.82 | -12.09 | schematic |
| fast_cold l_ground=1n | **0.8647 (missed)** | **0.8647 (missed)** | 15.77 | -7.343 | schematic |

20 of the cells miss their limit.
