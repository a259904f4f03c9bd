Design notes
============

The notes below keep each failure met while the schematic was brought up, with its cause and fix. Every run
named here is a ``signoff sim signoff/impadine.toml BENCH`` run on the schematic unless it says otherwise.

Input device and gate inductor
------------------------------

We first sized M1 at 40 fingers of 2 um. With its Ls it needed a gate inductor near 33 nH to reach 50 ohm,
and at a Q of 30 that inductor alone cost about 1.3 dB of noise figure (exploratory two-port runs of the bare
core, outside the project). The inductor's loss grows with its reactance, so we widened M1 to 120 fingers and
raised Ls to 1 nH. The pad node then needs about 1.8 kohm of parallel resistance, Lg falls to 13 nH and the
noise figure at tt came out at 1.16 dB in the first ``noise`` run.

The design mode of the noise-parameter script (``python3 -m impadine.noiseparams --design RUN_FOLDER``) gives two picks of the pad's shunt capacitance and Lg. The
noise match alone (Yopt at 50 ohm) asks for 297 fF and 9.0 nH at tt. We tried it in a scratch copy: the noise
figure at tt fell by 0.05 dB to 1.26 dB, but S11 rose to -12.9 dB at tt and -10.4 dB at fast_cold, and the
noise figure at slow_hot rose to 1.83 dB. The script then gives -9.5 dB for S11 at that pick. The power match
asks for 118 fF and 13.3 nH, and we took it: a 3.6 um MIM beside the 75 fF pad estimate and the 14 fF of
lna_bias. Rn of the whole input is 0.24 to 0.36 of the bare core's, and Zopt sits at 89 - j17 ohm at tt
(``noiseparams --corner tt``).

Stability
---------

* The first cut gave mu of 0.96 near 4.5 GHz at fast_cold (``sp --corner fast_cold``). M2's gate bypass
  returned to ``vss_out``, which carries the current of the output tap, so the output moved M2's gate and
  fed back through Cgd of M1. With the bypass returned to ``vss_in`` mu rose to 1.023.
* An extended sweep to 30 GHz, outside the bench, then showed mu near 0 at 13 GHz with the 0.5 nH ground
  leads, and the sp bench gave mu of 0.10 at 10 GHz with 1 nH leads. The bypass capacitor resonated with the
  leads with nothing to damp it. 100 ohm of poly in series with the bypass kept mu above 1.019 up to 30 GHz
  with both leads, and cost 0.2 dB of noise figure (1.18 to 1.37 dB at tt).
* mu over 0.3 to 6 GHz stayed at 1.02 near 0.3 GHz, where both ports are almost lossless. A 1 kohm leak from
  ``rfout`` to ``vss_out`` lifted the lowest mu to 1.08 to 1.12 for 0.2 dB of gain.
* With both ground returns at 1 nH the design of that time gave mu of 0.950 near 5.9 GHz at tt
  (``sp --corner tt --at l_ground=1n``). The section below has the figures of the present design.

Couplings between the grounds
-----------------------------

