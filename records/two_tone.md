Written by make two-tone from signoff sim records/two_tone.toml two_tone --corner tt at tone powers of -35,-30,-25 dBm and with tone_scale=0, and signoff sim signoff/impadine.toml model --corner tt.

Netlists: lna_core and lna_bias and lna_padcap and lna_outmatch extracted from their layouts.

Two equal tones at 2.13 and 2.15 GHz at tt, with the fundamentals and the third-order products taken by Fourier over the last 100 ns common period of each run, after 10 ns of settling. The bias that iref sets through R_bias has a time constant of 4.3 us, so a shift of the bias by rectification has not built up within the run. The pad drift is the pad's average over the last 10 ns of the window less that over its first 10 ns.

| Tone power (dBm) | 2.13 GHz out (dBm) | 2.15 GHz out (dBm) | IM3 at 2.11 GHz (dBm) | IM3 at 2.17 GHz (dBm) | IIP3 at this power alone, 2.11 / 2.17 GHz (dBm) | Pad drift, 64 / 128 steps a cycle (uV) |
|---|---|---|---|---|---|---|
| -35.01 | -21.94 | -21.97 | -91.95 | -91.43 | -0.00 / -0.28 | 1.3 / 1.1 |
| -30.01 | -16.96 | -16.99 | -76.76 | -76.23 | -0.11 / -0.39 | 1.5 / 1.9 |
| -25.01 | -12.01 | -12.04 | -61.47 | -60.94 | -0.28 / -0.56 | 1.9 / 1.9 |

The IIP3 is read from lines of slope 1 and 3 through the fundamental and the product at the lowest tone power (-35.01 dBm), for each product. The crossing of freely fitted lines is given beside it for comparison.

| IIP3 (dBm) | Steps a cycle | 2.11 GHz product | 2.17 GHz product | Worse |
|---|---|---|---|---|
| Slope 1 and 3 at the lowest power | 64 | -0.00 | -0.28 | -0.28 |
| Slope 1 and 3 at the lowest power | 128 | 0.05 | -0.25 | -0.25 |
| Crossing of the fitted lines | 64 | -0.93 | -1.22 | -1.22 |
| Crossing of the fitted lines | 128 | -1.03 | -1.25 | -1.25 |

| Product | Steps a cycle | Fundamental slope | IM3 slope |
|---|---|---|---|
| 2.11 GHz, with the 2.13 GHz tone | 64 | 0.993 | 3.048 |
| 2.11 GHz, with the 2.13 GHz tone | 128 | 0.993 | 3.057 |
| 2.17 GHz, with the 2.15 GHz tone | 64 | 0.993 | 3.049 |
| 2.17 GHz, with the 2.15 GHz tone | 128 | 0.993 | 3.052 |

An IM3 slope above 3 puts the crossing of the fitted lines below the intercept at the lowest power.

| Figure | Value (dBm) | Netlist |
|---|---|---|
| IIP3 from the two tones, worse product (2.17 GHz), 64 steps a cycle | -0.28 | extracted cells |
| IIP3 from the model | -0.29 | model |
| Two tones less model | 0.01 | |

The largest change of a product level from 64 to 128 steps a cycle is 0.10 dB (2.11 GHz at -35.0 dBm), and the IIP3 at the lowest power moves 0.06 dB.

The same deck with both tones off (`tt tone_scale=0.0`) shows whether the pad's DC holds over the window without drive.

| Run | Pad average, first 10 ns (mV) | Pad average, last 10 ns (mV) | Drift (uV) |
|---|---|---|---|
| No tone | 804.899 | 804.899 | 0.0 |

0 failures.
