Written by make two-tone from signoff sim records/two_tone.toml two_tone --corner tt at tone powers of -35,-30,-25 dBm and with tone_scale=0, and signoff sim signoff/impadine.toml model --corner tt.

Netlists: lna_core and lna_bias extracted from their layouts, lna_padcap and lna_outmatch as schematics.

Two equal tones at 2.13 and 2.15 GHz at tt, with the fundamentals and the third-order products taken by Fourier over the last 100 ns common period of each run, after 10 ns of settling. The bias that iref sets through R_bias has a time constant of 4.3 us, so a shift of the bias by rectification has not built up within the run. The pad drift is the pad's average over the last 10 ns of the window less that over its first 10 ns.

| Tone power (dBm) | 2.13 GHz out (dBm) | 2.15 GHz out (dBm) | IM3 at 2.11 GHz (dBm) | IM3 at 2.17 GHz (dBm) | IIP3 at this power alone, 2.11 / 2.17 GHz (dBm) | Pad drift, 64 / 128 steps a cycle (uV) |
|---|---|---|---|---|---|---|
| -35.01 | -19.78 | -19.86 | -84.59 | -84.19 | -2.60 / -2.84 | 2.0 / 10.3 |
| -30.01 | -14.81 | -14.89 | -69.30 | -68.94 | -2.76 / -2.98 | 2.6 / 20.4 |
| -25.01 | -9.90 | -9.99 | -53.69 | -53.37 | -3.11 / -3.32 | 5.4 / 32.2 |

The IIP3 is read from lines of slope 1 and 3 through the fundamental and the product at the lowest tone power (-35.01 dBm), for each product. The crossing of freely fitted lines is given beside it for comparison.

| IIP3 (dBm) | Steps a cycle | 2.11 GHz product | 2.17 GHz product | Worse |
|---|---|---|---|---|
| Slope 1 and 3 at the lowest power | 64 | -2.60 | -2.84 | -2.84 |
| Slope 1 and 3 at the lowest power | 128 | -2.45 | -2.69 | -2.69 |
| Crossing of the fitted lines | 64 | -4.14 | -4.27 | -4.27 |
| Crossing of the fitted lines | 128 | -4.40 | -4.52 | -4.52 |

| Product | Steps a cycle | Fundamental slope | IM3 slope |
|---|---|---|---|
| 2.11 GHz, with the 2.13 GHz tone | 64 | 0.988 | 3.090 |
| 2.11 GHz, with the 2.13 GHz tone | 128 | 0.988 | 3.116 |
| 2.17 GHz, with the 2.15 GHz tone | 64 | 0.987 | 3.083 |
| 2.17 GHz, with the 2.15 GHz tone | 128 | 0.987 | 3.109 |

An IM3 slope above 3 puts the crossing of the fitted lines below the intercept at the lowest power.

| Figure | Value (dBm) | Netlist |
|---|---|---|
| IIP3 from the two tones, worse product (2.17 GHz), 64 steps a cycle | -2.84 | extracted core and bias |
| IIP3 from the model | missing | model |
| Two tones less model | missing | |

The largest change of a product level from 64 to 128 steps a cycle is 0.29 dB (2.11 GHz at -35.0 dBm), and the IIP3 at the lowest power moves 0.15 dB.

The same deck with both tones off (`tt tone_scale=0.0`) shows whether the pad's DC holds over the window without drive.

| Run | Pad average, first 10 ns (mV) | Pad average, last 10 ns (mV) | Drift (uV) |
|---|---|---|---|
| No tone | 804.907 | 804.907 | 0.0 |

1 failure.
- model IIP3 missing: no model figures build/signoff/two_tone.model/spec/model/tt/model.json
