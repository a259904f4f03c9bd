Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the
requirements and the plan. They worked concrete cases by hand and ran no simulation. A second review of
the plan and the requirements added case R2.1. Later findings from our own simulations are kept here too,
because they changed the architecture (S1 to S4). Every finding has a test or a run, named below.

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
       it, and does (mu 0.05 to 0.11 near 2.4 to 2.7 GHz). Recorded run of the sp bench at tt with the ground leads at
       0.5 and 1 nH (``--at l_ground=0.5n,1n``): mu 1.044 and 0.950. The 1 nH case is a listed miss.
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
     - A long-channel pre-mirror (1:1 in nmos, 1:4 in pmos) feeds 400 uA into a replica of 12 of M1's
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
     - Not run yet. The crossings stand in the pending list.
   * - DR7
     - A 6% shift of the output tank costs 1.7 to 1.9 dB at the far band edge with a loaded Q of 5.
     - medium
     - Loaded Q near 4, the value that gives the most gain with an unloaded Q of 8.
     - The sp bench prints S21 at 2110 and 2170 MHz and the peak-gain frequency. Rows ``s21`` and
       ``s21_mismatch``.
   * - DR8
     - With a series output tap mu at 10 MHz sits within 1e-6 of 1, so the locked row has no margin.
     - medium
     - A 1 kohm res_high_po from ``rfout`` to ``vss_out`` keeps loss at the output below the band, for
       0.2 dB of gain. The margin is read over 0.3 to 6 GHz as a project figure.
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
     - Not built yet. When the core and bias are drawn, each gets a configuration of kind analog, and every
       transistor bench of ``impadine.toml``, the model's power sweep included, must use the netlists
       extracted from those layouts and fail if one is missing or older than its layout.
     - Listed in ``signoff/pending`` until the layouts exist.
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
