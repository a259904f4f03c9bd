# Impadine datasheet

Impadine is a low-noise amplifier for the UMTS FDD receive band (2110 to 2170 MHz) on SKY130, delivered as transistor-level IP. It is an inductively degenerated cascode of nfet_01v8 devices. The input match is made by the bond-pad capacitance, a pad-side MIM capacitor and an off-chip gate inductor, chosen together so that the equivalent noise resistance of the whole input is well below that of the bare core. The output drives the 50 ohm input of an off-chip band filter through a capacitive tap. The core and its bias are drawn in Magic. Every inductor and bond pad is a lumped model outside the drawn cells.

Unless a row says otherwise, every figure here comes from ngspice on the extracted layouts of `lna_core` and `lna_bias` (capacitance only) with `lna_padcap` and `lna_outmatch` as schematics, through the board network below. We call this netlist "extracted". signoff's own tables print it as "schematic", because two leaves have no layout.

## Ports and pads

The IP is the SPICE subcircuit `lna` with seven ports, one bond pad each. The pads themselves are not drawn. The netlist holds an estimate of 75 fF for each RF pad, and 180 fF from the input pad's met1 shield to the substrate, all scaled by the corner parameter `pad_scale`.

| Port | Direction | Function | Board connection |
|---|---|---|---|
| `rfin` | input | RF input at M1's gate, DC-coupled, carries the gate bias | Lg of 10.9 nH in series with a 22 pF DC block from the 50 ohm source |
| `rfout` | output | RF output from the capacitive tap, held at 0 V by 1 kohm | 50 ohm input of the band filter |
| `iref` | input | reference current into the bias's diode | 100 uA from the board supply |
| `en` | input | static enable, high is on, CMOS level on vdd | tied high, or a static control line |
| `vdd` | supply | core, cascode gate and bias | 1.7 to 1.9 V through the supply lead |
| `vss_in` | ground | input return of Ls, the input pad, the bias and the cascode gate bypass | own ground lead of about 0.5 nH |
| `vss_out` | ground | output return of the substrate taps, the decoupling and the output tap | own ground lead of about 0.5 nH |

Only `vss_out` taps the substrate. Inside the IP the two grounds are joined by R_gnd (100 ohm) and by the pad shield and well capacitances alone. The pad ring, pad order and ESD protection belong to the chip that places the IP, and were not simulated.

## Operating conditions

| Quantity | Min | Typical | Max |
|---|---|---|---|
| Supply vdd | 1.7 V | 1.8 V | 1.9 V |
| Temperature | -40 C | 27 C | 85 C |
| Reference current into `iref` | | 100 uA | |
| Source and load impedance | | 50 ohm | |
| Band | 2110 MHz | | 2170 MHz |

The four locked corners are tt (tt, 1.8 V, 27 C), slow_hot (ss, 1.7 V, 85 C, res and cap high, `pad_scale` 1.15), slow_cold (ss, 1.7 V, -40 C, res and cap high, `pad_scale` 1.15) and fast_cold (ff, 1.9 V, -40 C, res and cap low, `pad_scale` 0.85).

## Bias and supply current

A 1:1 nmos mirror and a 1:4 low-threshold pmos pre-mirror turn the 100 uA reference into 400 uA for a replica of 13 of M1's 120 fingers, and the replica's gate voltage reaches the pad through R_bias (res_high_po, about 180 kohm extracted). The core therefore runs at about 9.2 times the replica current. The design sum is 3.7 mA for the core, 0.4 mA for the replica and 0.1 mA of reference, about 4.2 mA in all.

With `en` low the core and the mirror are off, and the reference current still flows into its diode. The enable settling time is set by R_bias with the board DC block.

| Corner | vdd plus iref, on | vdd plus iref, en low | Settling after en rises |
|---|---|---|---|
| tt | 4.22 mA | 100.0 uA | 24.2 us |
| slow_hot | 3.95 mA | 100.0 uA | 27.3 us |
| slow_cold | 3.61 mA | 100.0 uA | 26.8 us |
| fast_cold | 4.61 mA | 100.0 uA | 21.2 us |

