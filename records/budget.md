Written by make budget from records/budget.toml and signoff sim signoff/impadine.toml model --samples 0.

LNA figures come from the Verilog-A model at each corner (`signoff sim signoff/impadine.toml model`). The noise bench's figure on the transistors, from the same run, stands beside the model's, and the cascade uses the model's. The stages behind the LNA are the assumptions below.

| Corner | LNA gain (dB) | LNA NF, model (dB) | LNA NF, noise bench (dB) | LNA IIP3 (dBm) | Receiver gain (dB) | Receiver NF (dB) | Receiver IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 12.94 | 1.53 | 1.57 | -0.29 | 20.94 | 4.23 | -6.98 |
| slow_hot | 11.46 | 2.17 | 2.22 | -0.49 | 19.46 | 5.28 | -5.93 |
| slow_cold | 12.20 | 1.36 | 1.40 | -1.08 | 20.20 | 4.51 | -6.62 |
| fast_cold | 14.33 | 0.99 | 1.02 | -0.97 | 22.33 | 3.32 | -8.24 |

| Stage | Gain (dB) | NF (dB) | IIP3 (dBm) | Source |
|---|---|---|---|---|
| band_filter | -2.0 | 2.0 | none, linear | Assumption of ours: a SAW band filter between 50 ohm ports, taken at 290 K. No reference document gives its loss. |
| mixer | 10.0 | 12.0 | 5.0 | Assumption of ours: an active I/Q mixer of the direct-conversion UMTS path in "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.3, with its figures referred to a 50 ohm RF input. The document gives no mixer figures. |

| Receiver figure | Worst | Where | Target | Target source |
|---|---|---|---|---|
| Noise figure | 5.28 dB | slow_hot | at most 9 dB | "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.2.1, reference sensitivity test case (eq. 2.2) |
| IIP3 | -8.24 dBm | fast_cold | at least -16.9 dBm | "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.2.1, intermodulation test case (eq. 2.5) |

0 of the receiver figures miss their target.
