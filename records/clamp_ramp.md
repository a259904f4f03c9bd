Written by make clamp-ramp from signoff sim records/clamp_ramp.toml clamp_ramp --samples 0 --at t_ramp=100n,1u,3u,5u.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | ramp_peak (mA) |
|---|---|
| Limit |  |
| tt t_ramp=100n | 434.9 |
| tt t_ramp=1u | 430.6 |
| tt t_ramp=3u | 0.07189 |
| tt t_ramp=5u | 0.005246 |
| slow_hot t_ramp=100n | 347.3 |
| slow_hot t_ramp=1u | 346.8 |
| slow_hot t_ramp=3u | 93 |
| slow_hot t_ramp=5u | 0.05728 |
| slow_cold t_ramp=100n | 396.5 |
| slow_cold t_ramp=1u | 380.3 |
| slow_cold t_ramp=3u | 0.003715 |
| slow_cold t_ramp=5u | 0.001511 |
| fast_cold t_ramp=100n | 558.9 |
| fast_cold t_ramp=1u | 307.3 |
| fast_cold t_ramp=3u | 0.009618 |
| fast_cold t_ramp=5u | 0.001841 |

0 of the cells miss their limit.
