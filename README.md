# Impadine

Impadine is a 2.14 GHz low-noise amplifier for the UMTS FDD receive band (2110 to 2170 MHz) on SKY130, delivered as transistor-level IP. It is an inductively degenerated cascode whose input match is made by the bond-pad capacitance, a pad-side MIM capacitor and an off-chip gate inductor. The pad capacitance and the gate inductor are chosen together with two-port noise theory, so that the equivalent noise resistance Rn of the whole input is about a quarter of the bare core's while the input stays power matched. The output drives the 50 ohm input of an off-chip band filter through a capacitive tap.

```
        board                 |                              chip
                              |
 source --||--- Lg ---------- rfin --+-- Rg,est -- M1 gate               vdd --+-- Ld --+
 50 ohm   22 pF  13.3 nH Q 30 |      |                                          |        |
                              |  lna_padcap               lna_core      decoupling     d +-- C1 --+-- rfout --> band filter
                              |  MIM || pad estimate      M1 source                                |      50 ohm
                              |      |                       |                           lna_outmatch C2 || pad, 1 kohm
 iref 100 uA, en ------------>+-- lna_bias -- 150 kohm --> rfin   Ls -- vss_in                    |
                              |                                                                 vss_out
```

## Blocks

| Cell | Kind | Contents | Ports |
|---|---|---|---|
| `lna_core` | xschem | M1 and M2, nfet_01v8, 120 fingers of 2 um at L = 0.15 um. M1 in its own p-well on `vss_in`. M2's gate fed from vdd through 20 kohm and bypassed to `vss_in` by 3.4 pF behind 100 ohm. Supply decoupling of 6.8 pF plus 41 pF behind 4.4 ohm | `g s d vdd vss_in vss_out` |
| `lna_bias` | xschem | nmos 1:1 and low-threshold pmos 1:4 pre-mirror on iref (L = 1 um), replica of 13 of M1's fingers at 400 uA, enable switches and inverter, 0.8 pF filter, R_bias of 150 kohm (res_high_po) to the pad | `iref en vg vdd vss` |
| `lna_padcap` | xschem | 31 fF cap_mim_m3_1 beside the 75 fF pad estimate (scaled by `pad_scale`) | `pad vss` |
| `lna_outmatch` | xschem | C1 of 1.27 pF in series, C2 of 1.73 pF to ground beside the 75 fF pad estimate, 1 kohm leak to ground | `d out vss` |
| `lna_amp` | SPICE | gate-resistance estimate, `lna_core`, Ls of 1 nH and Ld of 5 nH (Q of 8 at 2.14 GHz), `lna_outmatch` | `pad rfout vdd vss_in vss_out` |
| `lna` | SPICE | `lna_padcap`, `lna_bias` and `lna_amp` at the pad | `rfin rfout iref en vdd vss_in vss_out` |

The top levels are in `spice/lna.spice` and the board network of every bench (DC block, Lg, 1 nH and 0.5 ohm supply lead, 0.5 nH and 0.1 ohm on each ground return) in `spice/board.spice`. The bench sources iref into the `iref` pin from the board supply. With `en` low the core and the mirror are off, and iref still flows into its diode.

## Results

Every figure below comes from the schematic, with estimated wire loads, from `signoff run signoff/impadine.toml`. No layout is drawn yet, so no figure comes from an extracted netlist, and no model figure exists yet.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| S21, lowest in band | 9 dB min | 16.25 dB | 15.21 dB | 15.81 dB | 16.71 dB |
| S21, lowest of 20 mismatch samples | 9 dB min | | 15.05 dB (worst of all corners) | | |
| Noise figure at 2.14 GHz | 4.0 dB max (stretch 3.0 at tt) | 1.32 dB | 1.78 dB | 1.14 dB | 0.93 dB |
| S11, highest in band | -7 dB max | -19.2 dB | -17.6 dB | -18.6 dB | -12.6 dB |
| Supply current, vdd plus iref | 8.5 mA max at tt | 4.22 mA | | | |
| Supply current spread, sigma over mean, 20 samples | stretch, no limit | 2.6% | | | |
| mu, lowest from 10 MHz to 10 GHz | above 1 | 1.044 | 1.041 | 1.041 | 1.046 |
| Whole-circuit transient gain at 2.14 GHz | 9 dB min | 16.28 dB | 15.36 dB | 15.94 dB | 16.87 dB |
| IIP3 from the model | -12 dBm min | not built | | | |
| Model gain against transistors | 0.5 dB max | not built | | | |
| Input P1dB from the model | stretch -20 dBm at tt | not built | | | |

The project's own rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Noise-bench formula on a 6 dB attenuator | 0.02 dB max | 1.5e-6 dB | every corner |
| Share of R_bias in the noise figure | 0.05 dB max | 0.015 dB | tt |
| Predicted noise figure against the noise bench | 0.1 dB max | 0.058 dB | slow_hot |
| Rn of the whole input over Rn of the bare core | 1 max | 0.36 | fast_cold |

The noise-parameter script gives, at tt: Fmin of the bare core 0.74 dB with Rn of 39.6 ohm, and for the whole input Rn of 11.5 ohm and Zopt of 89 - j17 ohm. Its design mode picked the pad capacitance (118 fF) and Lg (13.3 nH) for the power match, which keeps Rn at 0.29 of the bare core's. The list of what is not met or not built is `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `sp` | .sp from 10 MHz to 10 GHz, 61 points in band | s21_band_min_db, s11_band_max_db, s22_band_max_db, s21_2g14_db, S21 at both band edges, f_peak_ghz, mu_min, mu_margin over 0.3 to 6 GHz with its frequency, the peak of abs(Z) at the chip's vdd below the band |
| `noise` | .noise at 2.14 GHz, source at 290 K by `dtemp`, noiseless load | nf_2g14_db, rbias_share_db |
| `noise_check` | the noise bench's source and formula on a matched 6 dB attenuator at the corner temperature | check_error_db |
| `supply` | transient, en rising after 200 ns with a 1 ns edge, ten bias time constants | idd_ma, idd_off_ua, settle_us |
| `function` | transient of the whole circuit with a -30 dBm tone, gain by Fourier over whole cycles (`impadine/tone.py`) | gain_db |
| `noiseparams` | command: fit of Fmin, Rn and Yopt of `lna_amp` at nine source impedances, chain-matrix transform through the board network and the pad's shunt one-port (`impadine/noiseparams.py`) | fmin_db, rn_core_ohm, rn_in_ohm, nf_predicted_db, nf_error_db, rn_ratio, s11_predicted_db |

## Use

The project needs the sign-off command `signoff`, installed on the machine, with ngspice, xschem and the SKY130 PDK under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. Today the run ends `SIGNOFF OPEN`, because the items in `signoff/pending` are still open.

Two commands do all the set-up on a fresh machine of this kind:

```
make          # installs the Python packages, netlists the leaves and runs every bench at tt
.ci/run       # installs, builds, runs the Python tests and then signoff run on every configuration
```

`make netlists` alone writes the leaf netlists to `build/netlist/`. `xschem/symbols.py` types out the leaf symbols, and the schematics are hand-written. While designing, one bench at one corner runs with `signoff sim signoff/impadine.toml BENCH --corner tt`.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: the design failures met on the way, with cause and fix.

The design follows D. Pienkowski, "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals" (doctoral thesis, TU Berlin, 2004), chapter 5 for the noise correlation matrices and sections 6.3.3 and 6.3.4 for the pad capacitance with an off-chip inductor.
