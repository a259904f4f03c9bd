Written by make pair-size from signoff sim records/pad_network.toml esd --corner tt, the ground pair of lna_padcap's schematic scaled by the factor in the first column.

Netlists: lna_core and lna_bias and lna_outmatch extracted from their layouts.

| Where | esd_positive_vdd (V) | esd_negative_vdd (V) | esd_positive_vss_in (V) | esd_negative_vss_in (V) | esd_positive_vss_out (V) | esd_negative_vss_out (V) | esd_diode_breakdown | esd_rfout_positive_vss_in (V) | esd_rfout_diode_breakdown |
|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 5 | at most 1 | at most 5 | at most 1 |
| tt pair x1 | 3.059 | **10.11 (missed)** | **12.06 (missed)** | 3.062 | **5.944 (missed)** | **8.075 (missed)** | **1.03 (missed)** | **10.62 (missed)** | 0.7481 |
| tt pair x2 | 3.059 | **7.673 (missed)** | **10.62 (missed)** | 3.062 | **5.944 (missed)** | 4.614 | 0.9077 | **7.612 (missed)** | 0.5357 |
| tt pair x4 | 3.059 | **5.832 (missed)** | **8.899 (missed)** | 3.062 | **5.944 (missed)** | 3.286 | 0.7606 | **5.795 (missed)** | 0.4713 |
| tt pair x6 | 3.059 | **5.203 (missed)** | **8.278 (missed)** | 3.062 | **5.944 (missed)** | 3.066 | 0.7075 | **5.16 (missed)** | 0.4713 |
| tt pair x8 | 3.059 | 4.884 | **7.959 (missed)** | 3.062 | **5.944 (missed)** | 3.062 | 0.6802 | 4.83 | 0.4713 |
| tt pair x16 | 3.059 | 4.379 | **7.465 (missed)** | 3.062 | **5.944 (missed)** | 3.062 | 0.6381 | 4.23 | 0.4713 |

22 of the cells miss their limit.

Peak voltage from vdd to vss_in in the same runs.

Netlists: lna_core and lna_bias and lna_outmatch extracted from their layouts.

| Where | esd_vdd_vss_in_positive_vdd (V) | esd_vdd_vss_in_negative_vdd (V) | esd_vdd_vss_in_positive_vss_in (V) | esd_vdd_vss_in_negative_vss_in (V) | esd_vdd_vss_in_positive_vss_out (V) | esd_vdd_vss_in_negative_vss_out (V) |
|---|---|---|---|---|---|---|
| Limit |  |  |  |  |  |  |
| tt pair x1 | 0.2919 | 10.1 | 9.318 | 0.07627 | 2.848 | 8.069 |
| tt pair x2 | 0.2877 | 7.667 | 7.537 | 0.07434 | 2.848 | 4.669 |
| tt pair x4 | 0.2795 | 5.821 | 5.803 | 0.07078 | 2.848 | 2.883 |
| tt pair x6 | 0.2717 | 5.187 | 5.182 | 0.06756 | 2.848 | 2.267 |
| tt pair x8 | 0.2643 | 4.865 | 4.863 | 0.06464 | 2.848 | 1.953 |
| tt pair x16 | 0.238 | 4.37 | 4.369 | 0.05524 | 2.848 | 1.468 |

0 of the cells miss their limit.

Written by make pair-size from signoff sim records/pad_network.toml sp --corner fast_cold.

Netlists: lna_core and lna_bias and lna_outmatch extracted from their layouts.

| Where | mu_grid | mu_floor |
|---|---|---|
| Limit | at least 1.05 | at least 1.05 |
| fast_cold pair x1 | 1.08 | 1.217 |
| fast_cold pair x2 | 1.079 | 1.217 |
| fast_cold pair x4 | 1.075 | 1.217 |
| fast_cold pair x6 | 1.072 | 1.217 |
| fast_cold pair x8 | **1.003 (missed)** | 1.217 |
| fast_cold pair x16 | **0.7993 (missed)** | 1.096 |

2 of the cells miss their limit.
