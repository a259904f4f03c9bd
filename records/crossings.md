Written by make crossings from signoff sim records/crossings.toml, benches sp noise supply.

Netlists: lna_core and lna_bias and lna_padcap and lna_outmatch extracted from their layouts.

| Where | s21 (dB) | s11 (dB) | nf (dB) | mu | idd (mA) |
|---|---|---|---|---|---|
| Limit | at least 9 | at most -7 | at most 4 | at least 1 | at most 8.5 |
| ss_caplow_cold | 13.39 | -13.89 | 1.205 | 1.216 | 3.546 |
| ss_caplow_hot | 12.74 | -13.34 | 1.931 | 1.226 | 3.88 |
| ff_caphigh_cold | 13.13 | -17.8 | 1.194 | 1.221 | 4.499 |
| ff_caphigh_hot | 12.23 | -15.82 | 1.889 | 1.219 | 4.738 |
| ff_hot_1v7 | 13.15 | -13.88 | 1.713 | 1.225 | 4.263 |
| ss_cold_1v9 | 12.63 | -16.23 | 1.332 | 1.22 | 3.98 |

0 of the cells miss their limit.
