Written by make crossings from signoff sim records/crossings.toml, benches sp noise supply.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | s21 (dB) | s11 (dB) | nf (dB) | mu | idd (mA) |
|---|---|---|---|---|---|
| Limit | at least 9 | at most -7 | at most 4 | at least 1 | at most 8.5 |
| ss_caplow_cold | 14.27 | -13.29 | 1.253 | 1.104 | 3.546 |
| ss_caplow_hot | 13.61 | -13.12 | 2.016 | 1.11 | 3.88 |
| ff_caphigh_cold | 14.42 | -15.75 | 1.23 | 1.084 | 4.499 |
| ff_caphigh_hot | 13.5 | -13.7 | 1.954 | 1.084 | 4.737 |
| ff_hot_1v7 | 14.1 | -12.77 | 1.794 | 1.114 | 4.263 |
| ss_cold_1v9 | 13.89 | -14.96 | 1.372 | 1.082 | 3.98 |

0 of the cells miss their limit.
