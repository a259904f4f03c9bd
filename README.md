# Impadine

Impadine is a 2.14 GHz low-noise amplifier for the UMTS FDD receive band (2110 to 2170 MHz) on SKY130, delivered as transistor-level IP. It is an inductively degenerated cascode whose input match is made by the bond-pad capacitance, the input's ESD diodes and an off-chip gate inductor. The pad capacitance and the gate inductor are chosen together with two-port noise theory, so that the equivalent noise resistance Rn of the whole input is about a quarter to a third of the bare core's while the input stays matched. M1 and M2 are drawn as one stack a finger, both in M1's own p-well on `vss_in`. The RF input carries an n+ to p-well diode to `vss_in` and a p+ to n-well diode to vdd, and a diode pair joins the two grounds. The output drives the 50 ohm input of an off-chip band filter through a capacitive tap, whose shunt arm carries a small resistor that keeps the amplifier stable over the package's ground returns. The RF output carries two p+ to n-well diodes, one to `vss_out` and one to vdd. All four leaves are drawn.

```
        board                 |                              chip
                              |
 source --||--- Lg ---------- rfin --+-- Rg,est -- M1 gate               vdd --+-- Ld --+
 50 ohm   22 pF  9.4 nH Q 30  |      |                                          |        |
                              |  lna_padcap               lna_core      decoupling     d +-- C1 --+-- rfout --> band filter
                              |  ESD diodes, ground pair  M1 source                                |      50 ohm
                              |  pad estimate (SPICE)        |                lna_outmatch C2 + R_c2 || pad, 430 ohm, ESD diodes
 iref 100 uA, en ------------>+-- lna_bias -- R_bias --> rfin     Ls -- vss_in -- R_gnd -- vss_out
```

## Blocks

| Cell | Kind | Contents | Ports |
|---|---|---|---|
| `lna_core` | xschem, drawn | M1 and M2, nfet_01v8, 120 stacks of 2 um at L = 0.15 um, each stack a source, M1's gate, an uncontacted d1 diffusion, M2's gate and a drain. Both in M1's p-well over deep n-well on `vss_in`. M2's gate fed from vdd through 20 kohm and bypassed to `vss_in` by 3.4 pF behind 170 ohm. Supply decoupling of 6.8 pF plus 41 pF behind 8.2 ohm. R_gnd of 100 ohm across the two grounds | `g s d vdd vss_in vss_out` |
| `lna_bias` | xschem, drawn | nmos 1:1 and low-threshold pmos 1:4 pre-mirror on iref (L = 1 um), replica of 13 of M1's fingers at 400 uA, enable switches and inverter, 0.8 pF filter, R_bias (res_high_po, 0.35 by 160 um) to the pad. Every nmos sits in one p-well over deep n-well on `vss`, and only `sub` taps the substrate | `iref en vg vdd vss sub` |
| `lna_padcap` | xschem, drawn | D_down, n+ to p-well (4 stripes of 0.45 by 20 um, 36 um^2) from `vss` to `pad` in a p-well over deep n-well; D_up, p+ to n-well (4 stripes of 0.63 by 20 um, 50.4 um^2) from `pad` to vdd; the ground pair, two p+ to n-well diodes of one 0.63 by 20 um stripe each, between `vss` and `sub` in both directions. Only `sub` taps the substrate | `pad vdd vss sub` |
| `lna_outmatch` | xschem, drawn | C1 of 1.12 pF in series, C2 of 1.58 pF to ground behind R_c2 (res_generic_po, 40 by 1 um, 8.3 ohm at tt), 430 ohm leak to ground. The output pad's diodes, both p+ to n-well: D_down from `vss` to `out` (4 stripes of 0.63 by 20 um on `vss` in an n-well island on `out`) and D_up from `out` to vdd (4 stripes of 0.63 by 20 um in a vdd n-well), 50.4 um^2 each | `d out vdd vss` |
| `lna_amp` | SPICE | gate-resistance estimate, `lna_core`, Ls of 1.3 nH and Ld of 5 nH (Q of 8 at 2.14 GHz), `lna_outmatch`, the output pad estimate of 75 fF | `pad rfout vdd vss_in vss_out` |
| `lna` | SPICE | `lna_padcap`, the input pad estimate (75 fF, and 180 fF from its shield to the substrate, both scaled by `pad_scale`), `lna_bias` and `lna_amp` at the pad, with the substrate ports of the pad network and the bias on `vss_out` | `rfin rfout iref en vdd vss_in vss_out` |