The schematic first carried no coupling between ``vss_in`` and ``vss_out``. The input pad's met1 shield sits
on ``vss_in`` over the substrate, which only ``vss_out`` taps, so it adds 178 fF between the grounds (80 um
square, 165 fF of area and 13 fF of fringe from the kit's Magic coefficients). M1's p-well over deep n-well
adds about 60 fF from ``vss_in`` to vdd. We put the shield into ``lna_padcap`` (scaled by ``pad_scale`` with
the rest of the pad), and the well into the core's wire loads until the layout gave it. At the same time the
two res_generic_po dampers got their contact resistance through the card's ``r`` parameter
(``2*sw_rcp1/N`` for N contacts at each end), because the card has none of its own. The old 1 um damper of
the cascode gate then read 245 ohm and the decoupling damper 10 ohm.

With all three in the netlist mu fell to 0.976 near 8.1 GHz at tt and 0.60 near 8.9 GHz at fast_cold, and S21
fell from 16.25 to 15.62 dB at tt (``sp`` on a scratch copy of the netlists). Both 0.5 nH ground leads and
the coupling capacitance form a loop resonant near 9 GHz that nothing damped. We made three changes:

* R_gnd, 100 ohm of res_generic_po (4 by 6.1 um with 11 contacts at each end), across the two grounds in
  ``lna_core``. With the old dampers a bench resistor across the grounds gave mu of 1.07, 1.10, 1.10 and 1.08
  at tt for 30, 50, 100 and 200 ohm. With the new ones, R_gnd at 50 ohm the drawn device's low corner took fast_cold to 1.043, under the 1.05 that the project
  row ``mu_floor`` asks, so R_gnd stays at 100 ohm.
* The cascode-gate damper is 4 by 6.1 um, 100 ohm with its 11 contacts at each end, as designed.
* The decoupling damper is 44 by 1.65 um, 4.1 ohm with its 129 contacts at each end.

mu is now 1.089 to 1.098 at the four corners and S21 16.52 dB at tt, on the schematic with its wire loads
(``make coupling``, kept as ``records/coupling_schematic.md``). With twice the coupling (another 180 fF
between the grounds and 60 fF to vdd) mu is 1.065 or more, and a further 100 ohm across the grounds gives
1.073 or more.

A resistive join of 10 ohm or 1 ohm across the grounds, which a shared substrate tap or package plane would
make, took mu to 0.82 to 0.94 near 3.6 to 4.7 GHz at every corner on that schematic. We tried three changes against it, each on
a scratch copy with ``sp`` at tt, slow_cold and fast_cold:

* The output leak at 500 ohm instead of 1 kohm raised the lowest mu with a join by 0.013 to 0.018 and cost
  0.11 to 0.17 dB of gain.
* A snubber of 100 ohm and 0.1 pF from the drain to ``vss_out`` raised it by 0.05 to 0.06 (0.87 to 0.98) and
  cost 0.45 to 2.7 dB of gain.
* R_gnd at 50 ohm left the joined cases unchanged and took fast_cold without a join to 1.043.

None brings a join of 10 ohm or less above 1, because the join puts the output's return current into the
input's ground lead, the failure that split the grounds in the first place. Both joins are listed misses, so
the layout must never tap the substrate from ``vss_in`` and the package must keep the returns apart. The
1 nH ground leads stay a listed miss too: mu was 1.082 at tt but 0.924 at slow_cold and 0.865 at fast_cold.
The figures of both on the extracted cells are in ``records/coupling.md`` and ``signoff/pending``.

Layout and extraction
---------------------

Every run in this section simulates ``lna_core`` and ``lna_bias`` as extracted from their layouts. The
trials of a resistor value or a snubber edited a scratch copy of the extracted netlist, outside the project.

* The kit's Magic generator for res_generic_po puts each contact row 1.9 um of plain poly beyond the body,
  so a drawn 4 by 6.1 um damper was 146 ohm where the schematic counted 100 (the contacts alone), and the
  extraction gave 74 ohm (the body alone). The schematic's ``r`` now holds both parts of each head, and
  ``make extract`` writes the same ``r`` onto the extracted resistors. R_gnd became 4 by 2.3 um for its
  100 ohm. The decoupling damper stays 44 by 1.65 um, 8.2 ohm with its heads: the lead resonance peaks at
  5.0 to 5.8 ohm, and with the supply lead at 0.5, 1 and 2 nH S21 at 2.14 GHz is 15.91, 15.83 and
  15.77 dB at tt, mu 1.086 or more (``sp --corner tt --at l_supply=0.5n,1n,2n``).
* The first extraction of the core moved the output tank to 2.025 GHz at tt, gave S21 of 14.74 dB at tt and
  S11 of -6.73 dB at slow_hot, and took the noise figure at tt from 1.33 to 1.79 dB (``sp`` and ``noise``). The
  core's wiring puts 128 fF on the drain, 98 fF on the gate (39 fF of it to ``vss_in``) and 166 fF on M1's
  drain node. We retuned the tap to C1 of 1.17 pF and C2 of 1.48 pF (24 and 27 um), and the design mode of
  the noise-parameter script then found the exact power match out of reach (the pad already holds about
  60 fF more than the match wants, and the MIM has only 31 fF to give back). Its Lg-only pick was 11.1 nH at tt,
  and we took Lg of 11.2 nH for the best S11 over the corners.
* The first layout of ``lna_bias`` placed the filter MIM over its p-well, so the p-well over deep n-well
  gave 169 fF from ``vss_in`` to vdd and the n-wells 251 fF from vdd to ``vss_out``. With them mu fell to
  1.029 near 7.1 GHz at fast_cold (``sp``), under the 1.05 of ``mu_floor``. R_gnd could not mend it: 54 to
  69 ohm in all gave 1.04 at best. The second layout holds only the nmos in the deep n-well and puts the MIM
  over the substrate, which leaves 33 fF and 80 fF, and mu came back to 1.11 at fast_cold.
* With twice the estimated coupling (another 180 fF between the grounds and 60 fF to vdd) mu fell to 0.853
  near 7 GHz at fast_cold (``make coupling``). R_gnd from 24 to 144 ohm in all gave 0.07 to 0.96, and a
  snubber of 15 to 60 ohm with 0.5 to 4 pF across the grounds made even the nominal case worse (0.60 to
  1.00 at fast_cold). A larger cascode-gate damper held it: at 146, 170 and 185 ohm twice the coupling gave
  1.014, 1.058 and 1.078 at fast_cold, and at 200 ohm 1.094, but at 250 ohm the nominal case fell to 1.016
  near 2.09 GHz, in the band. We took 170 ohm (4 by 8.1 um). It cost 0.16 dB of noise figure at tt and moved S11, so Lg was
  picked again at 10.9 nH, beside the script's Lg-only pick of 10.56 nH at tt (-14.1 dB predicted).
* The extraction gives R_bias, drawn as four 40 um segments of ``res_high_po_0p35``, as 180 kohm at tt
  against 156 kohm for one 160 um resistor of the same card. The supply bench's run length now allows for
  it. Its share in the noise figure rose from 0.010 to 0.022 dB at tt, because the segments' capacitance to
  the substrate lowers its impedance at 2.14 GHz.
* The noise bench read R_bias's noise from ``xlna.xbias.xr_bias``, a name that the extraction does not
  keep, and its first run on the extracted bias failed at every corner. ``impadine/noiseshare.py`` now finds
  the res_high_po of ``lna_bias`` by kind and fails unless they form one chain from ``vg``.

Input ESD and the pad network
-----------------------------

The runs in this section simulate ``lna_core`` and ``lna_bias`` as extracted, and ``lna_padcap`` as extracted
once it was drawn. Trials with the string and with the clamp model were scratch decks outside the project.

* The kit's 05v5 diode cards carry 981e-12 ohm in series, so a first HBM deck showed about 1 V on every
  diode at 1.33 A whatever its size. Each diode's ``rs_int`` now holds the contacts and the diffusion of its
  drawn stripes: ``sw_rcn`` for each n+ contact, 3.16 times that for each p+ contact (the ratio of the kit's
  Magic rules, 585 and 185 ohm), and the n+ or p+ sheet from the contact row to the junction. The p-well
  between a stripe and its tap, 0.28 um wide at the kit's minimum and much shorter than a carrier's
  diffusion length, is flooded at HBM current, so its low-injection sheet (3.8 kohm/sq) is left out.
  With it the down diode would read 10 to 20 ohm, and no size that the input match can carry would hold a
  negative zap under 5 V.
* The first pad ring clamp of the HBM bench was a smooth function that passed 91 uA at zero volts, and the
  1 Gohm ties of the floating pins turned it into tens of volts at the operating point. The clamp is now a
  2.0 V source behind a diode with a sharp knee, and a body diode, so it passes no current at rest. That
  knee diode (emission coefficient 0.1) then grew its saturation current by about 1e32 at 85 C and shorted
  vdd to ``vss_out`` at slow_hot, where every zap crawled and M1's gate read 4.2 V against ``vss_in``. Both
  clamp diodes are held at 27 C. The deck integrates with gear: the trapezoidal rule stopped with
  'timestep too small' on a diode's inner node with the diodes four times larger.
* The ground pair was first two n+ to p-well diodes, like the down diode. The model bench's power sweep then
  stopped with 'timestep too small' from -12 dBm upward at tt, at the same instant whatever the tolerances,
  integration method, gmin or shunt conductance. The ground bounce there reached 0.1 V across the pair,
  where the n+ to p-well card's sidewall charge (php of 0.2 V, fc of 0.5) leaves its depletion form. With the
  pair as p+ to n-well diodes (php of 0.74 V) the sweep runs to -4 dBm. The down diode keeps the n+ to
  p-well card, because it never sees forward bias in operation.
* The down diode's ground was chosen by its mu run (``make down-diode-ground``, ``records/down_diode_ground.md``).
  In a p-well on ``vss_in`` it keeps the input loop on one ground: mu 1.083 at worst. With its anode in the
  substrate on ``vss_out`` mu fell to 1.062, and a negative zap against ``vss_in`` crossed the ground pair too
  and reached 11.8 V at slow_cold.
* The first drawn pad network aimed at under 0.05 ohm of metal a diode, with straps across every stripe. Each
  strap over the pad's stripes added about 6 fF at the pad and each stripe's own metal about 3 fF, and S11 at
  slow_hot rose to -7.26 dB with Lg still at 10.9 nH (``sp`` on the drawn cell). The pad now has two metal2
  straps and narrow metal1 on its stripes, which leaves about 0.1 ohm of metal a diode, outside ``rs_int``.
* In the first layout of ``lna_padcap`` with the pair in n-well islands the substrate ring touched nothing
  on ``sub``, LVS matched because no device of the schematic reaches the substrate, and the extraction named
  the ring's net ``untied_substrate``. The ring now meets the ``sub`` straps.
* With the diodes in, the cell holds 122 fF at the pad at tt (81 fF of junctions and 41 fF of wiring),
  where the 31 fF MIM stood before. The noise-parameter script's power match then wants 200 fF less than the
  pad holds, and its Lg-only pick is 9.1 nH (-9.5 dB predicted at tt). The MIM is gone, and Lg and Ls were
  picked together with the package margin below.

Positive zaps against the grounds
---------------------------------

A positive zap from ``rfin`` against ``vss_out`` runs through the up diode and the pad ring's clamp, which
holds 2.0 V plus 1 ohm, and against ``vss_in`` through the ground pair as well. Three junction drops and the
holding voltage give about 4 V before any resistance, so M1's gate passes 5.0 V in both. The rows
``esd_positive_vss_in`` and ``esd_positive_vss_out`` stand in ``signoff/pending`` after three attempts:

1. The built network (down diode 36 um^2, up diode 50 um^2, a pair of 12.6 um^2 each): 7.7 to 10.4 V
   against ``vss_in`` and 5.4 to 7.8 V against ``vss_out`` over the four corners (``esd`` in
   ``signoff run signoff/impadine.toml``). The other four rows hold, 4.38 V at worst.
2. A string of three n+ to p-well diodes from the pad to ``vss_in``, each in its own p-well, which a scratch
   deck on the schematic pad network ran. With 12 stripes of 20 um each the gate read 4.66 V at tt but 5.72 V
   at slow_cold. With 17 stripes the string leaked 352 nA at slow_hot, which R_bias turned into a 63 mV lower
   gate bias, the pad held 192 fF, and with the match picked again (Ls 2 nH, Lg 10 nH) S21 fell to 9.72 dB at
   slow_hot and the noise figure rose to 1.84 dB at tt.
3. Every diode four times larger (``make esd-size``, ``records/esd_size.md``, on the schematic pad network
   at tt): 6.93 V against ``vss_in`` and 4.91 V against ``vss_out``, but S11 rose to -6.09 dB and the noise
   figure to 2.17 dB, against -13.81 dB and 1.60 dB at the drawn size. Twice the size gave 8.23 and 5.44 V.

A clamp on ``vss_in`` would leave only the up diode and the clamp, but its off-state capacitance of several
picofarads from vdd to ``vss_in`` would join the grounds through the decoupling, which a 10 ohm join already
shows to be unstable. The datasheet states the level at which both zaps hold 5.0 V.

Package margin
--------------

With both ground returns at 0.75 nH mu fell to 1.013 near 6.2 GHz at fast_cold with the ESD diodes in (on
the schematic pad network), and to 1.048 in the band. The two returns resonate with the coupling between the
grounds (about 0.5 pF: the pad shield, the pair, the wells and the wiring), and only R_gnd and the
cascode-gate damper damp it, while reverse transmission through the cascode gate and the input lead makes the
in-band dip. Changing either core resistor traded one dip against the other. Three attempts, scratch copies
of the top level and the output tap at every corner:

1. Ls of 1.4 nH: mu 1.052 at fast_cold near 4.8 GHz, noise figure 0.05 dB higher at tt.
2. Ls of 1.3 nH and the output leak at about 510 ohm: 1.067 near 5.6 GHz at fast_cold.
3. Ls of 1.2 nH, C2 of 1.70 pF and the leak at 430 ohm: 1.073 at slow_hot at worst, taken.

On the drawn pad network the third gave 0.988 near 5.75 GHz at fast_cold, because the cell's wiring put
60 fF between ``vss`` and ``sub``, and each diode of the pair had two stripes. With the pair at one stripe
each the cell holds 39 fF there and mu read 1.048. Ls at 1.3 nH then gave 1.062 at worst (slow_hot) and
1.072 at fast_cold, and 1.020 at 0.8 nH and 0.968 at 0.85 nH at fast_cold (``sp --at l_ground=...``), so the
package must hold each return at 0.75 nH or less. With 1 nH returns fast_cold still falls to 0.81, a listed
miss. Lg was then picked at 9.6 nH, where S11 is -12.1 dB at fast_cold and -12.4 dB at slow_hot (``sp --at
lg_value=9.25n,9.5n,9.75n,10n``), and the noise figure at tt is 1.63 dB.

Grounds, oxides and the package
-------------------------------

The runs in this section simulate ``lna_core``, ``lna_bias`` and ``lna_padcap`` as extracted unless they say
otherwise. Trials marked scratch ran on edited copies of the netlists under ``build/``, outside the project.

* M1 and M2 are now one stack a finger, with a shared d1 diffusion of 0.21 um that carries no contact, both
  in M1's p-well on ``vss_in``. d1's extracted wiring fell from 165.7 fF (mostly the metal3 plate between
  the two old rows) to 7.7 fF over its 120 nodes, and its junctions from 70.2 to 50.4 um^2. M1's gates are
  contacted at one end only, so the gate-resistance estimate rose from 1.72 to 3.44 ohm at tt. The row's
  deep n-well is longer, and ``vss_in`` to vdd rose from 57 to 97 fF. The first cut ran the s and d buses
  over each other's columns (57 fF from d to s), and moving them to the outer halves of the row left 23 fF.
* With M2 on ``vss_in`` and d1 small, mu fell to 1.046 at 10 GHz at slow_hot with the board's returns and
  to 1.025 near 5.9 GHz at fast_cold with both returns at 0.75 nH (Lg 9.6 nH). With the returns apart and
  coupled it fell further: 0.935 at fast_cold with ``vss_in`` at 0.75 nH, ``vss_out`` at 0.2 nH and k of 0.3.
  Above 10 GHz both ports are nearly lossless (abs(S11) 0.996, abs(S22) 0.95 at 10 GHz), so mu sits close
  to 1 there whatever the gain.
* Scratch attempts that did not help: the core's d to s wiring removed (0.013 up at fast_cold) or its d to g
  wiring (0.007 down), R_cas_damp raised by 130 or 330 ohm (fast_cold up, tt and the slow corners still 1.03
  near 14 GHz), and another 144 fF on the d1 nodes (1.046 to 1.051 at slow_hot). On the ground side, on the
  earlier core with M2's body moved to ``vss_in``, R_gnd from 9 to 300 ohm, a series R and C of 25 to 200 ohm
  with 0.2 to 10 pF between the grounds, and 10 to 100 ohm in series with the pair all left the grid's worst
  point at or below its 0.966, and every resistive path beside R_gnd made a new minimum near 2.1 GHz.
* The tap's C2 carries the output current to ``vss_out``, and above the band its Q makes that current ring
  the two ground leads. R_c2, a res_generic_po under C2, spoils that Q. Plain resistors of 3 and 5 ohm (scratch, nine
  board cases at fast_cold) gave 1.020 and 1.077 at worst, with ``vss_in`` at 0.75 nH, ``vss_out`` at 0.1 nH
  and k of 0.3. The kit resistor at 60 um width (5.5 ohm with its heads) gave 1.044 there, 30 um 1.155, and
  40 um (8.3 ohm), which we took, gives 1.099. R_c2 costs 0.6 dB of S21 and 0.01 dB of noise figure at tt.
* The grid takes k of 0 and of the limit, because mu does not fall steadily with k: at fast_cold with both
  returns at 0.75 nH it read 0.992 at k of 0, 1.031 at 0.1, 0.996 at 0.2 and 0.958 at 0.3 before R_c2.
* Lg was picked on the merged core. The design mode's Lg-only picks were 9.20 nH at tt, 8.71 at slow_hot,
  8.91 at slow_cold and 9.88 at fast_cold (``python3 -m impadine.noiseparams --design`` on each corner's
  ``noiseparams`` run). The sp bench at 9.0, 9.2, 9.4 and 9.6 nH gave a worst S11 over the corners of -11.8,
  -12.7, -13.4 and -12.7 dB (``sp --at lg_value=9n,9.2n,9.4n``), so Lg is 9.4 nH, with the noise figure at
  1.570 dB at tt.

Negative zaps and the ground pair
---------------------------------

With every oxide read and the kit's clamp, the negative zaps against vdd and ``vss_out`` fail on the bias's
output pmos, whose gate follows vdd while its drain follows ``vss_in``, and on M1's gate against d1. Both
zaps cross the ground pair. Three attempts:

1. The pair alone scaled (``make pair-size``, ``records/pair_size.md``, schematic pad network). At tt eight
   times the drawn size holds both zaps (4.88 and 3.06 V), and six times holds the one against ``vss_out``
   but leaves 5.20 V against vdd. ``mu_grid`` at fast_cold is 1.06 at six times and 0.99 at eight, and a
   scratch run at every corner gave 1.033 (six times) and 0.906 (eight times) at slow_cold.
2. A second down diode, D_down2, from the pad to ``vss_out`` in the substrate, so that both zaps reach the pad
   without the pair (scratch schematic netlists through ``records/pad_network.toml``). With 36 um^2 and the
   pair as built the zap against vdd still read 5.63 V at slow_hot, on the bias pmos. With D_down at 27 um^2,
   D_down2 at 36 um^2 and the pair at four stripes every negative zap held (4.75, 4.05 and 1.90 V at worst),
   ``mu_grid`` was 1.099, S11 -12.6 dB and the noise figure 1.537 dB at tt.
3. That network drawn (a scratch branch). Its pad held 167 fF in place of 122 fF, and its two grounds 209 fF
   of junctions and wiring in place of 66 fF, mostly the larger pair islands. The negative zaps matched the
   schematic, but ``mu_grid`` fell to 0.933 at slow_cold, S11 rose to -9.3 dB at slow_hot and the noise figure
   to 1.634 dB at tt. R_c2 at 25 um and Lg of 8.8 or 9.1 nH gave 0.939 and -10.2 dB. We kept the built
   network, and the two rows stand in ``signoff/pending``.

The positive zaps against the grounds cross the up diode and the clamp, which drops 2.87 V at 1.33 A at tt
(the made-up clamp of the first bench dropped 3.42 V). Against ``vss_out`` that gives 5.94 to 7.35 V, and
against ``vss_in``, which crosses the pair too, 8.63 to 12.06 V, and still 7.47 V with the pair at sixteen
times. The same zap puts D_down beyond its card's breakdown voltage (1.15 times at the slow corners). The
three attempts of the earlier section stand for these rows.

The pad's stripes keep 1.0 um from their taps and the pair's 0.5 um, with taps on both sides of every 20 um
stripe. At the low-injection sheets of the kit's cards (3816 ohm/sq for the p-well, 1700 for the n-well)
those wells add 24 ohm to D_down, 11 ohm to D_up and 21 ohm to each diode of the pair. With them every zap
reads 12 to 29 V (``make well-resistance``, ``records/well_resistance.md``). The rows take the wells as
flooded by the zap's carriers and leave them out, which is the one assumption that all the ESD figures rest
on.

Output tap and its ESD
----------------------

``lna_outmatch`` now carries the output pad's two diodes, four p+ stripes each, 1 um from their taps as
at the input, and is drawn itself. C2 went from 29 to 28 um to give back the diodes' capacitance (about 55 fF
and 35 fF at the output's 0 V, from a one-diode deck outside the project).

* The down diode was first drawn as at the input, n+ stripes in the substrate on ``vss_out``. ``rfout`` sits
  at 0 V, and the output swing took it past 0.1 V forward, where the kit's n+ card's sidewall charge steps
  (see Benches). The model bench's power sweep stopped with "timestep too small" from -23 dBm at fast_cold
  to -18 dBm at slow_hot, and so did the two-tone record at -25 dBm. With the down diode made p+ on
  ``vss_out`` in an n-well island on ``rfout``, the sweep runs at every corner. The island adds 37 fF from
  ``rfout`` to ``vss_out`` (74 fF with its wiring), and S21 at tt moved by under 0.01 dB.

* Drawn with C1 at 24 um (and the n+ down diode), the gain peaked at 2.095 GHz at tt against 2.12 GHz on the schematic. The kit's
  Magic technology counts metal4 over metal3 across both MIMs (47 fF across C1 and 64 fF across C2), and a
  scratch netlist without that overlap put the peak back at 2.115 GHz. The sp bench at tt on the drawn cell
  (scratch runs, C1 and C2 sides in um) gave:

  ======  ======  =========  ===========  ===========  ======
  C1      C2      peak, GHz  S21 min, dB  S22 max, dB  S11
  ======  ======  =========  ===========  ===========  ======
  24      28      2.095      12.93        -12.2        -15.8
  23.5    28      2.115      13.00        -10.9        -15.3
  23      28.5    2.130      13.01        -9.6         -14.7
  23      27      2.135      13.14        -9.8         -14.8
  ======  ======  =========  ===========  ===========  ======

  At 23 and 27 um S22 rose to -7.5 dB at fast_cold (-8.3 dB at 23.5 and 28 um), and the worst S11 over the
  corners to -12.9 dB, so we took 23.5 and 28 um, which puts the peak about 20 MHz below the band's centre
  as extracted and near it without the overlap.
* The first cut of the drawn tap failed DRC on capm.11: C2's MIM stood closer than 1.34 um to C1's bottom
  plate. C2 now sits 1.2 um further from C1 than the two generated cells' outlines touching, and DRC is
  clean (``signoff run signoff/lna_outmatch.toml``).
* Lg was picked again on the four drawn cells. The design mode's Lg-only picks are 9.17 nH at tt, 8.69 at
  slow_hot, 8.88 at slow_cold and 9.85 at fast_cold, and the sp bench at 9.2, 9.4 and 9.6 nH gave a worst S11
  over the corners of -12.65, -13.22 and -12.57 dB (``signoff sim signoff/impadine.toml sp --samples 0 --at
  lg_value=9.2n,9.4n,9.6n``), so Lg stays 9.4 nH. The noise figure is 1.570 dB at tt.
* The zaps at ``rfout`` hold 5.0 V on every oxide except the positive one against ``vss_in``, which crosses
  D_up, the clamp and the ground pair in series and puts 10.5 V from gate to drain of the bias's output pmos
  at tt. Three attempts, each at tt for the zaps and at fast_cold for mu:

  1. The pair alone scaled (``make pair-size``, ``records/pair_size.md``): 7.61 V at two times, 5.16 V at
     six times and 4.83 V at eight times, where ``mu_grid`` falls to 0.999.
  2. A third pad diode, p+ from ``rfout`` in an n-well on ``vss_in``, of D_up's size (scratch top level):
     2.00 V, and the zaps at ``rfin`` fell too (10.16 V positive against ``vss_in``, 7.16 V negative against
     vdd), because the output's down diode and this one form a second path from ``vss_out`` to ``vss_in``.
     ``mu_grid`` fell to 1.046 at fast_cold, with the new well's capacitance to the substrate left out.
  3. A second kit clamp from vdd to ``vss_in`` (scratch HBM and sp benches): every zap at tt held except the
     positive one at ``rfin`` against ``vss_in`` (5.80 V), but the clamp's off-state capacitance from vdd to
     ``vss_in`` joins the grounds through the decoupling, and mu fell to 0.941 near 5.5 GHz at fast_cold with
     the board's own returns, and to 0.665 over the grid.

  The row stands in ``signoff/pending``.

Supply decoupling
-----------------

The recorded sweep of the supply lead (``sp --corner tt --at l_supply=0.5n,1n,2n``) moved in-band S21 from
15.1 to 13.5 dB, against 0.5 dB allowed. The 10 ohm damping resistor of the decoupling sat in the loop of the
tank's RF current (Ld, vdd, decoupling, ``vss_out``, C2, C1). We added 6.8 pF of undamped MIM from vdd to
``vss_out`` for that current, and kept 41 pF behind 4.4 ohm, four times as much, to damp the lead resonance.
The spread fell to 0.14 dB (16.37, 16.29 and 16.23 dB at 2.14 GHz with the present input), and the gain
rose by about 1.3 dB.

The lower loss out of band took mu to 0.994 near 4.6 GHz at fast_cold. M1's source junction to the substrate,
tied to ``vss_out``, coupled the output ground into the input loop. M1 now has its own p-well, tied to
``vss_in``, which the layout must draw over deep n-well. mu came back to 1.055 at fast_cold.

Bias
----

The first pre-mirror used a standard-threshold pmos diode of 8 um by 1 um. At 100 uA it needed about 1.55 V,
which left 0.25 V at tt and 0.15 V at slow_cold for the nmos mirror and its enable switch, both then in triode
(``supply`` runs at every corner). The core ran at 3.19 mA at tt and 2.27 mA at slow_cold against 4.0 mA
designed. Low-threshold pmos of 32 um by 1 um at 1:4 keep about 0.8 V there at slow and cold. The replica
went from 12 to 13 of M1's 120 fingers at the same time, so the core runs at 9.2 times 400 uA. The supply
current is now 4.22 mA at tt, with a spread of 2.6% over 20 mismatch samples.

Benches
-------

ngspice-45 stops with a segmentation fault on ``meas`` after an ``sp`` analysis. The sp bench takes its
figures with vector functions and loops over the sweep instead.

The sp bench first took the peak of abs(Z) at vdd up to 10 GHz, where it is only the lead's own reactance
(25 ohm at 10 GHz at every corner), so it could never show the lead resonance. It now reads up to 2.11 GHz
and finds the damped resonance: 5.2 ohm at 0.61 GHz at tt, 4.6 to 6.2 ohm at the other corners.

The first grid of ground returns held its coupling values in a vector, and the ``destroy`` that clears each
case's sweep removed it with the sweep's plot, so every run stopped at the second case with "no such
variable". The grid now loops over shell variables.

The HBM bench's raw files hold every internal node of every MOS card, about 25 MB a zap. The post script keeps
only the nets that it reads (``hbm_waveforms.npz``) and deletes the raw files after a good read.

The first HBM zaps ran 60 ns. M1's gate to d1 peaked at 94 ns in the negative zap against vdd at slow_cold
(10.57 V against 10.54 V at 60 ns), so the zaps run 300 ns, and 600 ns gave the same figures at every corner.

ngspice 45 continues a diode's sidewall charge above fcs times php from the bottom junction's terms, so the
kit's n+ to p-well card (pb 0.729 V, php 0.2 V) steps by about 0.5 fC a stripe at 0.1 V forward. With diodes
at both pads a pad or ground drifts slowly through that point in some zaps, and the transient stopped with
"timestep too small" (two zaps at ``rfout`` at tt) or crawled for over nine minutes (the negative zap at
``rfin`` against ``vss_out`` at slow_hot). The HBM bench finds every instance of that card in ngspice's
expanded listing and raises its php and tphp so that the two charges meet at every temperature. The card's
mjsw is 0.0009, so the capacitance moves by under 0.05%.

Model
-----

Every run in this section is the ``model`` bench (``signoff sim signoff/impadine.toml model``) on the extracted
core and bias.

We first fitted the model's small-signal part to the chip's own S-parameters, from ``rfin`` to ``rfout``. The
best fit missed S11 by up to 0.05 and S21 by 2%, and behind the board network its S21 at 2.14 GHz read
15.60 dB against the transistors' 15.83 dB at tt. The chip's input is nearly reactive (32 - j145 ohm at
2.14 GHz, abs(S11) of 0.9), and Lg tunes that reactance out, so an error of 0.01 in S11 moves the matched input
impedance by about 3.5 ohm and the gain by about 0.3 dB. Weighting S11 more only moved the error into S21. The
fit now takes the S-parameters through the board network, as the sp bench sees them, and the gain error at
2.14 GHz is 0.05 to 0.09 dB at the four corners. Two terms were added to reach it: a series loss in the
output inductor, for the slope of S22, and a first-order phase term on gm, for the slope of S21. The worst
misfit over 1.9 to 2.4 GHz is still 7 to 11% of S21, at the band edges of the fit.

The transistors compress smoothly from the lowest power, with no expansion at any corner. Their input P1dB
lay 0.8 dB (tt) and 1.5 dB (fast_cold) below that of the fitted cubic alone, so the model's output limiter is
fitted to it there. At slow_hot and slow_cold the cubic alone already compresses 0.1 to 0.15 dB earlier, and
the limiter stays out.

The first deck of the model's noise test set the source's ``dtemp`` from ``@rsource[temp]`` before any
analysis and read a noise factor of 2.75 where the model's parameters give 1.717. With ``op`` run first it
reads 1.7167, so every deck that sets ``dtemp`` this way runs ``op`` first.

IIP3 is set at the output, where the drain current and voltage swing clip, so it moves little with the input.
On scratch copies at tt, Ls of 0.1 nH or 1 pH, a Q of 80 on both on-chip inductors and Ls returned to
``vss_out`` each raised the gain by 0.5 to 3.5 dB and left the model's IIP3 at -4.7 to -5.8 dBm. A reference
current of 40 uA gave -4.9 dBm, but the transistors then compressed more slowly than the cubic above -16 dBm,
and their input P1dB of -8.6 dBm lay 5.7 dB above the model's, beyond what the limiter can follow because it
only compresses. The row ``model_p1db`` would catch such a design. No single slip of the top level or the
undrawn leaves took IIP3 near -12 dBm, and a slip in a drawn cell changes its devices, so signoff refuses its
extraction. The planted model fault is therefore one that the model's gain agreement catches
(``output_pad_in_picofarads``): with the output pad estimate at 75 pF the output is nearly shorted, the
transistors' S21 falls to -1.5 dB at tt, and the unilateral model misses it by 1.18 dB at 2.14 GHz (0.87 dB
when its fit starts from the 76 pF that the tap then holds). That device does not compress by 0.1 dB up to
-4 dBm, so its cubic fit is refused. The bench then prints the small-signal and noise figures alone, and the
large-signal rows fail as unmeasured.

