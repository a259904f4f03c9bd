Written by make enable-off from signoff sim records/enable_off.toml enable_off --samples 0.

Netlists: lna_core and lna_bias extracted from their layouts, lna_padcap and lna_outmatch as schematics.

| Where | s11_off (dB) | s21_off (dB) | s12_off (dB) | s22_off (dB) | idd_off (uA) |
|---|---|---|---|---|---|
| Limit |  |  |  |  |  |
| tt | -2.219 | -25.71 | -25.61 | -10.95 | 100 |
| slow_hot | -2.345 | -27.07 | -27.03 | -15.42 | 100 |
| slow_cold | -2.341 | -27.35 | -27.18 | -16.02 | 100 |
| fast_cold | -2.003 | -24.6 | -24.42 | -7.702 | 100 |

0 of the cells miss their limit.
