Written by make pair-size from signoff sim records/pad_network.toml esd --corner tt, the ground pair of lna_padcap's schematic scaled by the factor in the first column.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | esd_positive_vdd (V) | esd_negative_vdd (V) | esd_positive_vss_in (V) | esd_negative_vss_in (V) | esd_positive_vss_out (V) | esd_negative_vss_out (V) | esd_diode_breakdown |
|---|---|---|---|---|---|---|---|
| Limit | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 1 |
| tt pair x1 | 3.06 | **10.11 (missed)** | **11.12 (missed)** | 3.063 | **5.944 (missed)** | **10.76 (missed)** | **1.022 (missed)** |
| tt pair x2 | 3.061 | **7.673 (missed)** | **9.621 (missed)** | 3.062 | **5.944 (missed)** | **7.252 (missed)** | 0.8488 |
| tt pair x4 | 3.06 | **5.832 (missed)** | **8.542 (missed)** | 3.062 | **5.944 (missed)** | **5.411 (missed)** | 0.7301 |
| tt pair x8 | 3.06 | 4.884 | **7.845 (missed)** | 3.063 | **5.944 (missed)** | 4.46 | 0.6705 |
| tt pair x16 | 3.061 | 4.38 | **7.431 (missed)** | 3.062 | **5.944 (missed)** | 3.968 | 0.6351 |

17 of the cells miss their limit.

Peak voltage from vdd to vss_in in the same runs.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | esd_vdd_vss_in_positive_vdd (V) | esd_vdd_vss_in_negative_vdd (V) | esd_vdd_vss_in_positive_vss_in (V) | esd_vdd_vss_in_negative_vss_in (V) | esd_vdd_vss_in_positive_vss_out (V) | esd_vdd_vss_in_negative_vss_out (V) |
|---|---|---|---|---|---|---|
| Limit |  |  |  |  |  |  |
| tt pair x1 | 0.281 | 10.1 | 8.022 | 0.0867 | 2.848 | 8.103 |
| tt pair x2 | 0.2756 | 7.668 | 6.525 | 0.08439 | 2.848 | 4.688 |
| tt pair x4 | 0.2654 | 5.821 | 5.446 | 0.08014 | 2.848 | 2.895 |
| tt pair x8 | 0.2471 | 4.865 | 4.749 | 0.07285 | 2.848 | 1.962 |
| tt pair x16 | 0.2212 | 4.37 | 4.335 | 0.06177 | 2.848 | 1.475 |

0 of the cells miss their limit.

Written by make pair-size from signoff sim records/pad_network.toml sp --corner fast_cold --at l_ground=0.75n.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | mu_floor |
|---|---|
| Limit | at least 1.05 |
| fast_cold l_ground=0.75n pair x1 | 1.1 |
| fast_cold l_ground=0.75n pair x2 | 1.102 |
| fast_cold l_ground=0.75n pair x4 | 1.069 |
| fast_cold l_ground=0.75n pair x8 | **0.9525 (missed)** |
| fast_cold l_ground=0.75n pair x16 | **0.7345 (missed)** |

2 of the cells miss their limit.
