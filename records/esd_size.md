Written by make esd-size from signoff sim records/pad_network.toml esd sp noise --corner tt, every diode of lna_padcap's schematic scaled by the factor in the first column.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | esd_positive_vdd (V) | esd_negative_vdd (V) | esd_positive_vss_in (V) | esd_negative_vss_in (V) | esd_positive_vss_out (V) | esd_negative_vss_out (V) | s11 (dB) | s21 (dB) | nf (dB) |
|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most -7 | at least 9 | at most 4 |
| tt diodes x0.25 | **9.116 (missed)** | 4.283 | **13.59 (missed)** | **9.295 (missed)** | **11.75 (missed)** | **5.171 (missed)** | -10.72 | 14.53 | 1.595 |
| tt diodes x0.5 | **5.086 (missed)** | 3.257 | **11.47 (missed)** | **5.147 (missed)** | **8.528 (missed)** | 4.013 | -11.86 | 14.5 | 1.589 |
| tt diodes x1 | 3.06 | 2.717 | **10.41 (missed)** | 3.063 | **6.48 (missed)** | 3.063 | -13.81 | 14.33 | 1.597 |
| tt diodes x2 | 2.035 | 2.008 | **8.229 (missed)** | 2.008 | **5.444 (missed)** | 2.008 | -11.85 | 13.74 | 1.693 |
| tt diodes x4 | 1.508 | 1.47 | **6.932 (missed)** | 1.469 | 4.914 | 1.47 | **-6.09 (missed)** | 12.07 | 2.174 |

15 of the cells miss their limit.
