Written by make esd-size from signoff sim records/pad_network.toml esd sp noise --corner tt, every diode of lna_padcap's schematic scaled by the factor in the first column.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | esd_positive_vdd (V) | esd_negative_vdd (V) | esd_positive_vss_in (V) | esd_negative_vss_in (V) | esd_positive_vss_out (V) | esd_negative_vss_out (V) | esd_diode_breakdown | s11 (dB) | s21 (dB) | nf (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 1 | at most -7 | at least 9 | at most 4 |
| tt diodes x0.25 | **9.113 (missed)** | **13.04 (missed)** | **16.17 (missed)** | **9.295 (missed)** | **11.69 (missed)** | **11.88 (missed)** | **1.385 (missed)** | -11.45 | 13.31 | 1.49 |
| tt diodes x0.5 | **5.084 (missed)** | **11.05 (missed)** | **13.47 (missed)** | **5.148 (missed)** | **7.991 (missed)** | **9.906 (missed)** | **1.151 (missed)** | -12.69 | 13.29 | 1.492 |
| tt diodes x1 | 3.059 | **10.11 (missed)** | **12.06 (missed)** | 3.062 | **5.944 (missed)** | **8.075 (missed)** | **1.03 (missed)** | -14.95 | 13.15 | 1.517 |
| tt diodes x2 | 2.033 | **7.67 (missed)** | **9.588 (missed)** | 2.008 | 4.907 | 4.563 | 0.8195 | -12.71 | 12.64 | 1.648 |
| tt diodes x4 | 1.507 | **5.825 (missed)** | **7.332 (missed)** | 1.47 | 4.377 | 2.791 | 0.6267 | **-6.379 (missed)** | 11.1 | 2.187 |

24 of the cells miss their limit.