The top levels are in `spice/lna.spice` and the board network of every bench (DC block, Lg, 1 nH and 0.5 ohm supply lead, 0.5 nH and 0.1 ohm on each ground return) in `spice/board.spice`. The two returns have their own inductances, `l_ground_in` and `l_ground_out`, and a coupling `k_ground` between them, 0 by default. The bench sources iref into the `iref` pin from the board supply. With `en` low the core and the mirror are off, and iref still flows into its diode.

The three res_generic_po of the core carry the heads that the kit's Magic generator draws (one contact row and 1.9 um of poly at each end) in the card's `r` parameter, because the card models the body alone. A capacitance-only extraction keeps only w and l, so `make extract` writes the same `r` onto the extracted resistors (`impadine/heads.py`), and `tests/test_heads.py` checks the schematic's heads against the drawn ones.

The kit's diode cards carry 981e-12 ohm in series, so each diode of `lna_padcap` carries the contacts and diffusion of its drawn stripes in the card's `rs_int` (ohm um^2, from `sw_rcn`, so it follows the res corner): 1.55 ohm for D_down, 1.52 ohm for D_up and 5.78 ohm for each diode of the pair at tt, from the schematic's expressions. `make extract` writes the same `rs_int` onto every extracted stripe (`impadine/diodes.py`), and `tests/test_diodes.py` checks the contact counts against the drawn GDS. The well between a stripe and its taps (1.0 um at the pad's stripes, 0.5 um in the pair) is taken as flooded at HBM current, so its sheet resistance is left out, and so is the metal, about 0.1 ohm a diode. At the low-injection sheets those wells would add 24 ohm to D_down, 11 ohm to D_up and 21 ohm to each diode of the pair, and every zap would read 12 to 29 V (`make well-resistance`). At the gate bias of tt the extracted cell holds 122 fF at the pad (81 fF of junctions and 41 fF of wiring), in place of the 31 fF MIM of the design without ESD (the noise-parameter script's design mode on the `noiseparams` run at tt of `signoff run signoff/impadine.toml`).

## Layout

`lna_core`, `lna_bias`, `lna_padcap` and `lna_outmatch` are drawn by `layout/lna_core.tcl`, `layout/lna_bias.tcl`, `layout/lna_padcap.tcl` and `layout/lna_outmatch.tcl` in Magic, with the kit's device generators for the resistors, the capacitors, the bias's transistors and the core's dummies, and hand-drawn merged stacks in the core and diode stripes in the two pad cells, whose stripe and tap procedures are shared in `layout/stripes.tcl` (`make layout` writes `build/layout/`). Inductors and pads stay lumped models outside the cells.

| Cell | Size | Area | Wiring capacitance | Run |
|---|---|---|---|---|
| `lna_core` | 193.4 by 178.1 um | 34,440 um^2 | 3,415 fF | `signoff run signoff/lna_core.toml` |
| `lna_bias` | 61.0 by 33.7 um | 2,055 um^2 | 286 fF | `signoff run signoff/lna_bias.toml` |
| `lna_padcap` | 48.2 by 25.2 um | 1,213 um^2 | 222 fF | `signoff run signoff/lna_padcap.toml` |
| `lna_outmatch` | 64.6 by 54.2 um | 3,500 um^2 | 300 fF | `signoff run signoff/lna_outmatch.toml` |

- M1 and M2 form one row of 120 merged stacks at a 0.8 um pitch, neighbours mirrored so that they share sources and drains, with a dummy at each end. d1 is 0.21 um of diffusion between the two gates with no contact. M1's gates are contacted below the row and strapped on metal1 to metal3, and M2's above it. The row's p-well sits over deep n-well on `vss_in`, ringed by an n-well on vdd, and a `vss_out` ring is the only tap of the substrate. The schematic draws the 120 stacks as instance arrays with a bus `d1[119:0]`, because Netgen does not reduce series stacks.
- d1 carries 7.7 fF of extracted wiring over its 120 nodes and 50.4 um^2 of junction, against 165.7 fF and 70.2 um^2 in the two-row core before it (`make extract`).
- The replica in `lna_bias` repeats M1's finger, pitch, orientation, dummies and well. The two cells have no common layout and are placed side by side at the level above. The offset that their distance brings is not simulated.
- In `lna_padcap` every diode stripe and tap is contacted along its whole 20 um, with three contact columns in each tap. D_down sits in a `vss` p-well over deep n-well, D_up in the vdd n-well that rings it, and each diode of the ground pair in an n-well island of its own in the substrate, 4.6 um from the deep n-well. The pad's stripes keep 1 um from their taps, because the fringe of the pad's metal is capacitance at the pad.
- The extracted netlists keep `vss_in` and `vss_out` apart. They are joined only by R_gnd, the ground pair and lossless capacitance: 29 fF in the core, 9 fF in the bias and 39 fF of wiring in the pad network (`make extract`), beside the pad shield's 180 fF in the input pad estimate, and 97 fF and 33 fF from `vss_in` to vdd through the two deep n-wells of the core and bias.
- In `lna_outmatch` C1 and C2 sit side by side above the two diode wells, joined by a metal4 bridge on `out`, with R_c2 upright beside C2 and a `vss` ring as the only substrate tap. `out` reaches C1's bottom plate up a metal2 spine between the diode wells. Its 300 fF of extracted capacitance (`make extract`) holds about 112 fF that the kit's Magic technology counts across the two MIMs (metal4 over metal3 at 84 aF/um^2, 46 fF across C1 and 66 fF across C2), 74 fF from `out` to `vss`, most of it the n-well island of D_down, and 24 fF from `out` to vdd.
- The gate-resistance estimate takes the poly of fingers contacted at one end, one contact a finger and 0.45 ohm for the drawn straps, 3.44 ohm at tt (1.72 ohm in the two-row core).

## Model

`model/lna.va` is a Verilog-A model of the chip from `rfin` to `rfout`, compiled by OpenVAF (`make model` writes `build/model/lna.osdi`). It holds the pad's shunt capacitance, a series R, L and C whose capacitor voltage drives the output current, a transconductance with a cubic term on that voltage (or a saturating form with the same cubic term) and a first-order phase term, an output limiter, the output tank with its series loss and the capacitive tap, and two noise sources at `rfin` (a series voltage and a shunt current with their correlation). It is noiseless otherwise and uses continuous-time constructs only.

The `model` bench (`impadine/model.py`) fits it at each corner to the transistors of that corner, with the three drawn cells extracted, and then runs it.

| Parameters | Fitted to |
|---|---|
| c_pad, r_in, l_in, c_in, gm, tau, r_out, l_out, r_l, c_out, c_series, c_shunt | S11, S21 and S22 from the 50 ohm source through the board network, 51 points over 1.9 to 2.4 GHz (least squares from six seeded starts) |
| a3 | the cubic fitted to the complex gain of a single-tone transient sweep at 2.14 GHz through the board network (21 powers from -40 to -4 dBm, 1 dB apart from -27 to -20 dBm, fundamental by Fourier over whole settled cycles), taken only up to the last power within 0.1 dB of the lowest power's gain |
| i_limit | the transistors' input P1dB from the same sweep, where they compress faster than the cubic alone, and out of the way elsewhere |
| soft | the transistors' input P1dB, where they compress more slowly than the cubic alone: the cubic becomes v / (1 - a3 v^2 / soft)^soft, which keeps a3 and saturates later as soft falls (0 elsewhere) |
| rn, gu, g_cor, b_cor | Fmin, Rn and Yopt of the pad shunt and the bare core at `rfin`, without the board network, from the noise-parameter functions of `impadine/noiseparams.py` |

The cubic fit is refused when its worst misfit exceeds a tenth of the largest fitted deviation, or when the fit up to half its top power moves IIP3 by more than 0.5 dB, so a device that expands before it compresses can't report a flattering IIP3. The model's IIP3 and input P1dB come from its own transient sweep in ngspice, fitted the same way, and `gain_error_db` compares its S21 at 2.14 GHz behind the board network with the transistors'. Where the cubic is refused or the sweep never compresses by 1 dB, the bench prints its small-signal and noise figures alone, and the rows of the missing figures fail. Each run leaves `model.json` (figures, parameters and both sweeps) and `lna_fit.model` (the model card) in its folder.

`make budget` cascades the model's gain, noise figure and IIP3 at each corner with a 2 dB band filter and a mixer of 10 dB gain, 12 dB noise figure and +5 dBm IIP3 (`records/budget.toml`, with the source of each figure) and writes `records/budget.md`. The receiver's noise figure is 5.28 dB at worst (slow_hot) against 9 dB, and its IIP3 -8.24 dBm at worst (fast_cold) against -16.9 dBm, both targets from the UMTS FDD test cases of section 2.2.1 of the thesis cited below.

## Results

The figures below come from `signoff run signoff/impadine.toml`, in which all four leaves are simulated as extracted from their layouts. The model rows come from the model bench of the same run, fitted at each corner to the extracted cells. Lg is 9.4 nH at every corner. The previous figures, in brackets, are those of the merged core with `lna_outmatch` as its schematic and no diode at `rfout`.

| Row | Limit | Netlist | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| S21, lowest in band | 9 dB min | extracted | 13.00 (12.94) dB | 11.46 (11.38) dB | 12.20 (12.12) dB | 14.33 (14.29) dB |
| S21, lowest of 20 mismatch samples | 9 dB min | extracted | 12.88 (12.81) dB | 11.32 (11.25) dB | 12.04 (11.95) dB | 14.20 (14.16) dB |
| Noise figure at 2.14 GHz | 4.0 dB max (stretch 3.0 at tt) | extracted | 1.57 (1.57) dB | 2.22 (2.22) dB | 1.40 (1.40) dB | 1.02 (1.02) dB |
| S11, highest in band | -7 dB max | extracted | -15.2 (-15.4) dB | -13.2 (-13.4) dB | -14.9 (-15.1) dB | -13.5 (-13.5) dB |
| Supply current, vdd plus iref | 8.5 mA max at tt | extracted | 4.14 (4.14) mA | | | |
| Supply current spread, sigma over mean, 20 samples | stretch, no limit | extracted | 3.1% (3.1%) | | | |
| mu, lowest from 10 MHz to 10 GHz | above 1 (project row 1.05) | extracted | 1.219 (1.234) | 1.217 (1.223) | 1.218 (1.230) | 1.220 (1.235) |
| Whole-circuit transient gain at 2.14 GHz | 9 dB min | extracted | 13.05 (12.99) dB | 11.61 (11.52) dB | 12.33 (12.25) dB | 14.43 (14.39) dB |
| IIP3 from the model | -12 dBm min | model | -0.29 (-0.27) dBm | -0.49 (-0.43) dBm | -1.08 (-1.05) dBm | -0.97 (-0.88) dBm |
| Model gain against transistors at 2.14 GHz | 0.5 dB max | model | 0.125 (0.126) dB | 0.163 (0.168) dB | 0.153 (0.157) dB | 0.097 (0.096) dB |
| Input P1dB from the model | stretch -20 dBm at tt | model | -9.86 (-9.83) dBm | | | |

The drawn cells' own configurations give the same figures for their rows: the noise figure with the drawn core (`signoff/lna_core.toml`), S11 with the drawn bias (`signoff/lna_bias.toml`) and with the drawn pad network (`signoff/lna_padcap.toml`), and S21 with the drawn output tap (`signoff/lna_outmatch.toml`), each with the other drawn cells as their extracted netlists. All four end `SIGNOFF PASS`.

The project's own rows, from the same run on the extracted cells, with the previous figures in brackets:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Noise-bench formula on a 6 dB attenuator | 0.02 dB max | 1.5e-6 dB | 1.5e-6 dB | 1.5e-6 dB | 1.5e-6 dB |
| Share of R_bias in the noise figure | 0.05 dB max | 0.017 (0.017) dB | 0.018 (0.018) dB | 0.014 (0.014) dB | 0.016 (0.016) dB |
| Predicted noise figure against the noise bench | 0.1 dB max | 0.041 (0.041) dB | 0.055 (0.054) dB | 0.040 (0.039) dB | 0.027 (0.027) dB |
| mu with margin, 10 MHz to 10 GHz | 1.05 min | 1.219 (1.234) | 1.217 (1.223) | 1.218 (1.230) | 1.220 (1.235) |
| mu, both ground returns at 0.75 nH, coupled by 0.3 | 1.05 min | 1.184 (1.199) | 1.191 (1.207) | 1.189 (1.203) | 1.149 (1.185) |
| mu, `vss_in` return at 0.75 nH and `vss_out` at 0.1 nH, coupled by 0.3 | 1.05 min | 1.162 (1.207) | 1.218 (1.223) | 1.216 (1.230) | 1.074 (1.099) |
| mu, `vss_in` return at 0.1 nH and `vss_out` at 0.75 nH, coupled by 0.3 | 1.05 min | 1.186 (1.201) | 1.191 (1.206) | 1.191 (1.205) | 1.196 (1.210) |
| mu, lowest over the grid of 50 board cases, 10 MHz to 30 GHz | 1.05 min | 1.130 (1.154) | 1.139 (1.173) | 1.137 (1.166) | 1.074 (1.099) |
| mu, 10 MHz to 30 GHz, both returns at 0.75 nH, coupled by 0.3, Ld and Ls lumped | 1.0 min | 1.130 (1.153) | 1.138 (1.172) | 1.137 (1.165) | 1.116 (1.132) |
| Rn of the whole input over Rn of the bare core | 1 max | 0.25 (0.25) | 0.22 (0.22) | 0.25 (0.25) | 0.30 (0.30) |
| Model's input P1dB against the transistors' sweep | 1 dB max | 0.01 (0.20) dB | 0.04 (0.04) dB | 0.02 (0.01) dB | 0.08 (0.09) dB |
| Model's noise figure against the noise bench | 0.1 dB max | 0.041 (0.041) dB | 0.055 (0.054) dB | 0.040 (0.039) dB | 0.027 (0.027) dB |
| Largest peak gate-oxide voltage, 2 kV HBM positive at `rfin` against vdd | 5.0 V max | 3.06 V | 4.16 V | 4.38 V | 1.98 V |
| The same, negative against vdd | 5.0 V max | 10.11 V, missed | 10.31 V, missed | 10.18 V, missed | 6.74 V, missed |
| The same, positive against `vss_in` | 5.0 V max | 12.06 V, missed | 11.77 V, missed | 11.76 V, missed | 8.63 V, missed |
| The same, negative against `vss_in` | 5.0 V max | 3.06 V | 4.22 V | 4.32 V | 1.90 V |
| The same, positive against `vss_out` | 5.0 V max | 5.94 V, missed | 7.35 V, missed | 7.14 V, missed | 4.55 V |
| The same, negative against `vss_out` | 5.0 V max | 8.07 V, missed | 9.14 V, missed | 9.05 V, missed | 3.91 V |
| Largest reverse voltage on a pad diode over its card's breakdown voltage, zaps at `rfin` | 1 max | 1.03, missed | 1.15, missed | 1.15, missed | 0.64 |
| Largest peak gate-oxide voltage, 2 kV HBM positive at `rfout` against vdd | 5.0 V max | 0.69 V | 0.58 V | 0.78 V | 0.75 V |
| The same, negative against vdd | 5.0 V max | 2.77 V | 3.14 V | 2.64 V | 2.39 V |
| The same, positive against `vss_in` | 5.0 V max | 10.49 V, missed | 13.82 V, missed | 13.63 V, missed | 6.53 V, missed |
| The same, negative against `vss_in` | 5.0 V max | 1.86 V | 1.90 V | 2.16 V | 1.56 V |
| The same, positive against `vss_out` | 5.0 V max | 2.76 V | 3.11 V | 2.63 V | 2.38 V |
| The same, negative against `vss_out` | 5.0 V max | 0.47 V | 0.42 V | 0.54 V | 0.53 V |
| Largest reverse voltage on a pad diode over its card's breakdown voltage, zaps at `rfout` | 1 max | 0.72 | 0.98 | 0.99 | 0.42 |

The zaps at `rfin` read within 0.01 V of their figures before the output's diodes. The worst oxide of the negative zaps at `rfin` against vdd and `vss_out`, and of every zap at `rfout` that crosses the grounds or the clamp, is the bias's output pmos, whose gate follows vdd while its drain follows `vss_in` across the ground pair. Every missed row stands in `signoff/pending` with its figures and attempts, and `signoff run signoff/impadine.toml` ends `SIGNOFF OPEN`.

The noise-parameter script (`noiseparams` of the same run) gives the whole input's Fmin, that of `lna_amp` with the pad's shunt elements, Lg and the board, and the noise figure from a 50 ohm source sits within 0.12 dB of it at every corner:

| Corner | Fmin, bare core | Rn, bare core | Fmin, whole input | Rn, whole input | Zopt, whole input | Noise figure | Noise figure over Fmin |
|---|---|---|---|---|---|---|---|
| tt | 1.08 dB | 40.3 ohm | 1.49 dB | 10.1 ohm | 57 - j13 ohm | 1.57 dB | 0.08 dB |
| slow_hot | 1.59 dB | 62.9 ohm | 2.10 dB | 13.7 ohm | 51 - j15 ohm | 2.22 dB | 0.12 dB |
| slow_cold | 0.97 dB | 34.0 ohm | 1.32 dB | 8.5 ohm | 55 - j16 ohm | 1.40 dB | 0.08 dB |
| fast_cold | 0.66 dB | 23.5 ohm | 0.95 dB | 7.1 ohm | 65 - j11 ohm | 1.02 dB | 0.07 dB |

Lg was picked again on the four drawn cells. The design mode (`python3 -m impadine.noiseparams --design` on each corner's `noiseparams` run) picks Lg alone at 9.17 nH at tt, 8.69 at slow_hot, 8.88 at slow_cold and 9.85 at fast_cold, and the sp bench at 9.2, 9.4 and 9.6 nH (`signoff sim signoff/impadine.toml sp --samples 0 --at lg_value=9.2n,9.4n,9.6n`, extracted) gave a worst S11 over the corners of -12.65, -13.22 and -12.57 dB, so Lg stays 9.4 nH. The tap was retuned on the drawn cell (C1 from 24 to 23.5 um and C2 from 29 to 28 um), as the design notes record.

## Records

Runs outside CI, each a make target that writes a table under `records/`, failures too. They take a few minutes each.

| Target | What it runs | Table |
|---|---|---|
| `make crossings` | sp, noise and supply at the corners that the locked set leaves out: ss with res and cap low and `pad_scale` 0.85, ff with res and cap high and `pad_scale` 1.15, each at -40 and 85 C, ff at 85 C and 1.7 V, and ss at -40 C and 1.9 V (`records/crossings.toml`) | `records/crossings.md` |
| `make coupling` | sp at every corner with more coupling between the grounds (another 180 fF between them and 60 fF to vdd, and another 250 fF, twice the estimate with the ground pair and the pad network's wiring), with 100, 10 and 1 ohm across them, and with 1 nH ground leads (`records/coupling.toml`) | `records/coupling.md` |
| `make esd-size` | esd, sp and noise at tt with every diode of the pad network's schematic scaled from a quarter to four times (`records/pad_network.toml`, `impadine/esdscale.py`) | `records/esd_size.md` |
| `make pair-size` | esd at tt and sp at fast_cold with the ground pair of the pad network's schematic alone scaled from one to sixteen times (`records/pad_network.toml`) | `records/pair_size.md` |
| `make clamp-ramp` | the kit's clamp alone on supply ramps of 0.1 to 5 us through the board's supply lead at every corner (`records/clamp_ramp.toml`, `benches/clamp_ramp.sp`) | `records/clamp_ramp.md` |
| `make well-resistance` | esd at every corner with the low-injection resistance of the well between each diode stripe and its taps added to the pad network's diodes, beside the diodes as built | `records/well_resistance.md` |
| `make ground-returns` | sp at fast_cold over the square of ground returns, each from 0.1 to 0.75 nH in 0.1 nH steps, uncoupled and coupled by 0.3 (`records/ground_returns.toml`) | `records/ground_returns.md` |
| `make down-diode-ground` | sp and esd at every corner with the down diode's anode on `vss_in`, as built, and in the substrate on `vss_out` (`records/pad_network.toml`) | `records/down_diode_ground.md` |
| `make enable-off` | S-parameters and supply current with `en` low at every corner (`records/enable_off.toml`) | `records/enable_off.md` |
| `make two-tone` | two equal tones at 2.13 and 2.15 GHz through the whole circuit at tt, extracted, at -35, -30 and -25 dBm a tone and at two time steps, IM3 by Fourier over the last whole 100 ns common period, and once with both tones off for the pad's DC (`records/two_tone.toml`, `impadine/twotone.py`), beside the model bench at tt | `records/two_tone.md` |
| `make budget` | the model bench at every corner, then the Friis cascade with the stages behind the amplifier (`records/budget.toml`, `impadine/budget.py`) | `records/budget.md` |
| `make datasheet` | S-parameter and noise-figure curves at every corner, extracted (`records/curves.toml`), then the plots of `doc/datasheet.md` from them, the model bench's runs, the two-tone points and the layouts (`impadine/datasheet.py`) | `doc/plots/` |

Every record of the table was run again on the four drawn cells, except the well, down-diode and clamp-ramp records, which still hold the merged core with `lna_outmatch` as its schematic (the clamp-ramp record runs the kit's clamp alone), and except where a record scales the pad network's schematic (esd-size, pair-size, well-resistance, down-diode-ground), as its table says. Every crossing meets every row with the board's nominal ground returns (S11 is -13.31 dB at worst, at ss with res and cap low, 1.7 V and 85 C, and the noise figure 1.93 dB there). With the output's diodes (`make coupling`), mu stays at 1.145 or more with another 180 fF between the grounds and at 1.080 or more with another 250 fF, and joins of 10 ohm and 1 ohm across the grounds hold 1.061 and 1.025, the latter a listed miss of the project's 1.05 (1.090 and 1.057 before). Both ground leads at 1 nH take mu to 0.75 to 0.91 at every corner, a listed miss. The pair record shows the ground pair's trade between the negative zaps, the positive zap at `rfout` against `vss_in` and mu over the square of returns, and the well record how much the ESD figures rest on the wells being flooded. `records/crossings_schematic.md` and `records/coupling_schematic.md` were written by the same targets on the schematic with wire loads, before the layouts. The size record shows every zap's oxide voltage falling with the diodes' size and the match failing at four times the drawn size (S11 of -6.3 dB), where the negative zap against vdd still reads 5.83 V and the positive zap at `rfout` against `vss_in` 5.78 V. The down diode in the substrate would pass the negative zap against `vss_out` (3.06 V at tt) but fail the one against `vss_in` (5.61 to 10.69 V), with mu unchanged.

The two-tone record reads IIP3 the customary way, from lines of slope 1 and 3 through the fundamental and the third-order product at the lowest tone power, for each product. On the four drawn cells it is -0.28 dBm at tt for the worse product (2.17 GHz) and -0.00 dBm for the other, and it moves 0.06 dB at most at half the time step. The model's IIP3 at tt, -0.29 dBm, lies 0.01 dB below it at the bench's step. The IM3 slopes are 3.05 to 3.06. The decks run at tight tolerances (reltol of 1e-4, vntol of 1e-8, chgtol of 1e-18), because ngspice's default ones leak charge onto the pad behind R_bias under drive. The run with both tones off holds the pad's DC to under a microvolt. The Friis budget gives a receiver noise figure of 5.28 dB at worst (slow_hot) against 9 dB and an IIP3 of -8.24 dBm at worst (fast_cold) against -16.9 dBm. `make datasheet` runs after `make two-tone` and after a model run at every corner (`signoff sim signoff/impadine.toml model --samples 0`), whose folders it reads.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `sp` | .sp from 10 MHz to 30 GHz, 61 points in band, then the same over a grid of 50 board cases (each ground return at 0.1, 0.2, 0.3, 0.5 and 0.75 nH, `k_ground` at 0 and at its limit of 0.3) | s21_band_min_db, s11_band_max_db, s22_band_max_db, s21_2g14_db, S21 at both band edges, f_peak_ghz, mu_min to 10 GHz and mu_min_30g to 30 GHz with their frequencies, mu_margin over 0.3 to 6 GHz with its frequency, the peak of abs(Z) at the chip's vdd below the band, mu_grid_min with the case and frequency where it falls |
| `noise` | .noise at 2.14 GHz, source at 290 K by `dtemp`, noiseless load; R_bias found by its kind in either netlist (`impadine/noiseshare.py`) | nf_2g14_db, rbias_share_db |
| `noise_check` | the noise bench's source and formula on a matched 6 dB attenuator at the corner temperature | check_error_db |
| `supply` | transient, en rising after 200 ns with a 1 ns edge, ten bias time constants | idd_ma, idd_off_ua, settle_us |
| `function` | transient of the whole circuit with a -30 dBm tone, gain by Fourier over whole cycles (`impadine/tone.py`) | gain_db |
| `esd` | transient of the unpowered chip under a 2 kV HBM current (1.33 A peak, 4.4 ns rise, 150 ns decay, 300 ns) into `rfin` and then into `rfout`, against vdd, `vss_in` and `vss_out` in both polarities with the other pins floating, beside the kit's 1.8 V clamp `sky130_fd_io__top_lvclamp` from vdd to `vss_out` (`benches/lvclamp.spice`, copied with the junction areas of its fingers). The post script reads every MOS and every diode of both pad cells in the netlist as run (`impadine/hbm.py`). The deck raises php of the kit's n+ diode card to take out a step in its sidewall charge, as the design notes explain | for each zap the largest peak from any MOS gate to its drain, source or body (vgs_ZAP, vgs_rfout_ZAP) with the device named, vdd to `vss_in`, and the largest reverse voltage on a pad diode over its card's breakdown voltage, worst of the zaps at each pad |
| `noiseparams` | command: fit of Fmin, Rn and Yopt of `lna_amp` at nine source impedances, chain-matrix transform through the board network and the pad's shunt one-port (`impadine/noiseparams.py`) | fmin_db, rn_core_ohm, rn_in_ohm, nf_predicted_db, nf_error_db, rn_ratio, s11_predicted_db |
| `model` | command: the transistors' S-parameters and power sweep, the chip's noise parameters at `rfin`, the model's fit, then the model's own S-parameters, power sweep and noise figure in ngspice (`impadine/model.py`, `impadine/compression.py`) | iip3_dbm, p1db_in_dbm, gain_error_db, gain_db, nf_db, nf_error_db, p1db_error_db, and the transistors' own IIP3 and P1dB |

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tap_on_input_ground` | the output tap of `lna_amp` returned to `vss_in` (`spice/lna.spice`) | row `mu` of `signoff/impadine.toml` |
| `output_pad_in_picofarads` | the output pad estimate in `lna_amp` entered as 75 pF for 75 fF (`spice/lna.spice`) | row `model_gain` of `signoff/impadine.toml` |
| `core_without_deep_nwell` | the deep n-well under M1 left out of `layout/lna_core.tcl` | `lvs` of `signoff/lna_core.toml` |

## Use

The project needs the sign-off command `signoff`, installed on the machine, with ngspice, OpenVAF, xschem, Magic and the SKY130 PDK under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. Today `signoff/lna_core.toml`, `signoff/lna_bias.toml`, `signoff/lna_padcap.toml` and `signoff/lna_outmatch.toml` end `SIGNOFF PASS`, and `signoff/impadine.toml` ends `SIGNOFF OPEN`, with every locked row met and the missed HBM rows listed in `signoff/pending`. That list also holds the records of couplings and extraction that no locked row judges, and one defect of `signoff sim --at` that the two-tone deck works around.

Two commands do all the set-up on a fresh machine of this kind:

```
make          # installs the Python packages, netlists, compiles the model, draws and extracts, and runs every bench at tt
.ci/run       # installs, builds, runs the Python tests and then signoff run on every configuration
```

`make netlists` alone writes the leaf netlists to `build/netlist/`, `make layout` the four layouts to `build/layout/`, and `make extract` their extracted netlists to `build/extracted/`, which each drawn cell's configuration includes for the others. `xschem/symbols.py` types out the leaf symbols, and the schematics and layout scripts are hand-written. While designing, one bench at one corner runs with `signoff sim signoff/impadine.toml BENCH --corner tt`.

The specification asks for no logic, so the project has no logic bench, no Verilog and no OpenROAD flow.

## Documents

- `doc/datasheet.md`: the datasheet, with its plots in `doc/plots/` (`make datasheet`).
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: the design failures met on the way, with cause and fix.
- `records/`: the tables of the recorded runs, each written by its make target.

The design follows D. Pienkowski, "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals" (doctoral thesis, TU Berlin, 2004), chapter 5 for the noise correlation matrices and sections 6.3.3 and 6.3.4 for the pad capacitance with an off-chip inductor.
