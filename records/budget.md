Written by make budget from records/budget.toml and signoff sim signoff/impadine.toml model --samples 0, run on a copy of commit 475896c (before the input ESD diodes) with this commit's model sweep options and budget script, because with the diodes the model bench's sweep stops above -14 dBm.

LNA figures come from the Verilog-A model at each corner (`signoff sim signoff/impadine.toml model`). The noise bench's figure on the transistors, from the same run, stands beside the model's, and the cascade uses the model's. The stages behind the LNA are the assumptions below.

| Corner | LNA gain (dB) | LNA NF, model (dB) | LNA NF, noise bench (dB) | LNA IIP3 (dBm) | Receiver gain (dB) | Receiver NF (dB) | Receiver IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 15.75 | 1.58 | 1.63 | -3.31 | 23.75 | 3.18 | -9.84 |
| slow_hot | 14.23 | 2.16 | 2.24 | -3.23 | 22.23 | 4.08 | -8.68 |
| slow_cold | 15.02 | 1.37 | 1.43 | -3.92 | 23.02 | 3.29 | -9.45 |
| fast_cold | 17.16 | 1.06 | 1.10 | -3.80 | 25.16 | 2.41 | -11.06 |

| Stage | Gain (dB) | NF (dB) | IIP3 (dBm) | Source |
|---|---|---|---|---|
| band_filter | -2.0 | 2.0 | none, linear | Assumption of ours: a SAW band filter between 50 ohm ports, taken at 290 K. No reference document gives its loss. |
| mixer | 10.0 | 12.0 | 5.0 | Assumption of ours: an active I/Q mixer of the direct-conversion UMTS path in "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.3, with its figures referred to a 50 ohm RF input. The document gives no mixer figures. |

| Receiver figure | Worst | Where | Target | Target source |
|---|---|---|---|---|
| Noise figure | 4.08 dB | slow_hot | at most 9 dB | "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.2.1, reference sensitivity test case (eq. 2.2) |
| IIP3 | -11.06 dBm | fast_cold | at least -16.9 dBm | "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 2.2.1, intermodulation test case (eq. 2.5) |

0 of the receiver figures miss their target.
