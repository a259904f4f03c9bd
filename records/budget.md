Written by make budget from records/budget.toml and signoff sim signoff/impadine.toml model --samples 0.

LNA figures come from the Verilog-A model at each corner (`signoff sim signoff/impadine.toml model`). The noise bench's figure on the transistors, from the same run, stands beside the model's, and the cascade uses the model's. The stages behind the LNA are the assumptions below.

| Corner | LNA gain (dB) | LNA NF, model (dB) | LNA NF, noise bench (dB) | LNA IIP3 (dBm) | Receiver gain (dB) | Receiver NF (dB) | Receiver IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 14.09 | 1.58 | 1.63 | -2.48 | 22.09 | 3.76 | -8.38 |
| slow_hot | 12.78 | 2.21 | 2.29 | -2.63 | 20.78 | 4.68 | -7.49 |
| slow_cold | 13.53 | 1.39 | 1.44 | -3.47 | 21.53 | 3.88 | -8.28 |
| fast_cold | 15.35 | 1.03 | 1.07 | -2.82 | 23.35 | 2.95 | -9.42 |

| Stage | Gain (dB) | NF (dB) | IIP3 (dBm) | Source |
|---|---|---|---|---|
| band_filter | -2.0 | 2.0 | none, linear | Assumption of ours: a SAW band filter between 50 ohm ports, taken at 290 K. No reference document gives its loss. |
| mixer | 10.0 | 12.0 | 5.0 | Assumption of ours: an active I/Q mixer of the direct-conversion UMTS path in "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.3, with its figures referred to a 50 ohm RF input. The document gives no mixer figures. |

| Receiver figure | Worst | Where | Target | Target source |
|---|---|---|---|---|
| Noise figure | 4.68 dB | slow_hot | at most 9 dB | "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.2.1, reference sensitivity test case (eq. 2.2) |
| IIP3 | -9.42 dBm | fast_cold | at least -16.9 dBm | "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.2.1, intermodulation test case (eq. 2.5) |

0 of the receiver figures miss their target.
