FINCAL design review
====================

The plan was reviewed against the specification before design work began, by reading it and working concrete cases through it by hand. Eight faults came out of that review (R1 to R8), and a second reading of the plan added two more (S1 and S2). Building the first cut of the whole circuit found further faults (N1 to N4). The review of the first landing (L1 to L9) and of its revision (V1 to V6) follow them, and then the review of the corners landing (P1 to P7) and of its revision (Q1 to Q5). Faults found later in the landed design close the table (W1 to W5, X1). The table keeps each failing case, its severity, the fix or the reason for none, and the test or run that covers it with the figure it gave. Figures marked "CI" come from the CI run of this landing (the results table of the README, with its date and commit); the others name the development run that made them.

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
     - C_rep trimmed 8.4 % above its formula value, from the calibrated cutoffs read from the magnitude (W4). The change of tracking with code (about 6 % from code 0 to 63 at tt in the CI run of 93d5dee) and with corner is not removed.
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
   * - L1
     - The CI at the edge of its time: a calibration run took about 55 minutes of one core and the landed CI 117 minutes here (162 on a clean clone elsewhere).
     - serious
     - cal and im3 are command benches around one calibration deck: the whole circuit with the logic, its search at xtrtol 3 up to cal_done, then on at trtol 1 with the code held for the cutoff record. The im3 bench reads the same calibration run (one run for each corner and sample, kept under a digest of the deck) and adds a record without the logic at the found code. xtrtol 3 gave the trtol 1 code at tt; xtrtol 7 did not (code 40 against 41), and trtol 3 in the record read the cutoff 0.16 % high. The trapezoidal rule in place of gear took 28 % less CPU for the calibration at tt (1487 against 2057 s, development runs of 2026-12-24) with the same code 41 and the cutoff 0.03 % higher. A larger largest step saved nothing (1008, 1056 and 1066 s at 50, 100 and 200 ps in the response bench at tt), nor did a smaller one in the record (30 and 40 ps), nor a looser vntol and abstol. The delay line stops beyond the selected tap: 35 % less CPU for a static code 32 deck, nothing at codes 0 and 63. Further development runs at tt on 2026-12-24 found nothing more to take without a change to the circuit. A perf profile of a calibration run put 56 % of its CPU in the PSP model's evaluation and 11 % in the maths library under it, against under 2 % for the resistors' model, so a run costs in proportion to its 848 MOSFETs, and the duty generator holds 534 of them. KLU lost the operating point (a singular matrix at a MOSFET's noise node, then source stepping failed). Largest steps of 100 and 200 ps in the calibration deck cut its iterations over the first 0.3 us by only 3 and 6 %. The duty bench runs at a 20 ps largest step, which ngspice takes from its print step; at 50 ps it used 34 % less CPU but read the duty 0.44 points lower at code 0 and 0.83 higher at code 63, and the trapezoidal rule there saved nothing. With 0.25 us of settling before code 0 in place of 0.45 us, the response bench read code 0's cutoff 0.44 % higher. A pass over the duty generator's groups at the four corners found 10 of its 534 MOSFETs to spare (the always-on sixth gate of the tree and of the clock path, and the end stage's output inverter), at the cost of 0.03 to 0.09 points of duty_span_low's margin, so they stay. Without the mid-tree restoring inverters the 31-to-32 step grew to 1.81 points at slow_cold. Halving the CPU therefore needs a duty generator with far fewer devices than the plan's 33-stage line and 32-way tree, which is a change to the plan. The response bench now runs its three codes as three runs side by side, so its time is that of its longest run, code 0's: 967 s at tt against 1,842 s for the single run (signoff sim at tt, 2026-12-24).
     - README CPU table (CI).
   * - L2
     - No operating point at slow_cold.
     - serious
     - Two causes, each enough. The OTA's PMOS bias switch could not pass the reference from vbp at 0.50 V (2.8 uA of 10 at slow_cold), now an NMOS. d_cosim holds its outputs at 0 in the operating point, which released the replica's reset and left its virtual grounds floating, now sent inverted and turned back by an XSPICE inverter.
     - Operating point by source stepping, without the transient fallback, at all four corners (development op decks, 2026-12-23); cal, im3 and response print every figure at slow_cold (CI).
   * - L3
     - The replica-to-biquad trim is taken at tt alone.
     - serious
     - Analysed, not fixed. Block runs at each corner split the biquad's loss into the OTA's finite gain (3.6 to 4.7 %) and the switch timing (0.1 % at fast_cold to 9.8 % at slow_cold), and show which parts the replica shares (see "Biquad loss against its formula" below). The same runs found that the response bench read beta*VREF 5 ns after the reset, where the preset gates pull the string, which made most of the tracking spread over the corners. It now reads it in the reset. C_rep keeps its 13 % trim, and the replica's own switch drive is not yet matched to the biquad's.
     - response bench tracking_pct at every corner (CI); listed in signoff/pending (tracking).
   * - L4
     - The replica offset is open.
     - serious
     - Not done: neither the chopper nor the second search is built.
     - fc_calibrated_mismatch, six samples (CI); listed in signoff/pending (offset_chop).
   * - L5
     - The replica OTA's power states.
     - serious
     - The replica's own OTA clamps its class-AB gates in power-down and shorts Rb and the slow CM resistor in the reset after a power-down. It still needs 17 cycles at tt and 25 to 35 at slow_cold to power up, so it stays on while en is low. The supply currents are now taken in the record run, 0.35 to 0.6 us after power-down.
     - cal bench cal_current_ua and en_low_vdd_ua, en_low_vdd_cal_ua at every corner (CI). The current into vdd_cal after power-down that the first clamps left (-0.05 to -0.09 uA in the CI of 96178c7) is gone with clamps on the replica's and comparator's floating nodes and a skew on the two latches that hold either state at DC (+0.6 to +40 nA at the four corners in development runs of 2026-12-24, doc/failures.md). The power-up stays in signoff/pending (replica_power_up).
   * - L6
     - The stability bench misses the replica and copies the biquad.
     - moderate
     - The bench instances the biquad, and the replica with the comparator on its outputs, through probe ports that the biquad and replica cells now have between each OTA output and the network it drives. It measures the replica OTA's DM and CM loops in trial reset, power-up reset and ramp, each in both static phases. In the ramp a DM-only 200 kohm across each C_rep and 10 Mohm pulls on the floating preset plates and storage gates hold the operating point; plain resistors across C_rep gave a second operating point with the input pair cut off. The chopper states do not exist yet.
     - stability bench at 1f43c0e (development runs): pm_min_deg 58.17 at tt (replica CM, power-up reset), 57.31 at slow_hot (B CM, phase 2), 58.85 at slow_cold, 57.51 at fast_cold (replica CM, power-up reset), with no transient-fallback operating point. With the mended OTA (CI run of bf19152): 58.17, 59.54, 62.07 and 57.51. The chopper states are listed in signoff/pending (stability_loops).
   * - L7
     - Margins under 2 % on power and noise.
     - moderate
     - The stopped delay line saves about 25 % of the duty generator's current near code 32 (267.9 to 234.7 uA in the duty bench at tt).
     - power 3.87 mW at tt (cal at 30e540c, trtol 1), 3.92 mW before; noise and phase_margin not rerun.
   * - L8
     - The least output-stage current is not printed.
     - moderate
     - The im3 bench saves the drain current of both output devices of both sides of A and B and prints the least while phase 1 is high over the record.
     - im3 bench out_stage_min_ua (CI run of bf19152): 106.6 uA at tt, 113.0 at slow_hot, 67.0 at slow_cold, 98.3 at fast_cold.
   * - L9
     - No response figure at slow_hot.
     - serious
     - The tones ring the filter at its own cutoff from t = 0; code 0 now settles for 0.8 us before its replica sequence and record. The operating point is fixed with L2.
     - response bench at slow_hot: monotonic 1, fc 2.27, 3.54 and 5.45 MHz (development run); every corner (CI).
   * - V1
     - A replica OTA scaled to 1/8 loses its margin.
     - serious
     - The replica OTA keeps the biquad's core sizes, and the preset capacitors float from the start of the ramp to the next reset.
     - stability bench (as L6): the replica's least margin is 58.17 degrees at tt and 57.51 at fast_cold (CM, power-up reset); in the ramp 60.69 degrees or more (development runs at 1f43c0e); every corner (CI).
   * - V2
     - The reset network needs more current than a small OTA gives.
     - serious
     - The replica OTA keeps the biquad's output current. The start level at slow_cold was -0.346 V against -0.45 V: the PMOS of the preset gates, 4 kohm on the 0.65 V tap at slow_cold, left the charge step short. Eight fingers in those gates.
     - cal bench ramp_start with the fix (xtrtol 7): -0.450 V at tt, -0.443 V at slow_hot, -0.427 V at slow_cold (development runs). Stopped CI run of ab9899e at trtol 1: calibrated cutoff +1.75, +0.12, +0.12 and +2.00 % at tt, slow_hot, slow_cold and fast_cold, replica_ramp 0.830 V or more.
   * - V3
     - Chopper switches in the output path are nearly off at slow_cold.
     - serious
     - No chopper is built.
     - Listed in signoff/pending (offset_chop).
   * - V4
     - The power-down figure is a settling tail.
     - serious
     - Confirmed in a replica-only deck (6.3 uA 20 ns after pd, 0.09 uA after 1 us, alike at tt and slow_hot) and fixed by the clamps of L5. A negative tail remains at slow_cold (L5).
     - cal_current_ua at every corner (CI run of bf19152). Re-enable run at tt (scripts/calibrate.py reenable at 79c12f2, outside CI): en low from 50 ns after cal_done for 30 cycles, the second calibration ended at code 41 as the first, with the last ramp 0.8454 V in both.
   * - V5
     - The CPU budget does not close on xtrtol alone.
     - serious
     - As L1: im3 reads the cal bench's calibration run and adds a record deck without d_cosim. The duty generator's device count is unchanged (534 MOSFETs), since the 10 that a pass over it found to spare cost margin on duty_span_low (L1).
     - README CPU table (CI run of 232b874: 80 minutes). After the duty generator's rebuild (P7) the CI of c3095ff took 58 minutes.
   * - V6
     - The replica's resistors are narrower than the kit allows.
     - serious
     - The replica's input branches are drawn out with 0.5 um by 21.72 um units, equal to the old unit at tt and within 0.12 % at the other corners.
     - tests/test_cells.py checks every rppd of the chip against 0.5 um (CI).
   * - P1
     - Two benches share one calibration run: im3 read the cal bench's calibration from a store under build/calibration.
     - serious
     - The store and its lock are gone. Both benches run benches/search.sp, the whole circuit with the logic in d_cosim; cal goes on past cal_done in the same run (benches/cal.sp), and im3 stops 20 ns after cal_done (benches/im3_search.sp) and records at the code found without the logic.
     - Two signoff sim of im3 at tt in a row each ran the search (983 and 872 s of CPU in their command.log, code 41 and -88.53 dBc in both, 2026-12-25 at 7a24613); tests/test_calibrate.py checks that every search runs; im3's search at every corner in the CPU table (CI).
   * - P2
     - The extracted integrator is a device per finger, so the whole circuit still simulates A's schematic.
     - serious
     - scripts/pex_reduce.py merges the fingers (summed width, finger count and junction areas) under the schematic's instance names, adds back the gate fringe that the kit divides by the finger count, keeps the couplings of 1 fF or more between moving nets and grounds the rest. The switch of signoff/fincal.toml to it is not made: at slow_cold the stability bench's second operating point and the cal search's operating point failed on it.
     - Stability on the reduced against the full extraction within 0.18 degrees in every loop at tt, slow_hot and fast_cold; no figure at slow_cold (development runs of 2026-12-25 at 8dea1bf). With 100 Gohm shunts (rshunt 1e10) the deck ran at slow_cold on the reduced netlist, A's loops within 0.5 degrees of the full extraction (development run after the CI of c3095ff). Listed in signoff/pending (whole_circuit_extracted).
   * - P3
     - The drawn integrator is a 27:1 row with long virtual grounds.
     - moderate
     - Not done: the fold waits until after the model, the logic's benches and the datasheet. A's margin at the crossings was regained by its compensation instead (Q3).
     - Listed in signoff/pending (floorplan).
   * - P4
     - With en low the block draws 5 mA.
     - serious
     - Not done: the replica and comparator stay on while en is low. Comes back with the idle-state work after the model, the logic's benches and the datasheet.
     - cal bench en_low_vdd_ua and en_low_vdd_cal_ua (CI); listed in signoff/pending (replica_power_up).
   * - P5
     - The mismatch spread is mostly the replica OTA's offset.
     - serious
     - Not done: no chopper and no second search. Comes back after milestone three.
     - fc_calibrated_mismatch, six samples (CI); listed in signoff/pending (offset_chop).
   * - P6
     - The calibrated cutoff sits high and rests on a trim from tt.
     - moderate
     - Not done: waits for the model, which is to explain the loss at every code and corner.
     - Listed in signoff/pending (tracking) and in model_agreement.
   * - P7
     - The CI's CPU.
     - serious
     - The duty generator is rebuilt at 292 MOSFETs from 534 (a starved line of 32 two-inverter stages with shared sources, a buffer on each tap read, a 4-way fine and an 8-way coarse mux whose taps are s + 0.5 stages apart, and a majority gate).
     - At the crossings (make crossings at 8b02684, outside CI) the new generator misses both duty rows at ff, 1.32 V, 85 C with wcs passives (26.96 to 72.28 %, span 2.30 ns); listed in signoff/pending (duty_span_crossing), whose figures now come from the duty bench fed from the bias block. Response bench at tt: 506, 253 and 263 s of CPU for codes 0, 32 and 63 against 815, 313 and 425 s with the old generator (signoff sim, 2026-12-25); duty bench 251 s against 422 s at tt. The CI of c3095ff took 58 minutes and 24,519 CPU seconds on 8 cores, no run over 1,194 s of one core (README, CPU).
   * - Q1
     - Merging the fingers does not bring the extracted A's CPU back.
     - serious
     - The reduction grounds every coupling that does not join two moving nets, and those under 1 fF; with couplings of every size kept between moving nets it cost 12 to 13 % more than the schematic.
     - Response code 32 at tt: 280.7 s of CPU on the reduced netlist against 269.8 s on the schematic (+4.0 %), matrix factoring 43.6 against 36.9 s (development runs of 2026-12-25 at 8dea1bf).
   * - Q2
     - The im3 bench's probes do not exist in a flat extraction.
     - serious
     - Every device of the reduced netlist keeps its schematic name, so xdut.xfilter.xa.xota.xm6p and its partners resolve.
     - tests/test_pex_reduce.py checks every @ probe of benches/ against the reduced netlist (CI). im3 was not run on the extracted A, because the whole circuit stays on A's schematic (P2).
   * - Q3
     - The crossings row fails on the extracted A (54.8 degrees).
     - serious
     - A at 0.9 of the unit compensation with 532 ohm nulling resistors, drawn; scripts/crossings.py simulates A's full extraction without A's wire estimates.
     - Crossings on the full extraction: 57.99, 56.27 and 57.24 degrees (least: B's DM loop in phase 2 at ss with bcs passives, 85 C), against 54.80 before; response at tt 2.690, 4.597 and 6.378 MHz, response_formula -7.96 % against -7.83 % (development runs of 2026-12-25 at 28b81e5); the crossings row (CI).
   * - Q4
     - The power-up wait after en low cannot be lengthened as planned (5-bit counter).
     - serious, for the idle-state work
     - Not done: it belongs to the idle-state work that comes back after milestone three.
     - Listed in signoff/pending (replica_power_up).
   * - Q5
     - The CPU budget does not close by adding runs.
     - serious
     - As P7: the duty generator's device count first, then im3's own search.
     - The README's CPU table, with each run's and each bench's CPU and the total: 58 minutes and 24,519 CPU seconds with im3's own searches (CI of c3095ff).
   * - W1
     - After a supply ramp the replica's power-up flag could come up cleared, and a calibration at tt ended at code 31 (-9.1 %).
     - serious
     - The sequencer drives rep_wake, which shorts the replica's slow nodes in reset.
     - power_up bench, fc_calibrated_power_up (CI).
   * - W2
     - The CM loops were estimated from vocm, which reads high: 39 to 55 degrees by Tian's break at the vcms gates.
     - serious
     - Loops broken at those gates; 3 pF on vbp, shorter error amplifiers, filtered vocm in the replica.
     - stability bench in both configurations (CI).
   * - W3
     - Fed from the bias block, the duty generator spanned only 24.29 to 74.70 % at fast_cold.
     - moderate
     - The delay line's sink is cascoded.
     - duty bench on the bias block (CI).
   * - W4
     - The two-tone fit read the filter's 1.6 ns of excess delay as a cutoff about 3 % low.
     - moderate
     - Cutoff from the magnitude at three or more tones; C_rep trim 8.4 %; part of A's damping capacitive, for noise.
     - tests/test_tones.py; cal, response and noise benches (CI).
   * - W5
     - The pin table allowed VREF from 0.8 V, where the replica ramp misses its row.
     - minor
     - VREF is given as 0.9 V.
     - None; a document.
   * - X1
     - After a supply ramp at ss, 1.32 V, -40 C the phases started 1.24 us late, and the calibration ended at -22 %.
     - serious
     - The delay line's bias branches four times wider, vbn's capacitor 1.2 pF.
     - fc_calibrated_power_up_cold (CI); phase-start bench (make crossings).

Error budget of the calibrated cutoff
-------------------------------------

The architecture budgets the calibrated cutoff as quantization ±0.75 %, comparator 1.1 % (3 sigma), replica-to-biquad mismatch 1 %, systematic tracking ±1.5 % and measurement 0.3 %, 4.65 % in all against the 5 % of the specification. The table puts the measured terms beside it. The figures come from the CI run of 93d5dee (cal and response benches) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Term
     - Budget
     - Measured
   * - Corner spread (tracking)
     - ±1.5 %
     - +0.46 % (fast_cold) to +1.28 % (tt), 0.82 % wide, so ±0.41 % about +0.87 %. Inside the budget, though the biquad's loss against its formula is not yet matched in the replica by design (signoff/pending, tracking).
   * - Mismatch spread (comparator, replica OTA and replica-to-biquad)
     - 2.1 % (1.1 + 1 %)
     - Six samples at tt from -1.57 to +1.55 %, mean -0.05 % and sigma 1.41 %, so 3 sigma is about 4.2 %. The replica OTA's offset (L4) is the known cause, and its chopper is not built (signoff/pending, offset_chop).
   * - Quantization
     - ±0.75 %
     - 1.19 % of 5.0 MHz a code near code 38 at tt (4.78 MHz at code 32, 6.62 MHz at code 63, response bench), so rounding gives ±0.59 %.
   * - Measurement
     - 0.3 %
     - The cal record at trtol 1 read 5.0886 MHz at code 41 at tt against 5.0877 MHz from the earlier whole run at trtol 1 (+0.02 %), and its window from 0.25 us against 0.35 us differed by 0.06 % at mismatch sample 1 (development runs, 2026-12-24, read with the two-tone fit of that time). At ngspice's default trtol the same record read +0.39 %.

Summed linearly the measured terms give 0.41 + 4.2 + 0.59 + 0.08, about 5.3 %, against 4.65 % budgeted, and the mismatch term alone is over its budget by 2.1 points. The six samples land inside ±1.6 %, because they are six draws and not the 3-sigma tail.

Biquad loss against its formula
-------------------------------

The biquad runs below (1 + 3m)/(4 R1 C), and the replica must lose the same for the calibration to track over the corners. We ran the biquad alone with ideal bias, its phases from a copy of the duty generator's last driver stages at 50 % duty, and made one piece ideal at a time: the S-2R switches (a phase-gated conductance of their design on-resistance), the OTAs (a 100 dB VCVS), the phase edges and non-overlap, and the estimated wire loads (`signoff sim benches/tracking.toml tracking_block`, scripts/tracking.py, at the four corners, 2026-12-24, on the schematic of eceafd4). The OTAs' finite gain and bandwidth and the switch timing (on-resistance, late turn-on on slow edges, non-overlap) made up nearly all of the loss, the switch timing most at the slow corners. The replica, run the same way with the biquad on its phase nets (tracking_replica), shares the resistor and capacitor ratios, the non-overlap and most of the on-resistance, but not the late turn-on, because its own AND gates give its switches sharp edges, and its OTA costs it less than the biquad's OTAs cost the biquad. Sharing by design would end the replica's AND gates in a 1/8 copy of the duty generator's last driver stages and give its switches the biquad's 5 um finger. None of that is built yet.

Those runs and the response bench's tracking figures of earlier landings read the cutoff with the two-tone fit of the complex response, which took the filter's excess phase for a lower cutoff (W4), so their percentages are withdrawn. The tracking runs have not been repeated with the magnitude fit. The calibrated cutoffs of the README, read with it, span +0.46 to +1.28 % over the four corners in the CI run of 93d5dee, inside the ±1.5 % budgeted for tracking.

Corner crossings
----------------

The locked corners pair slow transistors with slow passives and fast with fast. The specification's ranges (1.08 to 1.32 V, -40 to 85 C) also allow the crossings, so we ran each block's shortest bench once, outside CI, at fast transistors hot at low supply and at slow or fast transistors against the opposite resistor and capacitor corner. Slow and cold is the locked corner slow_cold and needs no extra run. The whole-circuit benches (cal, im3 and response) were not run.

These runs were made on 2026-12-23 at commit 43bc70f, with the stability bench as it was then. Each deck is the locked corners' header with the kit's MOS, resistor and capacitor sections of the crossing, followed by every cell and the bench, and runs at nominal (seed 1, no mismatch) on one ngspice thread. The HBT and diode sections follow the MOS process, although no cell uses either device. `make crossings` (scripts/crossings.py) writes the decks, runs them two at a time and applies the bench's own post script. Its decks reproduce the signoff runs at the locked corners (phase margin 58.8 deg at slow_cold and 57.3 deg at slow_hot, and the comparator's fast_cold figures to the last digit).

