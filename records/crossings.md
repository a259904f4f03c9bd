Written by make crossings from signoff sim records/crossings.toml, benches sp noise supply.

Netlists: lna_core and lna_bias extracted from their layouts, lna_padcap and lna_outmatch as schematics.

| Where | s21 (dB) | s11 (dB) | nf (dB) | mu | idd (mA) |
|---|---|---|---|---|---|
| Limit | at least 9 | at most -7 | at most 4 | at least 1 | at most 8.5 |
| ss_caplow_cold | 16.03 | -14.09 | 1.236 | 1.109 | 3.614 |
| ss_caplow_hot | 15.4 | -14.38 | 1.961 | 1.111 | 3.946 |
| ff_caphigh_cold | 15.81 | -14.22 | 1.269 | 1.092 | 4.61 |
| ff_caphigh_hot | 14.81 | -11.76 | 1.986 | 1.087 | 4.834 |
| ff_hot_1v7 | 15.89 | -13.95 | 1.798 | 1.116 | 4.342 |
| ss_cold_1v9 | 15.34 | -14.96 | 1.372 | 1.089 | 4.064 |

0 of the cells miss their limit.