The first cut of the fit took every power within 0.2 dB of the lowest power's gain, up to -20 dBm, at
ngspice's default reltol. The local slope of the gain against power scattered by about 20% below -29 dBm,
and the fit up to half the top power moved IIP3 by 0.2 to 0.36 dB, by 0.54 and 0.62 dB on two scratch
copies with the grounds of ``lna_amp`` or ``lna_bias`` swapped, and by 0.6 dB at fast_cold with a 0.1 dB
range. With reltol at 1e-4 in the sweep decks the scatter fell below 3% at the same run time, and the
slope still rose by about 15% from -30 to -22 dBm, a real fifth-order term. The fit now stops at 0.1 dB,
the sweep is denser below -20 dBm, and halving moves IIP3 by 0.08 to 0.30 dB at the four corners.

On the merged core the model's P1dB row first failed at slow_cold and slow_hot (``model`` in ``signoff run
signoff/impadine.toml``). The transistors there compress more slowly than their low-power cubic: at
slow_cold the cubic alone reaches 1 dB at -10.84 dBm, while the transistors reach it at -8.67 dBm, with IIP3
at -1.27 dBm. The limiter can only add compression, so the model stayed at the cubic's P1dB, 2.26 dB early.
Three forms of a fifth-order term a5 were tried first on the model's describing function in Python, with a
synthetic cubic whose own P1dB lay at -12.64 dBm:

