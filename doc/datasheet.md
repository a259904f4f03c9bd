# Impadine datasheet

Impadine is a low-noise amplifier for the UMTS FDD receive band (2110 to 2170 MHz) on SKY130, delivered as transistor-level IP. It is an inductively degenerated cascode of nfet_01v8 devices. The input match is made by the bond-pad capacitance, the input's ESD diodes and an off-chip gate inductor, chosen together so that the equivalent noise resistance of the whole input is well below that of the bare core. The output drives the 50 ohm input of an off-chip band filter through a capacitive tap. Both RF pads carry ESD diodes. The core, its bias, the input pad network and the output tap are drawn in Magic. Every inductor and bond pad is a lumped model outside the drawn cells.

Unless a row says otherwise, every figure here comes from ngspice on the extracted layouts of `lna_core`, `lna_bias`, `lna_padcap` and `lna_outmatch` (capacitance only, with the resistor heads and diode series resistance that the project adds), through the board network below. We call this netlist "extracted".

## Ports and pads

The IP is the SPICE subcircuit `lna` with seven ports, one bond pad each. The pads themselves are not drawn. The netlist holds an estimate of 75 fF for each RF pad, and 180 fF from the input pad's met1 shield to the substrate, all scaled by the corner parameter `pad_scale`.

| Port | Direction | Function | Board connection |
|---|---|---|---|
| `rfin` | input | RF input at M1's gate, DC-coupled, carries the gate bias, protected by two diodes | Lg of 9.4 nH in series with a 22 pF DC block from the 50 ohm source |
| `rfout` | output | RF output from the capacitive tap, held at 0 V by 430 ohm, protected by two diodes | 50 ohm input of the band filter |
| `iref` | input | reference current into the bias's diode | 100 uA from the board supply |
| `en` | input | static enable, high is on, CMOS level on vdd | tied high, or a static control line |
| `vdd` | supply | core, cascode gate, bias and the up diodes of both RF pads | 1.7 to 1.9 V through the supply lead |
| `vss_in` | ground | input return of Ls, the input pad and its down diode, the bias, the core's p-well and the cascode gate bypass | own ground lead of 0.1 to 0.75 nH |
| `vss_out` | ground | output return of the substrate taps, the decoupling, the output tap and its down diode | own ground lead of 0.1 to 0.75 nH |

