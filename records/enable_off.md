Written by make enable-off from signoff sim records/enable_off.toml enable_off --samples 0.

Netlists: lna_core and lna_bias and lna_padcap and lna_outmatch extracted from their layouts.

| Where | s11_off (dB) | s21_off (dB) | s12_off (dB) | s22_off (dB) | idd_off (uA) |
|---|---|---|---|---|---|
| Limit |  |  |  |  |  |
| tt | -2.294 | -32.24 | -32.48 | -8.701 | 100 |
| slow_hot | -2.387 | -32.84 | -33.3 | -11.04 | 100 |
| slow_cold | -2.401 | -32.8 | -33.11 | -11.6 | 100 |
| fast_cold | -2.142 | -30.78 | -30.82 | -6.342 | 100 |

0 of the cells miss their limit.
