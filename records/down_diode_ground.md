Written by make down-diode-ground from signoff sim records/pad_network.toml sp esd, lna_padcap's schematic with the down diode's anode on vss (vss_in, as built) and on sub (vss_out).

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | mu | mu_floor | s11 (dB) | s21 (dB) | esd_negative_vss_in (V) | esd_negative_vss_out (V) |
|---|---|---|---|---|---|---|
| Limit | at least 1 | at least 1.05 | at most -7 | at least 9 | at most 5 | at most 5 |
| tt anode on vss_in | 1.099 | 1.099 | -13.81 | 14.33 | 3.063 | 3.063 |
| slow_hot anode on vss_in | 1.083 | 1.083 | -15.55 | 12.91 | 4.219 | 3.555 |
| slow_cold anode on vss_in | 1.085 | 1.085 | -16.01 | 13.64 | 4.317 | 3.619 |
| fast_cold anode on vss_in | 1.109 | 1.109 | -10.23 | 15.43 | 1.902 | 1.902 |
| tt anode on vss_out | 1.075 | 1.075 | -13.77 | 14.27 | **9.299 (missed)** | 3.061 |
| slow_hot anode on vss_out | 1.062 | 1.062 | -14.3 | 12.83 | **11.63 (missed)** | 4.216 |
| slow_cold anode on vss_out | 1.062 | 1.062 | -15.52 | 13.56 | **11.8 (missed)** | 4.314 |
| fast_cold anode on vss_out | 1.082 | 1.082 | -10.71 | 15.43 | **6.026 (missed)** | 1.901 |

4 of the cells miss their limit.
