Written by make crossings from signoff sim records/crossings.toml, benches sp noise supply.

Netlists: lna_core and lna_bias and lna_padcap and lna_outmatch extracted from their layouts.

| Where | s21 (dB) | s11 (dB) | nf (dB) | mu | idd (mA) |
|---|---|---|---|---|---|
| Limit | at least 9 | at most -7 | at most 4 | at least 1 | at most 8.5 |
| ss_caplow_cold | 13.39 | -13.86 | 1.205 | 1.211 | 3.546 |
| ss_caplow_hot | 12.73 | -13.31 | 1.931 | 1.22 | 3.88 |
| ff_caphigh_cold | 13.12 | -17.82 | 1.195 | 1.218 | 4.499 |
| ff_caphigh_hot | 12.22 | -15.79 | 1.889 | 1.217 | 4.738 |
| ff_hot_1v7 | 13.14 | -13.84 | 1.714 | 1.22 | 4.263 |
| ss_cold_1v9 | 12.62 | -16.22 | 1.332 | 1.218 | 3.98 |

0 of the cells miss their limit.
