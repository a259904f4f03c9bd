Written by make enable-off from signoff sim records/enable_off.toml enable_off --samples 0.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | s11_off (dB) | s21_off (dB) | s12_off (dB) | s22_off (dB) | idd_off (uA) |
|---|---|---|---|---|---|
| Limit |  |  |  |  |  |
| tt | -1.855 | -26.99 | -26.88 | -10.9 | 100 |
| slow_hot | -1.981 | -28.77 | -28.74 | -15.81 | 100 |
| slow_cold | -1.971 | -29.06 | -28.88 | -16.66 | 100 |
| fast_cold | -1.685 | -25.53 | -25.35 | -7.484 | 100 |

0 of the cells miss their limit.
