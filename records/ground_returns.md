Written by make ground-returns from signoff sim records/ground_returns.toml sp --corner fast_cold over the square of ground returns.

Netlists: lna_core and lna_bias and lna_padcap extracted from their layouts, lna_outmatch as schematics.

| Where | mu | f_mu (GHz) | mu_30g | f_mu_30g (GHz) |
|---|---|---|---|---|
| Limit | at least 1.05 | at least 0 | at least 1.05 | at least 0 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.1n | **1.018 (missed)** | 7.079 | **1.018 (missed)** | 7.079 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.2n | **1.027 (missed)** | 5.495 | **1.027 (missed)** | 5.495 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.3n | **1.037 (missed)** | 4.898 | **1.037 (missed)** | 4.898 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.4n | **1.047 (missed)** | 4.571 | **1.047 (missed)** | 4.571 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.5n | 1.057 | 4.266 | 1.057 | 4.266 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.6n | 1.066 | 4.169 | 1.066 | 4.169 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.7n | 1.075 | 3.981 | 1.075 | 3.981 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.1n l_ground_out=0.75n | 1.079 | 3.981 | 1.079 | 3.981 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.1n | **1.015 (missed)** | 6.918 | **1.015 (missed)** | 6.918 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.2n | **1.023 (missed)** | 5.495 | **1.023 (missed)** | 5.495 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.3n | **1.032 (missed)** | 4.786 | **1.032 (missed)** | 4.786 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.4n | **1.042 (missed)** | 4.467 | **1.042 (missed)** | 4.467 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.5n | 1.052 | 4.266 | 1.052 | 4.266 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.6n | 1.061 | 4.074 | 1.061 | 4.074 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.7n | 1.07 | 3.981 | 1.067 | 29.51 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.2n l_ground_out=0.75n | 1.074 | 3.89 | 1.068 | 29.51 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.1n | **1.012 (missed)** | 6.761 | **1.012 (missed)** | 6.761 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.2n | **1.019 (missed)** | 5.37 | **1.019 (missed)** | 5.37 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.3n | **1.028 (missed)** | 4.786 | **1.028 (missed)** | 4.786 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.4n | **1.038 (missed)** | 4.467 | **1.038 (missed)** | 4.467 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.5n | **1.047 (missed)** | 4.266 | **1.047 (missed)** | 4.266 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.6n | 1.057 | 4.074 | 1.057 | 4.074 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.7n | 1.066 | 3.981 | 1.063 | 29.51 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.3n l_ground_out=0.75n | 1.07 | 3.89 | 1.064 | 29.51 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.1n | **1.009 (missed)** | 6.607 | **1.009 (missed)** | 6.607 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.2n | **1.014 (missed)** | 5.37 | **1.014 (missed)** | 5.37 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.3n | **1.023 (missed)** | 4.786 | **1.023 (missed)** | 4.786 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.4n | **1.032 (missed)** | 4.467 | **1.032 (missed)** | 4.467 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.5n | **1.042 (missed)** | 4.266 | **1.042 (missed)** | 4.266 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.6n | 1.052 | 4.074 | 1.052 | 4.074 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.7n | 1.06 | 3.981 | 1.06 | 3.981 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.4n l_ground_out=0.75n | 1.065 | 3.89 | 1.062 | 29.51 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.1n | **1.004 (missed)** | 6.457 | **1.004 (missed)** | 6.457 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.2n | **1.008 (missed)** | 5.495 | **1.008 (missed)** | 5.495 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.3n | **1.016 (missed)** | 4.786 | **1.016 (missed)** | 4.786 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.4n | **1.026 (missed)** | 4.467 | **1.026 (missed)** | 4.467 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.5n | **1.035 (missed)** | 4.266 | **1.035 (missed)** | 4.266 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.6n | **1.045 (missed)** | 4.074 | **1.045 (missed)** | 4.074 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.7n | 1.053 | 3.981 | 1.053 | 3.981 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.5n l_ground_out=0.75n | 1.057 | 3.981 | 1.057 | 3.981 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.1n | **0.9997 (missed)** | 6.166 | **0.9997 (missed)** | 6.166 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.2n | **0.9992 (missed)** | 5.623 | **0.9992 (missed)** | 5.623 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.3n | **1.007 (missed)** | 5.012 | **1.007 (missed)** | 5.012 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.4n | **1.017 (missed)** | 4.571 | **1.017 (missed)** | 4.571 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.5n | **1.026 (missed)** | 4.365 | **1.026 (missed)** | 4.365 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.6n | **1.035 (missed)** | 4.169 | **1.035 (missed)** | 4.169 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.7n | **1.044 (missed)** | 4.074 | **1.044 (missed)** | 4.074 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.6n l_ground_out=0.75n | **1.047 (missed)** | 3.981 | **1.047 (missed)** | 3.981 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.1n | **0.994 (missed)** | 5.623 | **0.994 (missed)** | 5.623 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.2n | **0.9865 (missed)** | 5.888 | **0.9865 (missed)** | 5.888 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.3n | **0.994 (missed)** | 5.248 | **0.994 (missed)** | 5.248 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.4n | **1.004 (missed)** | 4.786 | **1.004 (missed)** | 4.786 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.5n | **1.013 (missed)** | 4.467 | **1.013 (missed)** | 4.467 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.6n | **1.022 (missed)** | 4.266 | **1.022 (missed)** | 4.266 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.7n | **1.03 (missed)** | 4.074 | **1.03 (missed)** | 4.074 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.7n l_ground_out=0.75n | **1.034 (missed)** | 4.074 | **1.034 (missed)** | 4.074 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.1n | **0.9907 (missed)** | 5.495 | **0.9907 (missed)** | 5.495 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.2n | **0.9788 (missed)** | 5.888 | **0.9788 (missed)** | 5.888 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.3n | **0.9846 (missed)** | 5.37 | **0.9846 (missed)** | 5.37 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.4n | **0.995 (missed)** | 4.898 | **0.995 (missed)** | 4.898 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.5n | **1.005 (missed)** | 4.571 | **1.005 (missed)** | 4.571 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.6n | **1.014 (missed)** | 4.365 | **1.014 (missed)** | 4.365 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.7n | **1.022 (missed)** | 4.169 | **1.022 (missed)** | 4.169 |
| fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.75n | **1.026 (missed)** | 4.074 | **1.026 (missed)** | 4.074 |

96 of the cells miss their limit.

The lowest mu to 30 GHz is 0.9788 at 5.89 GHz, at fast_cold k_ground={k_ground_limit} l_ground_in=0.75n l_ground_out=0.2n.
