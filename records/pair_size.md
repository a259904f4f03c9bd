Written by make pair-size from signoff sim records/pad_network.toml esd --corner tt, the ground pair of lna_padcap's schematic scaled by the factor in the first column.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | esd_positive_vdd (V) | esd_negative_vdd (V) | esd_positive_vss_in (V) | esd_negative_vss_in (V) | esd_positive_vss_out (V) | esd_negative_vss_out (V) | esd_diode_breakdown |
|---|---|---|---|---|---|---|---|
| Limit | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 1 |
| tt pair x1 | 3.059 | **10.11 (missed)** | **12.06 (missed)** | 3.062 | **5.944 (missed)** | **8.075 (missed)** | **1.03 (missed)** |
| tt pair x2 | 3.059 | **7.673 (missed)** | **10.62 (missed)** | 3.062 | **5.944 (missed)** | 4.613 | 0.9077 |
| tt pair x4 | 3.059 | **5.831 (missed)** | **8.899 (missed)** | 3.062 | **5.944 (missed)** | 3.286 | 0.7606 |
| tt pair x6 | 3.059 | **5.203 (missed)** | **8.278 (missed)** | 3.062 | **5.944 (missed)** | 3.066 | 0.7075 |
| tt pair x8 | 3.059 | 4.884 | **7.959 (missed)** | 3.062 | **5.944 (missed)** | 3.062 | 0.6803 |
| tt pair x16 | 3.059 | 4.379 | **7.465 (missed)** | 3.062 | **5.944 (missed)** | 3.062 | 0.6381 |

18 of the cells miss their limit.

Peak voltage from vdd to vss_in in the same runs.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | esd_vdd_vss_in_positive_vdd (V) | esd_vdd_vss_in_negative_vdd (V) | esd_vdd_vss_in_positive_vss_in (V) | esd_vdd_vss_in_negative_vss_in (V) | esd_vdd_vss_in_positive_vss_out (V) | esd_vdd_vss_in_negative_vss_out (V) |
|---|---|---|---|---|---|---|
| Limit |  |  |  |  |  |  |
| tt pair x1 | 0.2917 | 10.1 | 9.318 | 0.07641 | 2.848 | 8.068 |
| tt pair x2 | 0.2874 | 7.667 | 7.537 | 0.07451 | 2.848 | 4.669 |
| tt pair x4 | 0.2793 | 5.821 | 5.803 | 0.07099 | 2.848 | 2.882 |
| tt pair x6 | 0.2715 | 5.187 | 5.182 | 0.0678 | 2.848 | 2.267 |
| tt pair x8 | 0.2642 | 4.865 | 4.863 | 0.06491 | 2.848 | 1.953 |
| tt pair x16 | 0.238 | 4.37 | 4.37 | 0.05556 | 2.848 | 1.468 |

0 of the cells miss their limit.

Written by make pair-size from signoff sim records/pad_network.toml sp --corner fast_cold.

Netlists: lna_core and lna_bias extracted from their layouts, lna_outmatch as schematics.

| Where | mu_grid | mu_floor |
|---|---|---|
| Limit | at least 1.05 | at least 1.05 |
| fast_cold pair x1 | 1.106 | 1.232 |
| fast_cold pair x2 | 1.104 | 1.232 |
| fast_cold pair x4 | 1.1 | 1.232 |
| fast_cold pair x6 | 1.06 | 1.232 |
| fast_cold pair x8 | **0.9934 (missed)** | 1.232 |
| fast_cold pair x16 | **0.7984 (missed)** | 1.096 |

2 of the cells miss their limit.