The figures come from `signoff sim signoff/impadine.toml supply --corner CORNER` on the extracted netlist (at tt with `--samples 0`).

The disabled amplifier's input is no longer matched, so most of the source's power is reflected, and the signal leaks through at about -25 dB.

| Corner | S11 at 2.14 GHz | S21 at 2.14 GHz | S12 at 2.14 GHz | S22 at 2.14 GHz | vdd plus iref |
|---|---|---|---|---|---|
| tt | -2.2 dB | -25.7 dB | -25.6 dB | -10.9 dB | 100.0 uA |
| slow_hot | -2.3 dB | -27.1 dB | -27.0 dB | -15.4 dB | 100.0 uA |
| slow_cold | -2.3 dB | -27.4 dB | -27.2 dB | -16.0 dB | 100.0 uA |
| fast_cold | -2.0 dB | -24.6 dB | -24.4 dB | -7.7 dB | 100.0 uA |

These figures come from `make enable-off`, which runs `signoff sim records/enable_off.toml enable_off --samples 0` (`benches/enable_off.sp`, the board network of every bench with `en` held at 0 V) on the extracted netlist and writes `records/enable_off.md`.

## Board network

Every figure in this datasheet is simulated with this network, and a board must hold it to see them.

| Element | Value | Note |
|---|---|---|
| Gate inductor Lg | 10.9 nH, Q of 30 at 2.14 GHz | one value at every corner |
| DC block | 22 pF | in series with Lg on the source side |
| Supply lead | 1 nH and 0.5 ohm | |
| Ground return of `vss_in` | 0.5 nH and 0.1 ohm | kept apart from `vss_out` |
| Ground return of `vss_out` | 0.5 nH and 0.1 ohm | kept apart from `vss_in` |

The two ground returns must stay separate down to the board's ground plane. The coupling record (`make coupling`) shows how much the split can bear.

- Another 180 fF between the grounds and 60 fF to vdd leave mu at 1.041 or more.
- A join of 100 ohm across the grounds leaves mu at 1.062 or more.
- A join of 10 ohm or 1 ohm across the grounds takes mu to 0.44 to 0.62 near 1.7 to 2.0 GHz at every corner, and S11 to -7.0 dB (10 ohm) and -6.3 dB (1 ohm) at slow_hot.
- Both ground leads at 1 nH take mu to 0.735 at fast_cold.

The last two are listed misses in the project's open items, so a package must keep each ground lead near 0.5 nH and must never join `vss_in` and `vss_out` through a shared lead, plane or substrate tap.

The S-parameters are referred to the source side of the DC block and to the `rfout` pad. The output has no bond wire in the simulation. The noise figure is that of the same two-port from a 50 ohm source at 290 K, with the loss of Lg included.

## First measurement

At tt a first board should see S21 of 15.7 to 15.9 dB across the band and a noise figure of about 1.6 dB at 2.14 GHz, both after de-embedding the cables and connectors up to the DC block. Over the corners S21 at 2.14 GHz is 14.3 to 17.3 dB and the noise figure 1.1 to 2.2 dB. The gain peaks at 2.10 GHz at tt, and between 2.04 GHz (slow_hot) and 2.18 GHz (fast_cold) at the other corners. S22 in the band is -13.0 dB or lower at tt and rises to -8.1 dB at fast_cold, and S12 stays below -24 dB. These figures are extracted and come from the curve runs below (`make datasheet`).

![S11, S21, S12 and S22 from 1 to 4 GHz at the four corners](plots/s_parameters.png)

S-parameters at the four corners, extracted, from `signoff sim records/curves.toml curves_sp --samples 0` (`make datasheet`). The band is shaded.

![Noise figure from 1.8 to 2.5 GHz at the four corners](plots/noise_figure.png)

Noise figure at the four corners, extracted, from `signoff sim records/curves.toml curves_noise --samples 0` (`make datasheet`).