1. a5 held under 9/20 of a3 squared, so that the transfer has a peak and never rises again. It moves P1dB by
   about 0.3 dB at most, against the 2.2 dB wanted.
2. a5 alone set for the target P1dB. Past about 2 dB the gain only dips to 1 dB at the bottom of a shallow
   well and recovers, so the model's own sweep could find no P1dB or a false one.
3. a5 set to leave 0.5 dB of compression at the target, with the limiter adding the rest. The fifth-order
   rise then fights the limiter, the gain stays within 0.02 dB of the 1 dB line over 2 dB of power, and P1dB
   came out 0.35 dB early for a target 3.6 dB past the cubic and 4 dB late for one 4.6 dB past it.

The model now takes the saturating form v / (1 - a3 v^2 / soft)^soft where the cubic compresses early. It has
the cubic's a3, so IIP3 stays the cubic's, never folds back, and reaches 1 dB from 0.84 dB past the cubic
(soft of 0.5) to far beyond it as soft falls. ``soft`` is fitted by bisection to the transistors' P1dB, and
a target under 0.84 dB past the cubic keeps whichever of the two lands closer. On the merged core it takes
0.31 at slow_hot and 0.16 at slow_cold, tt keeps the cubic (0.19 dB short), and fast_cold the limiter. The
model's IIP3 at slow_cold moved from -1.22 to -1.05 dBm, and its fit at half the range moves it by 0.10 dB.

Two-tone record
---------------

The first two-tone deck computed each tone's amplitude as ``{sqrt(8*50*1e-3*pow(10, p_tone_dbm/10))}``, and
``signoff sim --at p_tone_dbm=...`` stopped with "the deck never uses {p_tone_dbm}". signoff's check does not
see a use inside a ``{...}`` expression that holds a space, and the same expression without spaces passes
(a scratch deck with both forms). The deck now
hands the power to its source subcircuit as ``p_dbm={p_tone_dbm}``, and the defect stands in
``signoff/pending`` as a tool row.

Under two tones at -30 dBm a tone with ngspice's default tolerances the pad's average climbed about 0.1 mV per
100 ns and the cascode gate rose above vdd, which made false memory effects in the two-tone (IIP3 of -2.62 and
-2.30 dBm on the two sides at 5 MHz spacing). The two-tone, function and model-sweep decks now run with
reltol of 1e-4, vntol of 1e-8 and chgtol of 1e-18, and a run with both tones off holds the pad's DC to under a
microvolt. abstol stays at its default, because 1e-14 stopped the model's sweep at -25 dBm in its first step,
and the two-tone products at -25 dBm came out the same with or without it.
