Written by make crossings from signoff sim records/crossings.toml, benches sp noise supply.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | s21 (dB) | s11 (dB) | nf (dB) | mu | idd (mA) |
|---|---|---|---|---|---|
| Limit | at least 9 | at most -7 | at most 4 | at least 1 | at most 8.5 |
| ss_caplow_cold | 13.34 | -13.97 | 1.204 | 1.239 | 3.546 |
| ss_caplow_hot | 12.69 | -13.46 | 1.93 | 1.24 | 3.88 |
| ff_caphigh_cold | 13.06 | -17.91 | 1.195 | 1.229 | 4.499 |
| ff_caphigh_hot | 12.15 | -16.06 | 1.891 | 1.222 | 4.738 |
| ff_hot_1v7 | 13.11 | -13.96 | 1.712 | 1.237 | 4.263 |
| ss_cold_1v9 | 12.55 | -16.43 | 1.333 | 1.23 | 3.98 |

0 of the cells miss their limit.
