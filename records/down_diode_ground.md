Written by make down-diode-ground from signoff sim records/pad_network.toml sp esd, lna_padcap's schematic with the down diode's anode on vss (vss_in, as built) and on sub (vss_out).

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | mu | mu_floor | s11 (dB) | s21 (dB) | esd_negative_vss_in (V) | esd_negative_vss_out (V) |
|---|---|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at most -7 | at least 9 | at most 5 | at most 5 |
| tt anode on vss_in | 1.233 | 1.233 | -14.95 | 13.15 | 3.062 | **8.075 (missed)** |
| slow_hot anode on vss_in | 1.223 | 1.223 | -16.55 | 11.59 | 4.219 | **9.136 (missed)** |
| slow_cold anode on vss_in | 1.23 | 1.23 | -16.91 | 12.3 | 4.317 | **9.047 (missed)** |
| fast_cold anode on vss_in | 1.232 | 1.232 | -11.52 | 14.4 | 1.902 | 3.916 |
| tt anode on vss_out | 1.23 | 1.23 | -15.2 | 13.07 | **8.454 (missed)** | 3.061 |
| slow_hot anode on vss_out | 1.223 | 1.223 | -15.62 | 11.48 | **10.58 (missed)** | 4.216 |
| slow_cold anode on vss_out | 1.228 | 1.228 | -16.88 | 12.19 | **10.69 (missed)** | 4.314 |
| fast_cold anode on vss_out | 1.231 | 1.231 | -12.18 | 14.38 | **5.605 (missed)** | 1.901 |

7 of the cells miss their limit.
