Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the requirements and the plan alone (R1 to R8, and S1 from a second reading). The first transistor-level cut was then reviewed from its netlists, its benches and a settled full-scale transient (F1 to F7), and the changed plan once more (A1 to A5). Later findings on the built design follow (D1 on). The table keeps each failing case, its severity, the fix, the test or run that covers it and its result. Figures name their source: "CI" is the sign-off run of ``.ci/run`` on a clean clone of commit ddff9b5, on the extracted core, and other runs are named where they are given.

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
     - ``benches/core_update.sp`` (schematic, earlier cut): C1 holds -1.3 uV at the end of a zero-bit phi1 after a 0.8 V share (limit 40 uV), met. dnl with mismatch off at every corner (CI, extracted core): 0.019, 0.091 and 0.082 LSB at tt, ss and ff (limit 0.9, budget 0.2), met
   * - R2
     - Unequal parasitics on the C1 and C2 nodes and voltage-dependent injection of the share switch, each worth 0.5 to 1.5 LSB at the MSB.
     - Breaks dnl
     - Identical switch sets on the C1, C2 and Cd nodes, mirrored routing, vdac read in phi1 of clock 11. The half-size share dummies of the plan were removed (F4).
     - Row sharing_nodes (CI on commit 268dc5a, extracted): 0.050 fF between c1top, cdtop and vdac less twice its 3.37 fF coupling to c1top (limit 0.3 fF), met. The drawn share switch couples its two nodes by about 2 fF through its own strips, which acts as a ratio error at every share, so vdac carries that much more capacitance to ground (design notes). dnl_corners (same run): 0.019, 0.028 and 0.077 LSB at tt, ss and ff, met; dnl on twenty samples: 0.27 LSB worst (limit 0.9), met
   * - R3
     - A folded-cascode follower cannot carry the 30 to 51 uA DAC load, so VREF moves with temperature after the 27 C trim.
     - Breaks fs_current
     - The bias network feeds 40 uA into VREF, the buffer supplies only the residual.
     - ``benches/refbuf_load.sp`` (schematic, earlier cut): VREF moves +0.53 % and -0.58 % at -40 C and 85 C against 27 C (limit 1 %), met. fullscale with the 27 C trim held (CI, extracted): 19.99 to 20.37 mA over the corners and 19.89 to 20.54 mA over the ten samples (limit 19 to 21 mA), met.
   * - R4
     - Standard switches and input pairs have no overdrive at ss_m40C_1v62, so C1 falls 2 to 14 % short and the 27 C trim no longer holds.
     - Breaks fs_current, function_corners
     - Switches sized from their conductance at ss_m40C_1v62, switch pfets in an n-well on VREF, OTA input pairs of pfet_01v8_lvt.
     - ``benches/dac_timing.sp`` on the extracted core at ss_m40C_1v62: share time constant below 0.7 ns, C1 0.093 % short of VREF at the end of phi1c (limit 0.1 %), met. function_corners (CI): every stepped code within 3.84 % of full scale, worst at ff_085C_1v98, where code 0 reads the pedestal (limit 5 %), met.
   * - R5
     - R_ls and the FB node put a pole near 20 MHz inside the V-to-I loop.
     - Breaks pm_vtoi
     - R_ls is bypassed by 2 pF of MIM and modelled in twelve segments with their area capacitance.
     - pm_vtoi with the bias cell, buffer and extracted core, six operating points a corner (CI): 71.9 degrees worst at ff_085C_1v98, 75.9 at tt and 82.4 at ss (limit 55), met.
   * - R6
     - At the zero-code pedestal the array is in weak inversion, the loop crosses over below 1 MHz and the falling step misses 1 % at 1.5 us.
     - Breaks settling
     - The loop keeps 1 MHz of crossover at 0.5 mA, below the trimmed pedestal.
     - loop_speed (CI): crossover at 0.5 mA of 1.55, 1.86 and 2.42 MHz at ff, tt and ss (limit 1 MHz), met. settling, both steps at every corner (CI, extracted): 0.153 % worst, at ff_085C_1v98 (limit 1 %), met.
   * - R7
     - The reference buffer and integrator loops close inside their cells, and the transfer state is not static, so no bench can break them.
     - Breaks pm_refbuf, pm_integrator
     - Loop-break port pairs (refbuf OUT and INN, core VINT and VINTFB), the latch states held by ``.nodeset``, 1 Gohm from VINT to SUM.
     - pm_refbuf (CI): 94.1 degrees worst (limit 55), met. pm_integrator (CI): 61.6 degrees worst, at ff_085C_1v98 (limit 55), met, SUM within 0.1 mV of VCM. Cross-check on the whole modulator: see F5.
   * - R8
     - The benches would take about 215 CPU-minutes against a 150 CPU-minute budget.
     - Misses the 30-minute aim
     - A short fullscale bench for the mismatch samples, transfer at the corners only, settled starting states, eight updates for idle.
     - See F6 and A1.
   * - S1
     - The gain trim hides amplifier and level-shift offset, and a negative offset leaves a dead zone at low codes.
     - Breaks the error on mismatch
     - The offset trim of F2.
     - See F2.
   * - F1
     - The output spiked +2.3 mA and -1 mA at every update at full scale (16 % of full scale peak to peak), and the settling measure compared each update with the same phase of the last one, so the spike never counted.
     - Breaks the glitch-free output, hidden from settling
     - Output hold in the core (5 kohm isolation, transmission gate with half-size dummies, CH = 4 Cu), CF = 2 Cu. Settling is the largest deviation of IOUT from the mean of its last update, nothing excluded.
     - ripple_pct 0.231 % worst, at ff_085C_1v98 (budget 0.5 %, limit 1 %); settling 0.153 % worst with the plain measure (CI), met
   * - F2
     - Offsets reached the output through the gain trim only: two of five samples gave 1.70 mA and 1.36 mA at code 0.
     - Breaks the error on mismatch
     - 5-bit offset trim, OTA pairs and mirror loads of at least 40 um2, both codes chosen from codes 128 and 1023 and confirmed at 0, 128 and 1023. The trim first took VCM from 32 taps through a multiplexer in 0.5 mV steps, and is now a 5-bit current into the foot of R_cm in steps of about 0.7 mV (design notes).
     - error_mismatch (CI): all ten samples within 3.49 % at codes 0 and 128 (sample 3, limit 5 %), met, on the third attempt. The integrator OTA's 40 um2 pair and load give 2.1 mV of offset at one sigma on the drawn core, against 1 mV planned; the first trim's 0.5 mV steps left sample 9 of the CI on commit 268dc5a beyond code 0 (5.91 %), and a 480 um2 pair reached 0.9 mV but slowed the transfer to a 15 MHz crossover and was not taken. The wider steps span four sigma of the 2.6 mV sum of offsets (design notes). The trim tests in ``tests/test_trim.py`` (known answer, nearest code at both ends, swapped readings, missing or garbled reading) pass.
   * - F3
     - With the clock stopped VREF climbs to about 1.5 V, and no bench showed power-up.
     - Breaks the first updates after a restart
     - RESETN low across a clock stop and for 2 us after it. Start-up bench from zero supply with no initial conditions.
     - startup at every corner (CI): 20.38 mA largest at ff_085C_1v98 (limit 21 mA), settle_us 1.90 us worst at ss_m40C_1v62 (limit 3 us), met. The first run found 29.6 mA during the supply ramp, which a power-up delay on the V-to-I amplifier's bias removed (design notes)
   * - F4
     - Systematic DNL of 0.49 LSB at typical and 0.88 LSB at ff_085C_1v98, judged at typical only.
     - Breaks dnl at the fast corner
     - Share switch without dummies (it takes its channel charge equally from two equal nodes), regular-Vt nfets on the sharing nodes, switch pfets in an n-well on VREF. Row dnl_corners at every corner.
     - dnl_corners (CI, extracted core): 0.019, 0.091 and 0.082 LSB at tt, ss and ff (limit 0.9, budget 0.2), met; 0.019, 0.028 and 0.077 LSB in the CI run on commit 268dc5a, before the bias cell changed. The schematic read 0.054, 0.084 and 0.078 LSB. The first drawn form coupled c1top and vdac by 7.3 fF and read 6.2 to 7.9 LSB; its strips were redrawn and the remaining coupling is balanced by extra capacitance on vdac (design notes)
   * - F5
     - Phase-margin benches fed VCM, IB and IFEED from ideal sources.
     - Breaks the rule that no bench source stands in for a block
     - The bias cell and reference buffer in every phase-margin bench. Only nodes without a DC path (SUM, a held VOUT) are set through 1 Gohm.
     - pm_vtoi 71.9, pm_integrator 61.6, pm_tracking 74.0 and pm_refbuf 94.1 degrees worst with the bias cell, buffer and extracted core (CI), met. pm_integrator and pm_tracking carry the V-to-I converter's input capacitance in place of the converter, whose loop rails through the 1 Gohm leakage path at ff_085C_1v98 (design notes). Cross-check on the whole modulator (fullscale confirming deck at tt, by hand): a 20 ns step of the PA node from 1.0 to 0.4 V at 20 mA dips IOUT by 2.2 mA, which recovers in about 60 ns with one overshoot of 0.12 mA and no ringing, as a loop with more than 70 degrees should. The integrator loops could not be cross-checked this way, because VINT carries the switching edges of every clock
   * - F6
     - The sign-off run took about 340 CPU-minutes and 52 to 58 minutes of wall time.
     - Misses the 30-minute aim, nears the 60-minute limit
     - A CPU budget per bench, at most 330 CPU-minutes in all, and cheaper dnl and start-up benches.
     - CI on commit ddff9b5 took 59.5 minutes of wall time and 371 CPU-minutes (spec check 47.1 minutes, planted faults 11.7), against 60 minutes and 330 CPU-minutes: the wall time is met by half a minute, the CPU budget is not; CI on commit 268dc5a had taken 117.7 and 634. Cuts since: the offset trim without its 82-device multiplexer, one trim search per die and corner, the start-up and model benches running their parts side by side, the start-up rows queued first among the project's own (design notes). Every dnl run still needs reltol 1e-4 (139 of the 381 ngspice minutes of the spec check), and signoff reruns the model row's fault two runs at a time. CPU budget open, listed in signoff/pending
   * - F7
     - In a clone under a path with capital letters the co-simulation could not open the sequencer, and fullscale passed on a modulator that never switched.
     - A check that cannot run passed
     - The compiled sequencer is linked into each run folder under a relative lower-case name. Every bench fails on a co-simulation load or port-count error, or when SHARE never toggles.
     - ``tests/test_bench.py`` feeds the log check a co-simulation load failure and a port-count mismatch, and the run fails; fullscale in a clone under a path with capital letters gave the same figures as in the plain clone (an earlier cut), met
   * - A1
     - The two-point trim, the start-up bench and a ripple bench would push CI past 60 minutes.
     - Breaks the 60-minute limit
     - ripple_pct from the transfer bench, a 1 us clock stop, transfer off the samples, a cheaper dnl bench.
     - CI on commit ddff9b5 took 59.5 minutes of wall time and 371 CPU-minutes (spec check 47.1 minutes, planted faults 11.7), against 60 minutes and 330 CPU-minutes: the wall time is met by half a minute, the CPU budget is not; CI on commit 268dc5a had taken 117.7 and 634. Cuts since: the offset trim without its 82-device multiplexer, one trim search per die and corner, the start-up and model benches running their parts side by side, the start-up rows queued first among the project's own (design notes). Every dnl run still needs reltol 1e-4 (139 of the 381 ngspice minutes of the spec check), and signoff reruns the model row's fault two runs at a time. CPU budget open, listed in signoff/pending
   * - A2
     - pm_vtoi had no operating point with the real core, because SUM and a held VOUT have no DC path.
     - The check could not run
     - VOUT set through 1 Gohm for 0.5, 2 and 20 mA with the hold open and CH in place.
     - pm_vtoi at 0.5, 2 and 20 mA, each at 0.4 V and 1.0 V on the PA node, with VOUT set through 1 Gohm and the hold open (CI): six margins a corner, 71.9 degrees worst, met
   * - A3
     - A 0.5 mA pedestal would cross over at 0.97 MHz at ff_085C_1v98, and lower after drift.
     - Breaks settling at the fast corner
     - P0 = 0.65 mA, and the loop crosses over at 1 MHz or more at 0.5 mA at every corner.
     - Offset step about 0.7 mV (0.14 mA) at typical, from operating points of the bias cell with the reference buffer. loop_speed 1.55 MHz worst at 0.5 mA (CI). The trimmed pedestal is read at code 0 by the transfer bench at every corner (function rows, CI) and by the fullscale bench on every sample (error_mismatch, CI), met
   * - A4
     - A buffer that sinks the whole feed still leaves VREF 74 to 100 mV high with the clock stopped.
     - Breaks the first update after a restart
     - The clock-stop rule of F3.
     - startup at every corner (CI): 20.38 mA largest at ff_085C_1v98 (limit 21 mA), settle_us 1.90 us worst at ss_m40C_1v62 (limit 3 us), met. The first run found 29.6 mA during the supply ramp, which a power-up delay on the V-to-I amplifier's bias removed (design notes)
   * - A5
     - The hold delays the sixth transfer past 1.5 us, and with p = 1/3 five transfers leave 0.41 %.
     - Breaks settling
     - CF = 2 Cu, so p = 0.2 and p^5 = 0.03 %, and a 0.5 % ripple budget.
     - settling 0.153 % worst over both steps and three corners (CI), met
   * - D1
     - A 0.1 us supply ramp needs 3.4 to 3.7 us after the 5 us wait, and the untrimmed error assumes 5.1 uA.
     - Documents overstate
     - Documents name both.
     - Hand runs, design notes
   * - D2
     - At ss, 85 C, 1.62 V the CL switches leave CL uncleared and the transfer unsettled (22.34 mA, INL 2.27 %).
     - Breaks fs_current, inl
     - CL switches 16 um, VCM recentred.
     - slow_hot CI on 758ed1b, 19.70 mA, INL 0.036 %
   * - D3
     - At ff, -40 C, 1.98 V the transfer switches' VDD-dependent charge on SUM lifted code 0 to 1.014 mA (5.07 %).
     - Breaks function
     - 7 um SUM dummy driven from TRANSFER's complement, R_cm recentred.
     - fast_cold CI on 80e6283, 3.55 %