The comparator's row is the offset sigma over 30 mismatch samples, which a nominal run cannot give. At the crossings the comparator is counted as deciding correctly when its bisection settles inside the bench's 16 mV range and it resolves 1 mV either side of that point the right way within the 5 ns strobe. The noise row holds at slow_hot only, so its figure is given here for comparison. CPU is ngspice's own user and system time.

.. list-table::
   :header-rows: 1
   :widths: 22 12 42 12 12

   * - Crossing
     - Bench
     - Figures
     - Row
     - CPU (s)
   * - ff, 1.08 V, 85 C, passives typ
     - duty
     - 16.2 to 80.5 %, monotonic, span 3.27 ns
     - met
     - 480
   * -
     - comparator
     - decides, offset -0.03 mV, 0.75 ns, 72.7 uA active, 95 nA powered down
     - decides
     - 36
   * -
     - stability
     - pm_min 59.4 deg (integrator B, CM, phase 2)
     - met
     - 4.9
   * -
     - noise
     - 100.7 uVrms
     - slow_hot only
     - 2.9
   * - ss, 1.08 V, -40 C, res/cap bcs
     - duty
     - 5.1 to 94.4 %, monotonic, span 4.53 ns
     - met
     - 470
   * -
     - comparator
     - decides, offset 0.09 mV, 1.27 ns, 72.9 uA active, 0.9 nA powered down
     - decides
     - 34
   * -
     - stability
     - pm_min 53.6 deg (integrator B, CM, phase 2)
     - **missed**
     - 18.3
   * -
     - noise
     - 78.4 uVrms
     - slow_hot only
     - 11.0
   * - ss, 1.08 V, 85 C, res/cap bcs
     - duty
     - 5.4 to 92.2 %, monotonic, span 4.40 ns
     - met
     - 433
   * -
     - comparator
     - decides, offset 0.09 mV, 1.21 ns, 73.6 uA active, 4.4 nA powered down
     - decides
     - 34
   * -
     - stability
     - pm_min 52.8 deg (integrator B, CM, phase 2)
     - **missed**
     - 6.5
   * -
     - noise
     - 101.5 uVrms
     - slow_hot only
     - 5.3
   * - ff, 1.32 V, -40 C, res/cap wcs
     - duty
     - 5.4 to 86.6 %, monotonic, span 4.15 ns
     - met
     - 440
   * -
     - comparator
     - decides, offset 0.53 mV, 0.51 ns, 85.5 uA active, 4.9 nA powered down
     - decides
     - 34
   * -
     - stability
     - pm_min 63.1 deg (integrator A, DM, phase 2)
     - met
     - 16.4
   * -
     - noise
     - 75.6 uVrms
     - slow_hot only
     - 9.6
   * - ff, 1.32 V, 85 C, res/cap wcs
     - duty
     - 17.1 to 77.3 %, monotonic, span 3.07 ns
     - met
     - 431
   * -
     - comparator
     - decides, offset 0.22 mV, 0.50 ns, 86.4 uA active, 118 nA powered down
     - decides
     - 36
   * -
     - stability
     - pm_min 63.5 deg (integrator B, CM, phase 2)
     - met
     - 3.8
   * -
     - noise
     - 97.9 uVrms
     - slow_hot only
     - 2.6
   * - ff, 1.08 V, 85 C, res/cap bcs
     - duty
     - 16.2 to 80.5 %, monotonic, span 3.27 ns
     - met
     - 457
   * -
     - comparator
     - decides, offset -0.09 mV, 0.75 ns, 79.9 uA active, 95 nA powered down
     - decides
     - 38
   * -
     - stability
     - pm_min 55.3 deg (integrator B, DM, phase 2)
     - met
     - 3.8
   * -
     - noise
     - 100.5 uVrms
     - slow_hot only
     - 2.3