## Results against the specification

Each row below is a row of the specification, at every corner where it applies. The transistor rows come from `signoff run signoff/impadine.toml` on the extracted netlist. The model rows come from the model bench of the same run, with the Verilog-A model fitted at each corner to the extracted netlist of that corner.

| Row | Limit | Netlist | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| S21, lowest in band | 9 dB min | extracted | 15.71 dB | 14.06 dB | 14.86 dB | 17.14 dB |
| S21, lowest of 20 mismatch samples | 9 dB min | extracted | 15.55 dB | 13.85 dB | 14.62 dB | 16.99 dB |
| Noise figure at 2.14 GHz | 4.0 dB max | extracted | 1.63 dB | 2.24 dB | 1.43 dB | 1.10 dB |
| Noise figure at 2.14 GHz, stretch | 3.0 dB max at tt | extracted | 1.63 dB | | | |
| S11, highest in band | -7 dB max | extracted | -15.5 dB | -12.2 dB | -13.9 dB | -12.9 dB |
| Supply current, vdd plus iref | 8.5 mA max at tt | extracted | 4.22 mA | | | |
| Supply current spread, sigma over mean, 20 samples | stretch, no limit | extracted | 3.3% | | | |
| mu, lowest from 10 MHz to 10 GHz | above 1 | extracted | 1.103 | 1.084 | 1.089 | 1.112 |
| Whole-circuit transient gain at 2.14 GHz | 9 dB min | extracted | 15.81 dB | 14.26 dB | 15.05 dB | 17.24 dB |
| IIP3 | -12 dBm min | model | -3.31 dBm | -3.22 dBm | -3.92 dBm | -3.80 dBm |
| Model gain against the transistors at 2.14 GHz | 0.5 dB max | model | 0.072 dB | 0.054 dB | 0.057 dB | 0.091 dB |
| Input P1dB, stretch | -20 dBm min at tt | model | -13.38 dBm | | | |

mu is lowest near 4.4 to 4.9 GHz at every corner. The transient gain row is held at tt alone (`function_tt`) and at every corner (`function`).

## Linearity

The model bench fits a cubic to an extracted single-tone power sweep at each corner, from the lowest powers only, and runs the compression sweep on the fitted model. The transistors compress from the lowest power with no expansion. The model follows them to the input P1dB within 0.21 dB at every corner and compresses faster above it at the slow corners.

| Figure | Netlist | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| IIP3 | model | -3.31 dBm | -3.22 dBm | -3.92 dBm | -3.80 dBm |
| IIP3 of the cubic fitted to the transistors | extracted | -3.19 dBm | -3.27 dBm | -3.97 dBm | -3.49 dBm |
| Input P1dB | model | -13.38 dBm | -12.92 dBm | -13.56 dBm | -13.96 dBm |
| Input P1dB | extracted | -13.31 dBm | -12.73 dBm | -13.35 dBm | -13.98 dBm |
| Noise figure at 2.14 GHz, in the board network | model | 1.58 dB | 2.16 dB | 1.37 dB | 1.06 dB |

The figures come from `signoff sim signoff/impadine.toml model --samples 0`, the same bench as in the sign-off run. The model's noise figure reads 0.04 to 0.08 dB below the noise bench at every corner.

![Gain against available input power, transistors beside the model, at the four corners](plots/compression.png)

Gain against available input power at the four corners, extracted transistors beside the model, from `signoff sim signoff/impadine.toml model --samples 0` (`make datasheet`).

### Two-tone transient

Two equal tones at 2.13 and 2.15 GHz through the whole circuit, extracted, at tt and at -35, -30 and -25 dBm a tone (`make two-tone`, `records/two_tone.md`).

| Quantity | Figure |
|---|---|
| IIP3 where the fitted fundamental and IM3 lines cross, worse product | -5.19 dBm |
| IM3 slope | 3.14 to 3.16 (3.11 to 3.12 at half the time step) |
| IIP3 at each power alone | -2.6 to -3.7 dBm |
| IIP3 from the model at tt | -3.31 dBm |

