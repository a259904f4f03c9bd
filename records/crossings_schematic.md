Written by make crossings from signoff sim records/crossings.toml, benches sp noise supply.

| Where | s21 (dB) | s11 (dB) | nf (dB) | mu | idd (mA) | Netlist |
|---|---|---|---|---|---|---|
| Limit | at least 9 | at most -7 | at most 4 | at least 1 | at most 8.5 | |
| ss_caplow_cold | 16.18 | -13.81 | 1.014 | 1.104 | 3.66 | schematic |
| ss_caplow_hot | 15.68 | -15.39 | 1.58 | 1.106 | 3.982 | schematic |
| ff_caphigh_cold | 16.88 | -20.02 | 1.059 | 1.087 | 4.539 | schematic |
| ff_caphigh_hot | 16.06 | -17.82 | 1.639 | 1.086 | 4.77 | schematic |
| ff_hot_1v7 | 16.12 | -16.5 | 1.48 | 1.104 | 4.287 | schematic |
| ss_cold_1v9 | 16.35 | -21.01 | 1.123 | 1.089 | 4.108 | schematic |

0 of the cells miss their limit.
