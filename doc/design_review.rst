Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the
requirements and the plan. They worked concrete cases by hand and ran no simulation. A second review of
the plan and the requirements added cases R2.1 to R2.3, and a review of the landed schematic before the
layouts added R3.1 to R3.6, and a review of the plan beyond the specification (ESD at the RF pads, the
drawn leaves and the bypass gain step) added B1 to B5. A review of the built input network added R4.1 to R4.6,
and a review of the plan for the grounds, the oxides and the package added P1 to P5. Later findings from our own simulations are kept here
too, because they changed the architecture (S1 to S4). Every finding has a test or a run, named below, except
B1, B4 and B5, which concern the bypass gain step, not built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR1
     - Input and output shared one ground return. With 0.2 nH of common lead the ground moves by about
       0.17 of the output voltage, fed back under Ls, and mu falls to about 0.9 near 3.2 GHz.
     - high
     - Two returns, ``vss_in`` (Ls, input pad, bias, cascode gate bypass) and ``vss_out`` (core substrate,
       decoupling, output tap), each with 0.5 nH and 0.1 ohm in every bench.
     - Row ``mu`` at every corner. Planted fault ``tap_on_input_ground`` (output tap on ``vss_in``) must fail
       it, and does (mu 0.10 to 0.17 on the extracted cells). ``make coupling`` runs the sp bench with 1 nH
       ground leads: mu 0.735 at fast_cold on the extracted cells, a listed miss.
   * - DR2
     - The 1 nH supply lead with 20 pF of decoupling resonates near 1.1 GHz with a Q of 14, and through M2's gate
       and Cgd the input resistance turns negative there.
     - high
     - Decoupling of 41 pF behind 4.4 ohm, near sqrt(L/C), beside 6.8 pF undamped for the tank's RF
       current (see S3), and M2's gate on its own node, fed from vdd through 20 kohm of res_high_po and
       bypassed locally.
     - The sp bench prints mu over 0.3 to 6 GHz with its frequency and the peak of abs(Z) at the chip's vdd
       below the band, at every corner (4.6 to 6.2 ohm near 0.6 GHz on the schematic, ``sp``). Recorded sweep of the supply lead at tt (``--at l_supply=0.5n,1n,2n``): in-band S21
       of 16.37, 16.29 and 16.23 dB at 2.14 GHz, mu at least 1.040, gain peak at 2.14 to 2.15 GHz.
   * - DR3
     - ngspice-45's ``temp=`` on a resistor puts its noise at 317 K for a 290 K source, so F - 1 reads 8.5% low.
     - high
     - The source's noise temperature is set in the control block with ``dtemp`` from the instance
       temperature, and the load is noiseless (``noisy=0``).
     - Row ``noise_check`` at every corner: the noise bench's source and formula on a matched 6 dB
       attenuator must read 1 + (L - 1) T / 290 within 0.02 dB.
   * - DR4
     - A replica of 1/40 of M1 spreads the core current by 7 to 9% (one sigma) and S21 by up to 1.5 dB.
     - high
     - A long-channel pre-mirror (1:1 in nmos, 1:4 in pmos) feeds 400 uA into a replica of 13 of M1's
       120 fingers.
     - Row ``idd_spread`` (20 samples at tt) and row ``s21_mismatch`` (20 samples at every corner).
   * - DR5
     - R_bias of 20 kohm at the pad adds about 0.2 dB of noise figure.
     - medium
     - R_bias of 150 kohm. The supply bench runs ten time constants of R_bias with the board DC block.
     - The noise bench prints R_bias's share, held by the project row ``rbias_noise`` (0.05 dB at most).
   * - DR6
     - The locked corners move the MIM, the pad and Cgs in directions that partly cancel at the input. The
       crossings do not, and S11 reaches -6.3 to -7.7 dB there.
     - medium
     - Typical S11 target of -14 dB or lower. The crossings are run once outside CI.
     - ``make crossings`` (``records/crossings.md``): every crossing meets every row on the extracted cells
       with the board's nominal ground returns, S11 at worst -13.31 dB at ss with res and cap low, 1.7 V and 85 C.
   * - DR7
     - A 6% shift of the output tank costs 1.7 to 1.9 dB at the far band edge with a loaded Q of 5.
     - medium
     - Loaded Q near 4, the value that gives the most gain with an unloaded Q of 8.
     - The sp bench prints S21 at 2110 and 2170 MHz and the peak-gain frequency. Rows ``s21`` and
       ``s21_mismatch``.
   * - DR8
     - With a series output tap mu at 10 MHz sits within 1e-6 of 1, so the locked row has no margin.
     - medium
     - A res_high_po leak from ``rfout`` to ``vss_out`` keeps loss at the output below the band (1 kohm
       first, 430 ohm since the package margin). The margin is read over 0.3 to 6 GHz as a project figure.
     - The sp bench prints mu_min and mu_margin at every corner.
   * - DR9
     - The gate-resistance estimate left out the poly contacts and the res corner, so NF read about
       0.03 dB low.
     - low
     - ``lna_gate_resistance`` adds the distributed poly (both ends contacted), one contact at each finger
       end and the strap, from the kit's ``sw_rp1`` and ``sw_rcp1``.
     - A test of the estimate on 40 fingers of 2 um against the hand figure.
   * - R2.1
     - The rows asked on extracted transistors are judged on schematics, because the configuration is of kind
       models and no step puts the extracted core and bias into the benches.
     - high
     - ``signoff/lna_core.toml`` and ``signoff/lna_bias.toml`` are of kind analog, and ``impadine.toml``
       gives both cells their layouts, so every transistor bench there, ``noiseparams`` too, simulates their
       extractions. signoff extracts each run afresh from the layout, and each analog configuration includes
       the other cell's netlist from ``make extract``, which make rebuilds when its layout is newer. The
       model's power sweep must do the same once it exists.
     - The run notes of ``signoff run signoff/impadine.toml``, which name ``lna_padcap`` and
       ``lna_outmatch`` as the only cells simulated from their schematics.
   * - S1
     - With the cascode gate bypass on ``vss_out`` the tap current moved M2's gate, and mu fell to 0.96
       near 4.5 GHz at fast_cold.
     - high
     - The bypass returns to ``vss_in``, so ``lna_core`` has both grounds as ports.
     - Row ``mu`` at fast_cold.
   * - S2
     - An undamped cascode gate bypass let mu fall to 0 near 13 GHz with 0.5 nH ground leads, and to 0.1 at
       10 GHz with 1 nH.
     - medium
     - 100 ohm of poly in series with the bypass. It costs 0.2 dB of noise figure.
     - Recorded sp runs at tt with ``l_ground`` at 0.5 and 1 nH, and an extended sweep to 30 GHz outside the
       bench.
   * - S3
     - The damping resistor of the decoupling sat in the loop of the tank's RF current, so in-band S21 moved
       by 1.6 dB as the supply lead went from 0.5 to 2 nH.
     - medium
     - 6.8 pF of undamped MIM from vdd to ``vss_out`` carries the tank current, beside 41 pF behind 4.4 ohm.
     - The recorded supply-lead sweep of DR2.
   * - S4
     - With M1's substrate on ``vss_out`` its source junction coupled the output ground into the input loop,
       and mu fell to 0.994 near 4.6 GHz at fast_cold once the decoupling had less loss.
     - high
     - M1 sits in its own p-well tied to ``vss_in``, to be drawn over deep n-well. The rest of the core taps
       the substrate to ``vss_out`` only.
     - Row ``mu`` at fast_cold, and the layout's LVS once it is drawn.
   * - R2.2
     - The core tapped the substrate to ``vss_out`` and the bias to ``vss_in``, micrometres apart in one
       substrate, which joins the two grounds that stability needs apart. 10 ohm between them is 4.2 ohm of
       transfer impedance at 3 GHz.
     - high
     - ``lna_bias`` gained a port ``sub``, tied to ``vss_out`` at the top level, whose ring is its only
       substrate tap. All of its nmos sit in one p-well over deep n-well on ``vss``, as M1 does in the core.
     - LVS of both drawn cells, the fault ``core_without_deep_nwell`` (caught by LVS, which finds
       ``vss_in`` and ``vss_out`` shorted through the substrate), and ``make coupling`` with 10 and 1 ohm
       across the grounds: mu 0.44 to 0.62 on the extracted cells, listed as misses.
   * - R2.3
     - One cubic fitted up to compression can report an IIP3 several dB too high for a device that expands
       before it compresses.
     - medium
     - The model bench fits the cubic to the complex gain only up to the last power within 0.1 dB of the
       lowest power's gain, and refuses the fit when its worst misfit exceeds a tenth of the largest fitted
       deviation or when the fit up to half that power moves IIP3 by more than 0.5 dB.
     - ``tests/test_compression.py``: a gain that rises 0.07 dB and then falls must fail, as must a strong
       fifth-order term. On the extracted cells the halving moved IIP3 by 0.08 to 0.30 dB (``model`` bench).
   * - R3.1
     - The pad shield's 180 fF from ``vss_in`` to the substrate and M1's 60 fF of well to vdd, both
       lossless, took mu to 0.59 at tt and 0.04 at fast_cold near 8 to 9 GHz.
     - high
     - The shield is in ``lna_padcap`` and the wells come from the extraction. R_gnd of 100 ohm across the
       grounds damps the loop of the two leads, the bias's deep n-well holds only its nmos (33 fF to vdd),
       and the cascode-gate damper is 170 ohm so that twice the coupling holds.
     - Rows ``mu`` and ``mu_floor`` (1.05) at every corner, 1.084 at worst on the extracted cells.
       ``make coupling``: twice the coupling 1.041 at worst, 100 ohm across the grounds 1.062 at worst,
       10 and 1 ohm listed as misses.
   * - R3.2
     - The res_generic_po card has no contact term and the extraction adds no resistance, so the 100 ohm
       damper was 245 ohm in silicon and the 4.4 ohm one 10 ohm.
     - high
     - The card's ``r`` carries the heads that the kit's generator draws (the contacts and 1.9 um of poly at
       each end, from ``sw_rcp1`` and ``sw_rp1``, so it follows the res corner), the dampers are sized with
       it, and ``impadine/heads.py`` writes it onto the extracted core.
     - ``tests/test_heads.py`` compares the schematic's heads with the drawn GDS and checks the netlist
       that it writes. The core's netlist in ``signoff run`` carries them.
   * - R3.3
     - The noise bench probed R_bias as ``xlna.xbias.xr_bias``, which the extraction renumbers, so the rows
       nf, rbias_noise, nf_agreement and rn_reduction would fail.
     - high
     - ``impadine/noiseshare.py`` finds R_bias as the res_high_po of ``lna_bias`` and fails unless they
       form one chain from ``vg``. The extraction gives four segments.
     - ``tests/test_noiseshare.py``, and row ``rbias_noise`` on the extracted bias (0.023 dB at worst).
   * - R3.4
     - Each analog configuration would judge its row beside the other drawn cell with no wiring at all.
     - medium
     - Each includes the other cell's extracted netlist from ``make extract``.
     - The row of each analog configuration, ``nf`` with the drawn core and ``s11`` with the drawn bias.
   * - R3.5
     - Once the core is drawn, a fault patched into its schematic moves no figure.
     - medium
     - The circuit fault patches the top-level SPICE, and the layout fault patches the core's layout script
       and draws it again.
     - The faults check of ``impadine.toml`` (``tap_on_input_ground``, caught by ``mu``, and
       ``output_pad_in_picofarads``, the output pad estimate in the top-level SPICE, caught by
       ``model_gain``) and of
       ``lna_core.toml`` (``core_without_deep_nwell``, caught by ``lvs``).
   * - R3.6
     - The model stands between rfin and rfout and needs the chip's own noise parameters there.
     - medium
     - The model bench runs the noise-parameter functions itself and takes the pad shunt and the bare core
       at ``rfin``, without the board network, whose loss the benches carry.
     - Project row ``model_nf``: the model's noise figure in the board network against the noise bench,
       0.1 dB at most (0.036 to 0.075 dB on the extracted cells).
   * - B1
     - The bypass would join the pad, near 480 ohm with Lg of 10.9 nH then, to the drain node, near 214 ohm, so S11
       in bypass could not reach -10 dB with plain DC blocks.
     - high
     - Planned: the d-end DC block is a series capacitor of about 0.25 to 0.33 pF that steps d up to the
       pad's level. The pad now sits lower, with Lg at 9.4 nH, and the capacitor is picked again with the
       bypass.
     - Not built yet. The bypass rows (bypass_s21, bypass_s11, bypass_s22) will cover it.
   * - B2
     - A positive zap from ``rfin`` against ``vss_in`` has no diode path, because the deep n-well blocks every
       diode between the grounds, and R_gnd alone carries 1.33 A.
     - high
     - An anti-parallel pair of p+ to n-well diodes joins ``vss_in`` and ``vss_out`` in ``lna_padcap``, and
       the HBM bench zaps ``rfin`` against ``vdd``, ``vss_in`` and ``vss_out`` in both polarities. The path
       against ``vss_in`` still crosses the up diode, the ring's clamp and the pair, and the largest oxide
       voltage reaches 8.6 to 12.1 V there and 4.6 to 7.3 V against ``vss_out`` with the kit's clamp,
       listed misses (``doc/design_notes.rst``, ESD). R4.1 and R4.2 cover the negative zaps.
     - The ``esd`` bench's project rows at every corner in ``signoff run signoff/impadine.toml``. The
       positive zap against ``vdd`` and the negative one against ``vss_in`` hold (4.38 V at worst,
       slow_cold).
   * - B3
     - The 05v5 diode cards carry 981e-12 ohm in series, so a gate-voltage row on them passes a diode of any
       size.
     - medium
     - ``rs_int`` of each diode in ``lna_padcap`` carries the contacts and diffusion of its drawn stripes,
       from ``sw_rcn`` so that it follows the res corner, and ``impadine/diodes.py`` writes it onto every
       extracted stripe.
     - ``tests/test_diodes.py`` compares the contact counts in ``rs_int`` with the cuts drawn in the GDS.
       ``make esd-size`` (``records/esd_size.md``) runs the HBM bench with every diode scaled from a quarter
       to four times.
   * - B4
     - The T switch's source and drain at vdd/2 leave almost no overdrive (566 ohm at slow_cold for 100 um),
       and at 0 V the shunt switch conducts on negative swings.
     - medium
     - Planned: the series switches sit at 0 V when on and at vdd when off, and the shunt switch sits behind
       its own MIM with its drain at vdd.
     - Not built yet. The bypass rows at slow_cold and slow_hot will cover it.
   * - B5
     - In bypass the pad sits at 0 V, where the down diode's capacitance is least linear, and a two-tone at the
       pad gave +11.8 dBm against the +10 dBm row.
     - medium
     - Planned: the pad is held near vdd/2 in bypass by a high-value divider behind R_bias, and the amplifier is
       turned off at M2's gate.
     - Not built yet. Rows bypass_iip3 and bypass_idd will cover it.
   * - R4.1
     - The HBM rows read M1's gate to source alone. The negative zaps against ``vdd`` and ``vss_out`` put
       9.5 to 13.0 V from M1's gate to d1 and up to 9.1 V across M2's oxide while the rows read under 3.7 V.
     - high
     - Each zap's figure is the largest peak from any MOS gate to its drain, source or body in any cell, with
       the devices read from the netlists as simulated (``impadine/hbm.py``). A second down diode, D_down2
       from the pad to ``vss_out`` in the substrate, carries the negative zaps against ``vss_out`` and
       ``vdd`` without the ground pair.
     - The six ``esd_*`` rows at every corner in ``signoff run signoff/impadine.toml``, and
       ``tests/test_hbm.py``. The two positive zaps against the grounds stay listed misses.
   * - R4.2
     - The ground pair, one stripe a diode, carries three of the six zaps and drops 8.8 V at 1.33 A. At
       D_up's size it fixes the negative zaps but takes mu at fast_cold with 0.75 nH returns to 0.985.
     - high
     - R_c2 under the tap's C2 damps the ground resonance, D_down2 takes the negative zaps off the pair, and
       the pair has four stripes a diode, which holds ``vdd`` to ``vss_in`` in the negative zap against
       ``vdd``.
     - ``make pair-size`` (``records/pair_size.md``), the ``esd`` rows and ``mu_grid`` at every corner.
   * - R4.3
     - Both returns were set by one parameter. With ``vss_in`` at 0.75 nH and ``vss_out`` at 0.2 nH mu fell
       to 0.990 at fast_cold.
     - high
     - ``l_ground_in`` and ``l_ground_out`` in the board network, and R_c2 in the output tap.
     - Rows ``mu_ground_075``, ``mu_ground_in_075``, ``mu_ground_out_075`` and ``mu_grid`` at every corner,
       and ``make ground-returns`` (``records/ground_returns.md``) over the square in 0.1 nH steps.
   * - R4.4
     - The mu rows found their minima at the sweep's 10 GHz end.
     - medium
     - The sp bench sweeps to 30 GHz and prints ``mu_min_30g``. The specification's row keeps its window.
     - Row ``mu_30g_ground_075`` at every corner, and ``mu_grid``, which reads to 30 GHz.
   * - R4.5
     - The HBM bench's clamp was a made-up element, while the kit ships its own 1.8 V clamp.
     - medium
     - The bench places the kit's ``sky130_fd_io__top_lvclamp`` from vdd to ``vss_out``, copied with the
       junction areas of its fingers (``benches/lvclamp.spice``).
     - The ``esd`` rows. The datasheet states the clamp as what the IP assumes of the ring.
   * - R4.6
     - The pad reaches the diodes' card breakdown voltages, the notes' reason for leaving out the well between
       stripe and tap did not match the drawing, and the pair's resistance was quoted as 5.5 ohm.
     - low
     - Each zap prints the largest reverse voltage on a pad diode over its card's breakdown voltage. The notes
       give the drawn wells, and the datasheet gives resistances from the schematic's expressions.
     - Row ``esd_diode_breakdown`` at every corner, a listed miss in the positive zap against ``vss_in``.
       ``make well-resistance`` (``records/well_resistance.md``).
   * - P1
     - A coupling of 0.3 between the two ground bond wires took mu to 0.990 near 4 GHz at fast_cold.
     - high
     - ``k_ground`` in the board network. The datasheet allows up to 0.3.
     - The sp bench's grid and the square's rows at k of 0 and 0.3.
   * - P2
     - The merged cascode alone lowered mu at fast_cold with 0.75 nH returns from 1.072 to 0.993, and raised the
       positive zap against ``vss_in``.
     - high
     - Every record of this step is taken on the merged stack, and R_c2 restores the margin.
     - The mu rows, ``make pair-size`` and ``make ground-returns`` on the drawn merged core.
   * - P3
     - The oxide list left out the bias, whose output pmos reads 10.1 V in the negative zap against ``vdd``.
     - high
     - Every MOS of every cell is read, and ``vdd`` to ``vss_in`` is printed for each zap.
     - The ``esd`` rows, whose worst device the bench names.
   * - P4
     - Two zaps rest on D_up and the clamp, which the pair can't change.
     - high
     - None found that the match can carry. The two rows stay listed misses with their figures and attempts.
     - ``esd_positive_vss_in`` and ``esd_positive_vss_out`` in ``signoff/pending``.
   * - P5
     - A recorded worst point of the square goes stale.
     - medium
     - The sp bench takes the lowest mu over 50 board cases in every run.
     - Row ``mu_grid``.
