Written by make two-tone from signoff sim records/two_tone.toml two_tone --corner tt at tone powers of -35,-30,-25 dBm, and signoff sim signoff/impadine.toml model --corner tt.

Netlists: lna_core and lna_bias extracted from their layouts, lna_padcap and lna_outmatch as schematics.

Two equal tones at 2.13 and 2.15 GHz at tt, with the fundamentals and the third-order products taken by Fourier over the last 100 ns common period of each run, after 10 ns of settling. The bias that iref sets through R_bias has a time constant of 4.3 us, so a shift of the bias by rectification has not built up within the run.

| Tone power (dBm) | 2.13 GHz out (dBm) | 2.15 GHz out (dBm) | IM3 at 2.11 GHz (dBm) | IM3 at 2.17 GHz (dBm) | IIP3 at this power alone, 2.11 / 2.17 GHz (dBm) |
|---|---|---|---|---|---|
| -35.01 | -19.17 | -19.23 | -83.98 | -83.38 | -2.60 / -2.93 |
| -30.01 | -14.20 | -14.26 | -68.39 | -67.93 | -2.91 / -3.17 |
| -25.01 | -9.30 | -9.36 | -52.38 | -51.97 | -3.47 / -3.70 |

| Product | Steps a cycle | Fundamental slope | IM3 slope | IIP3 where the fitted lines cross (dBm) |
|---|---|---|---|---|
| 2.11 GHz, with the 2.13 GHz tone | 64 | 0.987 | 3.160 | -5.14 |
| 2.11 GHz, with the 2.13 GHz tone | 128 | 0.988 | 3.120 | -4.68 |
| 2.17 GHz, with the 2.15 GHz tone | 64 | 0.987 | 3.141 | -5.19 |
| 2.17 GHz, with the 2.15 GHz tone | 128 | 0.987 | 3.106 | -4.80 |

An IM3 slope above 3 puts the crossing of the fitted lines below the intercepts at each power alone.

| Figure | Value (dBm) | Netlist |
|---|---|---|
| IIP3 from the two tones, worse product, 64 steps a cycle | -5.19 | extracted core and bias |
| IIP3 from the model | -3.31 | model |
| Two tones less model | -1.88 | |

The largest change of a product level from 64 to 128 steps a cycle is 0.25 dB (2.17 GHz at -35.0 dBm).

0 failures.
