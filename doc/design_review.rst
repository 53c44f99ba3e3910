FINCAL design review
====================

The plan was reviewed against the specification before design work began, by reading it and working concrete cases through it by hand. Eight faults came out of that review (R1 to R8), and a second reading of the plan added two more (S1 and S2). Building the first cut of the whole circuit found three further faults (N1 to N3). The table keeps each failing case, its severity, the fix or the reason for none, and the test or run that covers it with the figure it gave. Figures marked "CI" come from the CI run of this landing (the results table of the README, with its date and commit); the others name the development run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - R1
     - Noise at slow_hot under the static-phase estimate: 103 uVrms with R1 = 1.8 kohm at wcs, large CM-shift branches and 4 nV/sqrt(Hz) OTAs, against 100.
     - serious
     - R1 = 1.5 kohm, C = 13.3 pF, fixed output CMs of 0.36 V and 0.45 V (shift branches 0.78 G and 0.20 G). With the OTAs at about 5.7 nV/sqrt(Hz) instead of 3.5 this still gave 103.6 uVrms, so integrator B runs at half impedance (0.75 kohm, 26.6 pF), the reserve the plan held.
     - noise bench at slow_hot: vn_in_uvrms with v1, v2 and m* (CI).
   * - R2
     - The 0.8 V replica ramp leaves one output in triode at slow_cold and drives the StrongARM with 0.8 V, so the search lands at code 63.
     - serious
     - The ramp runs from -alpha VREF/2 to +alpha VREF/2 around the replica's CM, and the comparator's input capacitors hold +alpha VREF/2. A preset by switches on the C_rep plates would fight the OTA, so the replica clears C_rep through resistors during reset and then presets it with a charge step of (pren - prep) through capacitors half the size of C_rep, which is ratiometric.
     - cal bench: ramp_v, replica_low_v and ramp_ratio_8_16 (CI). Development run at tt (replica with bias, duty generator and comparator): start -0.393 V, ramp 0.797 V, ratio 0.502, lowest output 0.238 V. The vref sweep at 0.8 and 1.0 V was not run.
   * - R3
     - The replica does not track the biquad: the biquad loses more to the OTAs' finite bandwidth than the replica, and the string's tap resistance sits in series with the replica's input.
     - serious
     - Same ota and s2r cells, dummy branches that match the mean branch conductance over C of integrators A and B, and the replica at 1/8 of the unit so that the tap resistance is 2.6 % of R1. Building the circuit showed that the matching does not make the errors common (N2), so C_rep is trimmed.
     - response bench: tracking_pct at codes 0, 32 and 63. At tt with the first trim: +6.4, +3.2 and +2.5 % (development run); with the final trim (CI).
   * - R4
     - Codes 31 and 32 both used tap 0, one stage and a mux behind the clock, so the step between them was 6.4 % of duty at the design centre.
     - serious
     - Every stage is a non-inverting pair and each tap has its own buffer. An aligned dummy reference gave a 75 ps step at the seam (the OR of two coincident edges), so the clock reference is interpolated halfway between tap 0 and tap 1 and codes 31 and 32 sit half a stage either side of it.
     - duty bench: step_31_32_pct and step_ratio at every corner. At tt 0.93 % and 1.08 (development run); every corner (CI).
   * - R5
     - The search truncates, an error of 0 to -1 code.
     - serious
     - Half a code is added to the replica's C_rep ratio (the plan put it in alpha/beta; here alpha/beta = 4 by unit count on the string), so the truncation becomes rounding.
     - The logic bench that sweeps the target across codes is not built yet (signoff/pending). cal bench: fc_error_pct at each corner (CI).
   * - R6
     - OTA A could not source its phase-1 branch current at fast_cold and clipped at each peak.
     - serious
     - Fixed output CMs from IBIAS through rppd, a class-AB output stage whose PMOS follows the first stage above 5 MHz.
     - im3 bench: im3_dbc at every corner (CI). The least output-stage current in phase 1 is printed by the OTA's development drive deck only (52 uA at tt, 43.5 uA at fast_cold, 60 uA at slow_hot, 33 uA at slow_cold); the im3 bench does not print it yet.
   * - R7
     - The delay line's span at slow_cold fell short of the m = 79 % that the slow corner needs.
     - serious
     - The 32-stage span lies between 3.2 and 4.8 ns at every corner, by a PMOS injector that takes more of the reference at high VDD and fast process.
     - duty bench: span at every corner; development runs gave 3.36 to 4.61 ns over the four corners, duty 5.1 to 94.4 %.
   * - R8
     - The longest run and the whole CI miss their time.
     - serious
     - Only the measured nodes are saved, records are 0.25 us (cutoff) and 1 us (IM3), reltol 1e-3 with a 50 ps largest step, minutes set on the long benches. The chopped second search (S1) was left out for time.
     - README bench table (CI).
   * - S1
     - The replica OTA's offset is integrated through every branch: about 1.6 % of cutoff for each mV, in no budget.
     - serious
     - Designed: a second search with the reference, preset and threshold swapped, and the mean of the two codes, which cancels the replica's and the comparator's offsets (2.76 us in all). It is left out of this landing because it adds 1.24 us to every calibration run and the CI would pass its time limit.
     - fc_calibrated_mismatch, six samples (CI). Still open, listed in signoff/pending.
   * - S2
     - The phase-margin row is judged on the schematic, while the specification asks for it extracted.
     - serious
     - The integrator's layout and its configuration of kind analog, which runs the stability bench on the extracted netlist in both loops and phases at every corner, are not built yet.
     - stability bench on the schematic (CI). Listed in signoff/pending as the integrator's layout.
   * - N1
     - The first biquad sat 9.9 % below its formula at tt, close to the 10 % the specification allows, and needed m = 0.83 at slow_hot.
     - serious
     - A T-shaped Miller network, a phase-2 load on A and 153 ohm output isolation brought it to -6.7 % (development transient) and -7.9 % in the response bench at tt.
     - response bench: fc_formula_error_pct at tt (CI).
   * - N2
     - The replica's 160 ns ramp follows its formula while the biquad loses 8 to 10 % at the signal frequency, so matched branch conductance over C does not make the loss common: the calibration would land about 10 % low.
     - serious
     - C_rep trimmed 13 % above its formula value, from the response bench's tracking at tt. The change of tracking with code (about 4 % from code 0 to 63) and with corner is not removed.
     - response bench tracking_pct, cal bench fc_error_pct (CI).
   * - N3
     - A comparator strobe on the clock edge that ends the ramp reads a 9 mV offset, because its inputs lag the ramp.
     - moderate
     - The strobe comes from the falling clock edge, half a cycle later.
     - comparator bench: 0.28 mV nominal offset at tt with a mid-cycle strobe, against 9.0 mV on the edge (development runs).
   * - N4
     - The replica was powered down while en was low and given 24 cycles after en rose, but its OTA's slow CM path needs microseconds: at tt the first trials clipped and the search ended at code 56, +18.6 %.
     - serious
     - The replica and comparator stay on, in reset, while en is low, and power down when the calibration ends; the power-up wait is 8 cycles.
     - cal bench at every corner (development run on 2026-12-23 after the fix, and CI).