The 24 runs took about 3,000 CPU seconds, nine tenths of it in the duty bench.

The OTA's phase margin misses its 55 deg row with slow transistors and fast passives, at 53.6 deg cold and 52.8 deg hot. The capacitor corner causes most of it. At ss, 1.08 V and -40 C the margin is 58.8 deg with wcs resistors and capacitors, 57.4 deg with only the resistors at bcs and 54.9 deg with only the capacitors at bcs. The MIM capacitors are 10 % smaller at bcs, which shrinks the Miller T and CM-sense capacitors, so integrator B's CM crossover in phase 2 rises from 44.6 MHz at slow_cold to 51.0 MHz while the slow transistors leave the output pole where it was. The ff, 1.08 V, 85 C crossing with bcs passives keeps only 0.3 deg. The OTA was then mended (next paragraph).

Every other block works at every crossing. The duty generator meets both rows everywhere, but fast transistors at 85 C give the narrowest span, 3.07 ns at 1.32 V with wcs passives, which is below the 3.2 ns that case R7 gives for every corner. The noise figures of the table were read with the two-tone fit of that time, which took excess phase for a lower static cutoff (W4), and are withdrawn. With the magnitude fit, the capacitive share of A's damping and the generator of today, the noise bench reads 97.1, 96.7 and 96.0 uVrms at ff 1.08 V 85 C, ss with bcs passives at 85 C and ff 1.32 V 85 C with wcs passives, and 74.3 and 73.3 uVrms at the two cold crossings, against 96.9 uVrms at slow_hot, where its row holds (scripts/crossings.py --bench noise --schematic at dd54cc9, 2026-12-26). At ff 1.32 V 85 C with wcs passives it puts 5.0 MHz at a duty of 67.6 %, under the 72.19 % top code of today's generator (signoff/pending, duty_span_crossing). The estimate weights the two static phases by that duty, and phase 2 is the noisier one (109 to 132 uVrms against about 73 uVrms in phase 1 at 85 C). A corner that needs a short phase 1, such as bcs passives (42 to 43 % duty), or that raises the phase-2 noise, such as fast transistors at 1.08 V, therefore ends up higher than slow_hot. The comparator's current after power-down rises to 95 to 118 nA with fast transistors at 85 C, against at most 5 nA elsewhere. That is still well inside the 1 uA that the power-down row allows the replica and comparator together, but fast and hot is not a locked corner, so no CI run checks it.

The mend is in the OTA's CM sense and nulling resistors. The CM sense divider (15 kohm with 200 fF per side) has a pole-zero pair against the error amplifier's input capacitance, and it sat near 53 MHz, at the CM crossover. At 60 kohm it lies near 13 MHz, below the crossover, and the resistors load the outputs less in DM. Lowering the CM crossover instead made the margin worse (50.9 degrees with a wider CM diode). The same crossing also showed integrator B's DM loop in phase 2 at 54.3 degrees at ss, 1.08 V, 85 C with bcs passives, and a 455 ohm nulling resistor in place of 385 ohm lifts it by about 2.3 degrees. The OTA's current is unchanged and its DM unity-gain frequency rose by 3 to 8 %. The least margins became 56.3 degrees at ss, 1.08 V, 85 C with bcs passives, 57.3 at -40 C and 57.2 at ff, 1.08 V, 85 C with bcs passives, and at the locked corners 63.9 at tt, 61.7 at slow_hot, 62.1 at slow_cold and 58.1 at fast_cold for the biquad's loops (development runs, 2026-12-24). The project's configuration keeps these three crossings as the row phase_margin_crossings, run by the crossings bench.