The IM3 products rise a little faster than the cube of the input, so the crossing of the fitted lines lies 1.88 dB below the model's IIP3, while the intercepts at each power bracket it. A first measurement should expect an IIP3 between -5 and -3 dBm at tt.

![Output power of the fundamental and IM3 against tone power at tt](plots/two_tone.png)

Two-tone points of the extracted transistors at tt (`make two-tone`) beside the lines of the model at tt (`make datasheet`).

### Friis budget

The model's gain, noise figure and IIP3 at each corner are cascaded with a 2 dB band filter and a mixer of 10 dB gain, 12 dB noise figure and +5 dBm IIP3 (`make budget`, `records/budget.md`, where each figure has its source). Both stages behind the amplifier are assumptions, because no reference document gives their figures.

| Corner | Amplifier noise figure, model | Amplifier noise figure, noise bench | Receiver noise figure | Receiver IIP3 |
|---|---|---|---|---|
| tt | 1.58 dB | 1.63 dB | 3.18 dB | -9.84 dBm |
| slow_hot | 2.16 dB | 2.24 dB | 4.08 dB | -8.68 dBm |
| slow_cold | 1.37 dB | 1.43 dB | 3.29 dB | -9.45 dBm |
| fast_cold | 1.06 dB | 1.10 dB | 2.41 dB | -11.06 dBm |

The cascade takes the model's noise figure, which reads 0.04 to 0.08 dB below the noise bench on the transistors of the same run.

The targets of the UMTS FDD receiver, a noise figure of 9 dB and an IIP3 of -16.9 dBm, are met at every corner. A duplexer ahead of the amplifier takes its loss from the noise-figure margin.

## Corners beyond the locked set

The crossings run the sp, noise and supply benches at six corners where process, cap and pad shifts add at the input instead of cancelling (`make crossings`, extracted). Every crossing meets every row. The worst figures are these.

| Row | Limit | Worst | Where |
|---|---|---|---|
| S21, lowest in band | 9 dB min | 14.81 dB | ff, res and cap high, 1.9 V, 85 C |
| S11, highest in band | -7 dB max | -11.76 dB | ff, res and cap high, 1.9 V, 85 C |
| Noise figure at 2.14 GHz | 4.0 dB max | 1.99 dB | ff, res and cap high, 1.9 V, 85 C |
| mu, lowest from 10 MHz to 10 GHz | above 1 | 1.087 | ff, res and cap high, 1.9 V, 85 C |
| Supply current, vdd plus iref | 8.5 mA max | 4.83 mA | ff, res and cap high, 1.9 V, 85 C |

The lowest supply current of the crossings is 3.61 mA, at ss with res and cap low, 1.7 V and -40 C.

## Mismatch

The replica's threshold mismatch moves the core current, and with it the gain. Over 20 fixed-seed samples of the sp bench at each corner, the lowest S21 in band falls by 0.15 to 0.25 dB below the nominal figure (extracted, the mismatch row of `signoff run signoff/impadine.toml` above). The spread of the supply current over 20 samples at tt is in the same table.

## Layout

| Cell | Size | Area | Run |
|---|---|---|---|
| `lna_core` | 193.4 by 178.1 um | 34,440 um^2 | `make layout`, `python3 -m impadine.datasheet` |
| `lna_bias` | 61.0 by 33.7 um | 2,055 um^2 | `make layout`, `python3 -m impadine.datasheet` |

The sizes are the bounding boxes of the GDS cells. Most of `lna_core` is the supply decoupling (6.8 pF of MIM undamped and 41 pF behind 8.2 ohm), and M1 and M2 sit along its lower edge. The two cells are placed side by side at the level above, and the offset that their distance brings is not simulated.

![lna_core layout](plots/lna_core.png)

![lna_bias layout](plots/lna_bias.png)

Main drawing layers of each cell from `build/layout/` (`make layout`), with the port labels, drawn by `make datasheet`. Contacts and vias are left out.