Only `vss_out` taps the substrate. Inside the IP the two grounds are joined by R_gnd (100 ohm), by an anti-parallel pair of diodes, and by the pad shield and well capacitances. The pad ring, pad order and the ring's supply clamp belong to the chip that places the IP. The IP assumes one of the kit's 1.8 V clamps, `sky130_fd_io__top_lvclamp`, from vdd to `vss_out`, with no bus resistance between it and the IP's pads, and a supply ramp of 5 us or slower. Through the board's supply lead the clamp drew 0.35 to 0.56 A on a 100 ns ramp, still 93 mA at slow_hot on a 3 us ramp, and 57 uA or less at 5 us (`make clamp-ramp`, `records/clamp_ramp.md`, the kit's clamp alone at the four corners).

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
| tt | 4.14 mA | 100.0 uA | 24.3 us |
| slow_hot | 3.88 mA | 100.0 uA | 27.3 us |
| slow_cold | 3.55 mA | 100.0 uA | 26.8 us |
| fast_cold | 4.50 mA | 100.0 uA | 21.2 us |

The figures come from `signoff sim signoff/impadine.toml supply --samples 0 --corner tt,slow_hot,slow_cold,fast_cold` on the four drawn cells extracted, and are those of the merged core before the output's diodes to the last digit shown.

The disabled amplifier's input is no longer matched, so most of the source's power is reflected, and the signal leaks through at about -31 to -33 dB.

| Corner | S11 at 2.14 GHz | S21 at 2.14 GHz | S12 at 2.14 GHz | S22 at 2.14 GHz | vdd plus iref |
|---|---|---|---|---|---|
| tt | -2.3 dB | -32.2 dB | -32.5 dB | -8.7 dB | 100.0 uA |
| slow_hot | -2.4 dB | -33.0 dB | -33.5 dB | -10.5 dB | 100.0 uA |
| slow_cold | -2.4 dB | -33.0 dB | -33.3 dB | -11.0 dB | 100.0 uA |
| fast_cold | -2.1 dB | -30.8 dB | -30.8 dB | -6.3 dB | 100.0 uA |

These figures come from `make enable-off`, which runs `signoff sim records/enable_off.toml enable_off --samples 0` (`benches/enable_off.sp`, the board network of every bench with `en` held at 0 V) on the extracted netlist and writes `records/enable_off.md`.

## ESD protection

The input pad carries two diodes and the grounds a diode pair, all in `lna_padcap`. Each diode's series resistance is that of the contacts and diffusion of its drawn stripes at tt, from the schematic's expressions, and its capacitance is that of the kit's card at the gate bias of tt (0.80 V at the pad), from a one-diode ngspice deck run outside the project.

| Diode | Kit device | Between | Drawn | Area | Series resistance | Capacitance at tt |
|---|---|---|---|---|---|---|
| D_down | sky130_fd_pr__diode_pw2nd_05v5 | `vss_in` (anode) and `rfin`, in a p-well over deep n-well | 4 stripes of 0.45 by 20 um | 36 um^2 | 1.55 ohm | 41 fF |
| D_up | sky130_fd_pr__diode_pd2nw_05v5 | `rfin` (anode) and vdd | 4 stripes of 0.63 by 20 um | 50.4 um^2 | 1.52 ohm | 40 fF |
| Ground pair, each way | sky130_fd_pr__diode_pd2nw_05v5 | `vss_in` and `vss_out`, in n-well islands | 1 stripe of 0.63 by 20 um | 12.6 um^2 | 5.78 ohm | 13 fF at 0 V |

With 41 fF of wiring the cell holds 122 fF at the pad at tt, which the input match takes in. The series resistance leaves out about 0.1 ohm of metal and the well between each stripe and its taps (1.0 um at the pad's stripes, 0.5 um in the pair), which we take as flooded by the zap's carriers. At the wells' low-injection sheets every zap would read 12 to 29 V (`make well-resistance`), so every figure below rests on that assumption. The kit's cards state no current rating for these diodes.

The HBM bench (`benches/esd.sp`) drives the standard 2 kV waveform (1.33 A peak, 4.4 ns rise from 10 to 90%, 150 ns decay) into `rfin` of the unpowered chip against one pin, the others floating, for 300 ns. The pad ring's clamp is the kit's `sky130_fd_io__top_lvclamp` from vdd to `vss_out`, with the junction areas of its fingers supplied (2.87 V at 1.33 A at tt). Each zap's figure is the largest peak from any MOS gate to its drain, source or body, over every transistor of the extracted netlists (`impadine/hbm.py`). Its limit is 5.0 V, our limit for the 1.8 V gate oxide under a 150 ns pulse, because the kit documents none. A second row holds the largest reverse voltage on a pad diode at or under its card's breakdown voltage (11.7 V for the n+ to p-well card and 12.64 V for the p+ to n-well one at tt, lower at ss).

| Zap at `rfin` | Limit | tt | slow_hot | slow_cold | fast_cold | Worst oxide |
|---|---|---|---|---|---|---|
| Positive against vdd | 5.0 V max | 3.06 V | 4.16 V | 4.38 V | 1.98 V | M1, gate to source |
| Negative against vdd | 5.0 V max | 10.11 V, missed | 10.31 V, missed | 10.18 V, missed | 6.74 V, missed | bias output pmos, gate to drain |
| Positive against `vss_in` | 5.0 V max | 12.06 V, missed | 11.77 V, missed | 11.76 V, missed | 8.63 V, missed | M1, gate to body |
| Negative against `vss_in` | 5.0 V max | 3.06 V | 4.22 V | 4.32 V | 1.90 V | M1, gate to source or body |
| Positive against `vss_out` | 5.0 V max | 5.94 V, missed | 7.35 V, missed | 7.14 V, missed | 4.55 V | M1, gate to source |
| Negative against `vss_out` | 5.0 V max | 8.07 V, missed | 9.14 V, missed | 9.05 V, missed | 3.92 V | bias output pmos, gate to drain |
| Pad diode reverse voltage over breakdown | 1 max | 1.03, missed | 1.15, missed | 1.15, missed | 0.64 | D_down (positive, `vss_in`), D_up (negative, vdd) |

Extracted, from the `esd` bench of `signoff run signoff/impadine.toml`. The IP holds 5.0 V on every oxide at 2 kV HBM against vdd in positive polarity and against `vss_in` in negative polarity. Against vdd in negative polarity and against `vss_out` in both, the zap crosses the ground pair or the up diode with the clamp, and the IP does not hold 2 kV. All misses are listed in the project's open items.

The ground pair sets the trade. With the pair alone scaled on the schematic pad network at tt (`make pair-size`, `records/pair_size.md`), eight times the drawn size holds both negative zaps that cross it (4.88 and 3.06 V), but the lowest mu over the board's square of returns then falls to 1.00 at fast_cold. The positive zap against `vss_in` still reads 7.47 V at sixteen times.

### Output pad

The output pad carries two p+ to n-well diodes in `lna_outmatch`, drawn with the stripes of the input's up diode. `rfout` sits at 0 V, held by the 430 ohm leak, so the down diode is p+ on `vss_out` in an n-well island on `rfout`. An n+ to p-well diode there would pass 0.1 V forward under the output swing, where the kit's n+ card's sidewall charge steps and stopped the transistors' power sweep. Capacitances are those of the kit's cards at 0 V on `rfout`, from a one-diode ngspice deck run outside the project. C2 gives back what the diodes and the island bring.

| Diode | Kit device | Between | Drawn | Area | Series resistance | Capacitance at tt |
|---|---|---|---|---|---|---|
| D_down | sky130_fd_pr__diode_pd2nw_05v5 | `vss_out` (anode) and `rfout`, in an n-well island on `rfout` | 4 stripes of 0.63 by 20 um | 50.4 um^2 | 1.52 ohm | 54 fF, and 74 fF of island and wiring from `rfout` to `vss_out` |
| D_up | sky130_fd_pr__diode_pd2nw_05v5 | `rfout` (anode) and vdd | 4 stripes of 0.63 by 20 um | 50.4 um^2 | 1.52 ohm | 35 fF |

The zaps at `rfout` are those at `rfin`, with `rfin` floating. Each is judged on every gate oxide and on every pad diode of both pads.

| Zap at `rfout` | Limit | tt | slow_hot | slow_cold | fast_cold | Worst oxide |
|---|---|---|---|---|---|---|
| Positive against vdd | 5.0 V max | 0.69 V | 0.58 V | 0.78 V | 0.75 V | M2, gate to body |
| Negative against vdd | 5.0 V max | 2.77 V | 3.14 V | 2.64 V | 2.39 V | bias output pmos, gate to drain |
| Positive against `vss_in` | 5.0 V max | 10.49 V, missed | 13.82 V, missed | 13.63 V, missed | 6.53 V, missed | bias output pmos, gate to drain |
| Negative against `vss_in` | 5.0 V max | 1.86 V | 1.90 V | 2.16 V | 1.56 V | M2, gate to body |
| Positive against `vss_out` | 5.0 V max | 2.76 V | 3.11 V | 2.63 V | 2.38 V | bias output pmos, gate to drain |
| Negative against `vss_out` | 5.0 V max | 0.47 V | 0.42 V | 0.54 V | 0.53 V | M2, gate to drain |
| Pad diode reverse voltage over breakdown | 1 max | 0.72 | 0.98 | 0.99 | 0.42 | the input's D_up (positive, `vss_in`) |

Extracted, from the `esd` bench of `signoff run signoff/impadine.toml`. The output holds 5.0 V on every oxide at 2 kV HBM except positive against `vss_in`, where the zap crosses the output's up diode, the clamp and the ground pair in series. A pair six times the drawn size would bring that zap to about 5.2 V at tt and eight times below 5 V, at the cost of mu over the square of returns (`records/pair_size.md`).

## Board network

Every figure in this datasheet is simulated with this network, and a board must hold it to see them.

| Element | Value | Note |
|---|---|---|
| Gate inductor Lg | 9.4 nH, Q of 30 at 2.14 GHz | one value at every corner |
| DC block | 22 pF | in series with Lg on the source side |
| Supply lead | 1 nH and 0.5 ohm | |
| Ground return of `vss_in` | 0.5 nH and 0.1 ohm | kept apart from `vss_out`, 0.1 to 0.75 nH |
| Ground return of `vss_out` | 0.5 nH and 0.1 ohm | kept apart from `vss_in`, 0.1 to 0.75 nH |
| Coupling of the two ground returns | 0 | at most 0.3 |

The two ground returns must stay separate down to the board's ground plane. Each may lie anywhere from 0.1 to 0.75 nH, independently of the other, with a coupling coefficient between the two bond wires of up to 0.3. The square holds mu above 1 at the four locked corners. At ff with res and cap high it does not: long returns with little coupling take mu below 1 near the top of the square. The sp bench checks that square in every run, at 50 cases (each return at 0.1, 0.2, 0.3, 0.5 and 0.75 nH, the coupling at 0 and at 0.3), and project rows hold mu at 1.05 or more at every corner at the square's corners and at its lowest case, and at 1.0 or more up to 30 GHz with both returns at 0.75 nH. A recorded sweep of the square in 0.1 nH steps at fast_cold (`make ground-returns`, `records/ground_returns.md`) finds its worst point. The coupling record (`make coupling`) shows how much more the split can bear.

- Another 180 fF between the grounds and 60 fF to vdd leave mu at 1.145 or more, and another 250 fF, twice the estimate with the ground pair and the pad network's wiring, at 1.080 or more.
- A join of 100 ohm across the grounds leaves mu at 1.212 or more, and joins of 10 ohm and 1 ohm at 1.061 and 1.025 or more (the latter a listed miss of the project's 1.05), though S11 then rises to -8.9 dB at slow_hot.
- Both ground leads at 1 nH take mu to 0.75 to 0.91 at every corner, a listed miss in the project's open items.

A package must still never join `vss_in` and `vss_out` through a shared lead, plane or substrate tap, because the joins above cost the input match.

The S-parameters are referred to the source side of the DC block and to the `rfout` pad. The output has no bond wire in the simulation. The noise figure is that of the same two-port from a 50 ohm source at 290 K, with the loss of Lg included.

## First measurement

At tt a first board should see S21 of 13.0 to 13.1 dB across the band and a noise figure of about 1.6 dB at 2.14 GHz, both after de-embedding the cables and connectors up to the DC block. Over the corners S21 at 2.14 GHz is 11.6 to 14.4 dB and the noise figure 1.0 to 2.2 dB. The gain peaks at 2.115 GHz at tt, and between 2.05 GHz (slow_hot) and 2.19 GHz (fast_cold) at the other corners. The extraction counts about 4.6% more capacitance across the tap's two MIMs than the kit's card holds, so silicon should peak about 20 MHz higher. S22 in the band is -10.9 dB or lower at tt and rises to -8.3 dB at fast_cold, because R_c2 spoils the tap's Q. These figures are extracted and come from the sp bench and the curve runs below (`make datasheet`).

![S11, S21, S12 and S22 from 1 to 4 GHz at the four corners](plots/s_parameters.png)

S-parameters at the four corners, extracted, from `signoff sim records/curves.toml curves_sp --samples 0` (`make datasheet`). The band is shaded.

![Noise figure from 1.8 to 2.5 GHz at the four corners](plots/noise_figure.png)

Noise figure at the four corners, extracted, from `signoff sim records/curves.toml curves_noise --samples 0` (`make datasheet`).

## Results against the specification

Each row below is a row of the specification, at every corner where it applies. The transistor rows come from `signoff run signoff/impadine.toml` on the extracted netlist. The model rows come from the model bench of the same run, with the Verilog-A model fitted at each corner to the extracted netlist of that corner.

| Row | Limit | Netlist | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| S21, lowest in band | 9 dB min | extracted | 13.00 (12.94) dB | 11.46 (11.38) dB | 12.20 (12.12) dB | 14.33 (14.29) dB |
| S21, lowest of 20 mismatch samples | 9 dB min | extracted | 12.88 (12.81) dB | 11.32 (11.25) dB | 12.04 (11.95) dB | 14.20 (14.16) dB |
| Noise figure at 2.14 GHz | 4.0 dB max | extracted | 1.57 (1.57) dB | 2.22 (2.22) dB | 1.40 (1.40) dB | 1.02 (1.02) dB |
| Noise figure at 2.14 GHz, stretch | 3.0 dB max at tt | extracted | 1.57 (1.57) dB | | | |
| S11, highest in band | -7 dB max | extracted | -15.2 (-15.4) dB | -13.2 (-13.4) dB | -14.9 (-15.1) dB | -13.5 (-13.5) dB |
| Supply current, vdd plus iref | 8.5 mA max at tt | extracted | 4.14 (4.14) mA | | | |
| Supply current spread, sigma over mean, 20 samples | stretch, no limit | extracted | 3.1% (3.1%) | | | |
| mu, lowest from 10 MHz to 10 GHz | above 1 | extracted | 1.219 (1.234) | 1.217 (1.223) | 1.218 (1.230) | 1.220 (1.235) |
| Whole-circuit transient gain at 2.14 GHz | 9 dB min | extracted | 13.05 (12.99) dB | 11.61 (11.52) dB | 12.33 (12.25) dB | 14.43 (14.39) dB |
| IIP3 | -12 dBm min | model | -0.29 (-0.27) dBm | -0.49 (-0.43) dBm | -1.08 (-1.05) dBm | -0.97 (-0.88) dBm |
| Model gain against the transistors at 2.14 GHz | 0.5 dB max | model | 0.125 (0.126) dB | 0.163 (0.168) dB | 0.153 (0.157) dB | 0.097 (0.096) dB |
| Input P1dB, stretch | -20 dBm min at tt | model | -9.86 (-9.83) dBm | | | |

These figures are from the `signoff run signoff/impadine.toml` with all four leaves extracted, the output's diodes in and Lg of 9.4 nH. The figures in brackets are those of the same run with `lna_outmatch` as its schematic and no diode at `rfout`. mu with the board's returns is lowest between 10 MHz and 1.4 GHz, below the band. The transient gain row is held at tt alone (`function_tt`) and at every corner (`function`).

The noise figure lies 0.07 to 0.12 dB above Fmin of the whole input (the pad's shunt elements, Lg and the board ahead of `lna_amp`), which the noise-parameter script of the same run gives as 1.49 dB at tt, 2.10 dB at slow_hot, 1.32 dB at slow_cold and 0.95 dB at fast_cold.

## Linearity

The model bench fits a cubic to an extracted single-tone power sweep at each corner, from the lowest powers only, and runs the compression sweep on the fitted model. The transistors compress from the lowest power with no expansion. At slow_hot and slow_cold they compress more slowly than their cubic, and there the model's cubic takes a saturating form with the same cubic term, fitted to their P1dB. The model follows the transistors to the input P1dB within 0.08 dB at every corner. Beyond it the saturating form compresses less than the transistors at slow_hot and slow_cold, by 0.7 to 1.2 dB at -4 dBm.

| Figure | Netlist | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| IIP3 | model | -0.29 dBm | -0.49 dBm | -1.08 dBm | -0.97 dBm |
| IIP3 of the cubic fitted to the transistors | extracted | -0.33 dBm | -0.64 dBm | -1.28 dBm | -0.72 dBm |
| Input P1dB | model | -9.86 dBm | -9.20 dBm | -9.00 dBm | -11.24 dBm |
| Input P1dB | extracted | -9.86 dBm | -9.16 dBm | -8.98 dBm | -11.16 dBm |
| Noise figure at 2.14 GHz, in the board network | model | 1.53 dB | 2.17 dB | 1.36 dB | 0.99 dB |

The figures come from `signoff sim signoff/impadine.toml model --samples 0` (`make budget`), the same bench as in the sign-off run, with the transistors' power sweep at tight tolerances (reltol of 1e-4). The model's noise figure reads 0.03 to 0.06 dB below the noise bench at every corner. The pad's diodes stay reverse biased up to the input P1dB, so their capacitance moves IIP3 little.

![Gain against available input power, transistors beside the model, at the four corners](plots/compression.png)

Gain against available input power at the four corners, extracted transistors beside the model, from `signoff sim signoff/impadine.toml model --samples 0` (`make datasheet`).

### Two-tone transient

Two equal tones at 2.13 and 2.15 GHz through the whole circuit, extracted, at tt and at -35, -30 and -25 dBm a tone (`make two-tone`, `records/two_tone.md`). The decks run at tight tolerances, because ngspice's default ones leak charge onto the pad behind R_bias. Without tones the pad's DC holds to under a microvolt over the window.

| Quantity | Figure |
|---|---|
| IIP3 from lines of slope 1 and 3 through the lowest power, worse product (2.17 GHz) | -0.28 dBm |
| The same, 2.11 GHz product | -0.00 dBm |
| The same at half the time step, worse product | -0.25 dBm |
| IM3 slope | 3.05 to 3.06 |
| IIP3 from the model at tt | -0.29 dBm |

The model's IIP3 lies 0.01 dB below the customary two-tone figure at the bench's step, and 0.04 dB below it at half the step. A first measurement should expect an IIP3 near -0.3 dBm at tt.

![Output power of the fundamental and IM3 against tone power at tt](plots/two_tone.png)

Two-tone points of the extracted transistors at tt (`make two-tone`) beside the lines of the model at tt (`make datasheet`).

### Friis budget

The model's gain, noise figure and IIP3 at each corner are cascaded with a 2 dB band filter and a mixer of 10 dB gain, 12 dB noise figure and +5 dBm IIP3 (`make budget`, `records/budget.md`, where each figure has its source). Both stages behind the amplifier are assumptions, because no reference document gives their figures.

| Corner | Amplifier noise figure, model | Amplifier noise figure, noise bench | Receiver noise figure | Receiver IIP3 |
|---|---|---|---|---|
| tt | 1.53 dB | 1.57 dB | 4.23 dB | -6.98 dBm |
| slow_hot | 2.17 dB | 2.22 dB | 5.28 dB | -5.93 dBm |
| slow_cold | 1.36 dB | 1.40 dB | 4.51 dB | -6.62 dBm |
| fast_cold | 0.99 dB | 1.02 dB | 3.32 dB | -8.24 dBm |

The cascade takes the model's noise figure, which reads 0.03 to 0.06 dB below the noise bench on the transistors of the same run.

The targets of the UMTS FDD receiver, a noise figure of 9 dB and an IIP3 of -16.9 dBm, are met at every corner. A duplexer ahead of the amplifier takes its loss from the noise-figure margin.

## Corners beyond the locked set

The crossings run the sp, noise and supply benches at six corners where process, cap and pad shifts add at the input instead of cancelling (`make crossings`, extracted). Every crossing meets every row on the four drawn cells with the board's nominal ground returns. The worst figures are these.

| Row | Limit | Worst | Where |
|---|---|---|---|
| S21, lowest in band | 9 dB min | 12.22 dB | ff, res and cap high, 1.9 V, 85 C |
| S11, highest in band | -7 dB max | -13.31 dB | ss, res and cap low, 1.7 V, 85 C |
| Noise figure at 2.14 GHz | 4.0 dB max | 1.93 dB | ss, res and cap low, 1.7 V, 85 C |
| mu, lowest from 10 MHz to 10 GHz | above 1 | 1.211 | ss, res and cap low, 1.7 V, -40 C |
| Supply current, vdd plus iref | 8.5 mA max | 4.74 mA | ff, res and cap high, 1.9 V, 85 C |

The lowest supply current of the crossings is 3.55 mA, at ss with res and cap low, 1.7 V and -40 C.

## Mismatch

The replica's threshold mismatch moves the core current, and with it the gain. Over 20 fixed-seed samples of the sp bench at each corner, the lowest S21 in band falls by 0.13 to 0.17 dB below the nominal figure (extracted, the mismatch row of `signoff run signoff/impadine.toml` above). The spread of the supply current over 20 samples at tt is in the same table.

## Layout

| Cell | Size | Area | Run |
|---|---|---|---|
| `lna_core` | 193.4 by 178.1 um | 34,440 um^2 | `make layout`, `python3 -m impadine.datasheet` |
| `lna_bias` | 61.0 by 33.7 um | 2,055 um^2 | `make layout`, `python3 -m impadine.datasheet` |
| `lna_padcap` | 48.2 by 25.2 um | 1,213 um^2 | `make layout`, `python3 -m impadine.datasheet` |
| `lna_outmatch` | 64.6 by 54.2 um | 3,500 um^2 | `make layout`, `python3 -m impadine.datasheet` |

The sizes are the bounding boxes of the GDS cells. Most of `lna_core` is the supply decoupling (6.8 pF of MIM undamped and 41 pF behind 8.2 ohm), and the merged row of M1 and M2 runs along its lower edge, over the left half. `lna_padcap` holds the ground pair in two n-well islands on the left, the down diode in the p-well over deep n-well in the middle and the up diode in the n-well ring on the right. `lna_outmatch` holds C1 and C2 side by side along its top edge, R_c2 upright at the right, and below them the output's down diode in an n-well island on `rfout` and its up diode in a vdd n-well. The cells are placed side by side at the level above, and the offset between the core and the bias's replica that their distance brings is not simulated.

![lna_core layout](plots/lna_core.png)

![lna_bias layout](plots/lna_bias.png)

![lna_padcap layout](plots/lna_padcap.png)

![lna_outmatch layout](plots/lna_outmatch.png)

Main drawing layers of each cell from `build/layout/` (`make layout`), with the port labels, drawn by `make datasheet`. Contacts and vias are left out.
