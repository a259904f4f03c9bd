Written by make esd-size from signoff sim records/pad_network.toml esd sp noise --corner tt, every diode of lna_padcap's schematic scaled by the factor in the first column.

Netlists: lna_core and lna_bias and lna_outmatch extracted from their layouts.

| Where | esd_positive_vdd (V) | esd_negative_vdd (V) | esd_positive_vss_in (V) | esd_negative_vss_in (V) | esd_positive_vss_out (V) | esd_negative_vss_out (V) | esd_diode_breakdown | esd_rfout_positive_vss_in (V) | esd_rfout_diode_breakdown | s11 (dB) | s21 (dB) | nf (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 1 | at most 5 | at most 1 | at most -7 | at least 9 | at most 4 |
| tt diodes x0.25 | **9.113 (missed)** | **13.04 (missed)** | **16.17 (missed)** | **9.295 (missed)** | **11.69 (missed)** | **11.88 (missed)** | **1.385 (missed)** | **17.03 (missed)** | **1.209 (missed)** | -11.53 | 13.37 | 1.491 |
| tt diodes x0.5 | **5.085 (missed)** | **11.05 (missed)** | **13.47 (missed)** | **5.148 (missed)** | **7.992 (missed)** | **9.907 (missed)** | **1.151 (missed)** | **14.36 (missed)** | 0.9899 | -12.75 | 13.35 | 1.493 |
| tt diodes x1 | 3.059 | **10.11 (missed)** | **12.06 (missed)** | 3.062 | **5.944 (missed)** | **8.075 (missed)** | **1.03 (missed)** | **10.62 (missed)** | 0.7481 | -14.92 | 13.2 | 1.518 |
| tt diodes x2 | 2.034 | **7.67 (missed)** | **9.588 (missed)** | 2.008 | 4.907 | 4.563 | 0.8195 | **7.547 (missed)** | 0.5124 | -12.57 | 12.7 | 1.648 |
| tt diodes x4 | 1.508 | **5.825 (missed)** | **7.332 (missed)** | 1.47 | 4.377 | 2.791 | 0.6267 | **5.782 (missed)** | 0.4713 | **-6.349 (missed)** | 11.17 | 2.187 |

30 of the cells miss their limit.
