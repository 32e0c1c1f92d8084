Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the requirements and the plan alone. A second reading of the plan and the specification added case S1. The table keeps each failing case, its severity, the fix or the reason for none, the test or run that covers it and its result so far. Results are from schematic simulations at tt_027C_1v80 unless the row says otherwise. Rows that need the drawn core are marked as planned.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run, result
   * - R1
     - Residue of the last share left on C1 in a zero-bit clock scales vdac by 1.0013 per zero bit, which gives -1.3 LSB DNL at the MSB with no mismatch.
     - Breaks dnl
     - A capacitor that is not charged in phi1c stays grounded through the whole of phi1.
     - ``benches/core_update.sp``: C1 holds -1.3 uV at the end of a zero-bit phi1 after a 0.8 V share (limit 40 uV), met. The dnl bench with mismatch off: see R2.
   * - R2
     - Unequal parasitics on the C1 and C2 nodes and voltage-dependent injection of the share switch, each worth 0.5 to 1.5 LSB at the MSB.
     - Breaks dnl
     - Identical switch sets on the C1, C2 and Cd nodes, half-size antiphase dummies on the share switch, vdac read in phi1 of clock 11.
     - dnl bench, mismatch off: 0.49 LSB at the MSB transition, all other transitions within 0.21 LSB. The bench runs at typical only, with its 20 mismatch samples: worst 0.65 LSB (limit 0.9), met on the schematic. An earlier one-hot script of the design work, which was not kept, gave 0.44 LSB at ss_m40C_1v62 and 0.88 LSB at ff_085C_1v98 with mismatch off. The antiphase dummies release charge set by the two voltages before the share, which leaves a systematic error above the 0.2 LSB budget. Open, listed in ``signoff/pending``. Extracted node capacitances: planned with the core layout.
   * - R3
     - A folded-cascode follower cannot carry the 30 to 51 uA DAC load, so VREF moves with temperature after the 27 C trim.
     - Breaks fs_current
     - The bias network feeds 40 uA into VREF, the buffer supplies only the residual.
     - ``benches/refbuf_load.sp``, real switched load: VREF/VREFRAW at the end of phi1c moves +0.53 % and -0.58 % at -40 C and 85 C against 27 C, and 0.02 % at 1.62 V and 1.98 V (limit 1 %), met. With the ss and ff models the worst is -0.81 % at 85 C. fullscale with the 27 C trim held: 20.12 mA at ss_m40C_1v62 and 20.04 mA at ff_085C_1v98 (limit 19 to 21 mA), met.
   * - R4
     - Standard switches and input pairs have no overdrive at ss_m40C_1v62, so C1 falls 2 to 14 % short and the 27 C trim no longer holds.
     - Breaks fs_current, function_corners
     - Switches sized from their conductance at ss_m40C_1v62 over 0 to 1.0 V, OTA input pairs of pfet_01v8_lvt.
     - ``benches/switch_sweep.sp`` at ss_m40C_1v62: smallest switch conductance 1.08 mS, share time constant 0.54 ns (limit 0.7 ns), 0.053 % of VREF left at the end of phi1c at 0.9 V (limit 0.1 %), met. fullscale at ss_m40C_1v62 with the 27 C trim held: 20.12 mA, met.
   * - R5
     - R_ls and the FB node put a pole near 20 MHz inside the V-to-I loop.
     - Breaks pm_vtoi
     - R_ls is bypassed by 2 pF of MIM and modelled in twelve segments with their area capacitance.
     - pm_vtoi with the bias cell in the loop, six operating points: 72.0 degrees worst at tt, 72.5 at ss_m40C_1v62 and 72.1 at ff_085C_1v98 (limit 55), met.
   * - R6
     - At the zero-code pedestal the array is in weak inversion, the loop crosses over below 1 MHz and the falling step misses 1 % at 1.5 us.
     - Breaks settling
     - The loop keeps 1 MHz of crossover at the pedestal.
     - pm_vtoi: pedestal crossover 1.51 MHz at tt, 1.20 MHz at ff_085C_1v98, met. settling, falling step at tt: 0.25 % of full scale at 1.5 us (limit 1 %), met. Worst of both steps over the three corners 0.32 %, at ff_085C_1v98, met.
   * - R7
     - The reference buffer and integrator loops close inside their cells, and the transfer state is not static, so no bench can break them.
     - Breaks pm_refbuf, pm_integrator
     - Loop-break port pairs (refbuf OUT and INN, core VINT and VINTFB), the transfer state held by ``.nodeset`` on the latches, 1 Gohm from VINT to SUM.
     - pm_refbuf 94.7 degrees and pm_integrator 80.4 degrees through the port pairs, SUM 0.18 mV from VCM, met. Step cross-check of the V-to-I loop: a 20 ns ramp on VINT overshoots about 6 %, more than its 72 degrees predict, with a stand-in bias cell. Open, to repeat on the whole modulator.
   * - R8
     - The benches would take about 215 CPU-minutes against a 150 CPU-minute budget.
     - Misses the 30-minute aim
     - A short fullscale bench for the mismatch samples, transfer at the corners only, settled starting states, eight updates for idle.
     - CPU table in the README, measured with ``signoff sim`` at typical: 43 CPU-minutes for one corner, of which the kit-cell supply-current bench takes 14. The specification check of the whole sign-off run took 52 and 58 minutes on eight cores in two runs, against the 30-minute aim. The whole modulator simulates at about 40 CPU-seconds per microsecond rather than the 22 that the plan assumed, and the dnl bench needs a tighter tolerance. Open.
   * - S1
     - The gain trim hides amplifier and level-shift offset. A die at -8 mV net offset trimmed to 20 mA at code 1023 gives no current below code 69 and -6.3 % of full scale at code 128.
     - Breaks inl, function_corners on mismatch
     - None yet. At typical the zero-code current is 0.62 mA, or 3.1 mV at SENSE, against 1.14 mV at one sigma for the offset between VCM and the level shift alone (60 seeds of the bias cell). The amplifier offsets add to that. An offset adjustment separate from the gain trim needs a change of the plan.
     - Row ``transfer_mismatch`` of ``signoff/shodac.toml`` runs the transfer bench on five mismatch samples. Two samples miss, with 1.70 mA and 1.36 mA at code 0 and 8.5 % and 6.8 % error, so the case holds, here with a positive offset. Open, listed in ``signoff/pending``.
