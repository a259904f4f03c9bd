Written by make well-resistance from signoff sim records/pad_network.toml esd, lna_padcap's schematic as built and with the low-injection resistance of the well between each stripe and its taps added to its diodes.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | esd_positive_vdd (V) | esd_negative_vdd (V) | esd_positive_vss_in (V) | esd_negative_vss_in (V) | esd_positive_vss_out (V) | esd_negative_vss_out (V) | esd_diode_breakdown |
|---|---|---|---|---|---|---|---|
| Limit | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 1 |
| tt as built | 3.059 | **10.11 (missed)** | **12.06 (missed)** | 3.062 | **5.944 (missed)** | **8.075 (missed)** | **1.03 (missed)** |
| slow_hot as built | 4.163 | **10.31 (missed)** | **11.77 (missed)** | 4.219 | **7.349 (missed)** | **9.136 (missed)** | **1.155 (missed)** |
| slow_cold as built | 4.378 | **10.18 (missed)** | **11.76 (missed)** | 4.317 | **7.139 (missed)** | **9.047 (missed)** | **1.154 (missed)** |
| fast_cold as built | 1.979 | **6.741 (missed)** | **8.626 (missed)** | 1.902 | 4.551 | 3.916 | 0.6381 |
| tt with the wells | **14.35 (missed)** | **15.65 (missed)** | **24.82 (missed)** | **22.05 (missed)** | **14.99 (missed)** | **15.58 (missed)** | **2.121 (missed)** |
| slow_hot with the wells | **16.88 (missed)** | **16.47 (missed)** | **28.83 (missed)** | **25.02 (missed)** | **17.29 (missed)** | **16.57 (missed)** | **2.829 (missed)** |
| slow_cold with the wells | **16.95 (missed)** | **16.55 (missed)** | **28.35 (missed)** | **25.14 (missed)** | **17.35 (missed)** | **16.64 (missed)** | **2.782 (missed)** |
| fast_cold with the wells | **12.15 (missed)** | **14.92 (missed)** | **20.92 (missed)** | **19.14 (missed)** | **14.11 (missed)** | **14.66 (missed)** | **1.503 (missed)** |

45 of the cells miss their limit.
