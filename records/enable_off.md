Written by make enable-off from signoff sim records/enable_off.toml enable_off --samples 0.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | s11_off (dB) | s21_off (dB) | s12_off (dB) | s22_off (dB) | idd_off (uA) |
|---|---|---|---|---|---|
| Limit |  |  |  |  |  |
| tt | -2.294 | -32.37 | -32.59 | -8.331 | 100 |
| slow_hot | -2.387 | -33.04 | -33.5 | -10.45 | 100 |
| slow_cold | -2.401 | -32.99 | -33.29 | -10.98 | 100 |
| fast_cold | -2.142 | -30.84 | -30.86 | -6.137 | 100 |

0 of the cells miss their limit.
