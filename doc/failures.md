# Design failures

Each note gives what failed, its cause and its fix. Every one was met in ngspice with the kit's models, on the schematic, while the first cut of the whole circuit was built.

## Chip top, replica and benches

### Replica reset in unity gain latched
A reset that shorted each C_rep, so that the replica OTA ran in unity gain, left the outputs at the rail at tt, slow_cold and slow_hot (transient from power-up, 2 us). In unity gain the virtual grounds follow the outputs to 0.45 V, and the input pair's positive CM loop then latches. Fixed with a resistive reset: 2 kohm from each output to its virtual ground and 4 kohm from each virtual ground to vss, which holds the virtual-ground CM at 0.30 V while C_rep clears, followed by a charge step from two 1.1 pF capacitors that presets the ramp.

### The CM resistor of the replica reset loaded the VREF string
The first resistive reset returned the CM resistor to the vgpre tap. About 100 uA then flowed into the string during reset, which moved every tap by up to 45 mV, and the preset came out at -0.381 V against -0.400 V. Fixed by returning the CM resistors to vss, which draws nothing from the string.

### Replica ramp of the wrong sign
The first replica fed inp into vgn, so outp - outn fell from the preset and clipped at the rail. Fixed by feeding inp into vgp.

### The replica does not see the biquad's loss
The replica's ramp followed (1 + 3m)/(4 R1 C_rep) within the 2.6 % of its tap resistance, while the biquad's cutoff sat 8 to 10 % below its own formula at tt, so the replica predicted a cutoff 14 % too high at code 32 (response bench at tt, first cut of the OTA). The biquad's loss follows the OTA loop bandwidth around the clock harmonics, where the S-2R branches switch the virtual-ground conductance 4:1 (see the OTA notes below); the replica's 160 ns ramp at DC does not see it, however well its branch conductance over C_rep matches the biquad's. Fixed for now by trimming C_rep 13 % above its formula value, from the tracking at codes 32 and 63 at tt. What remains is the change of tracking with code and corner.

### A whole-circuit transient cost 700 s a simulated microsecond
The first calibration bench (3.6 us, with a chopped second search) had not finished after 40 minutes at tt and was stopped by its time-out. About 700 PSP devices and the delay line's edges in every period set the cost; reltol 1e-4 cost 2.6 times more than 1e-3 for the same cutoff (4.5038 against 4.5039 MHz at tt). Fixed by reltol 1e-3 with a 50 ps largest step in the long benches, by 4 and 8 MHz tones over 0.25 us records, and by leaving the chopped second search out.

### Replica powered up too late for the first trial
In the first CI run on a clean clone the calibration at tt ended at code 56 with the cutoff 18.6 % high, while slow_hot ended at code 60 and +1.8 %. The replica's outputs sat at ground during the first reset: the sequencer kept the replica powered down while en was low and gave it 24 cycles after en rose, but the OTA's slow CM path (a 200 kHz RC) needs microseconds to settle after a power-down. Fixed in the sequencer: the replica and comparator stay on, in reset, while en is low, and power down only when the calibration ends.

### Post scripts run in the project's root
The cal and im3 posts named their records as cal.dat and im3.dat and failed with "no such file", because signoff starts a post in the project's root, not in the run's folder. Fixed by naming them under $SIGNOFF_DIR.

### A post command with parentheses
`post = "python3 scripts/tones.py ... --input v(inp),v(inn)"` failed with a bash syntax error, because signoff runs the post through the shell. Fixed by quoting the node lists.

### A .param read from the control section
`tran 20p $&tstop` failed with "TSTOP is invalid", because a .param is no vector. Fixed by writing the stop time in the control section.

### Transient operating point after alterparam
The response bench's third run (code 63), after alterparam and reset, failed its operating point (gmin and source stepping). Fixed by running the three codes in one transient, with the code pins stepped by PWL sources.

### Replica reset released in the operating point
The cal bench's operating point failed at slow_cold (gmin and source stepping, then "timestep too small" in the transient operating point), and at tt only the transient operating point found one. d_cosim does not evaluate its model in the operating point, so every logic output sat at 0 there, rep_rst included, while the sequencer holds rep_rst high as long as en is low. With the reset released and rep_int low, the replica's virtual grounds and the comparator's stored thresholds are held only by capacitors and open switches and have no DC path. Fixed in the co-simulation wrapper, which sends the reset out inverted, and in the bench's logic include, which inverts it back with an XSPICE inverter of 1 ps. XSPICE gates are evaluated in the operating point, so the replica and comparator now start in reset.

### Code 0 found no two-tone fit at slow_hot
The response bench's post stopped at slow_hot with "the response does not fit a second-order low-pass" for code 0. There the code-0 cutoff is about 1.7 MHz, so both tones lie in the stopband (3.7 and 0.9 mV at the output), and the ring that the tones start at t = 0 decays with about 170 ns. At the record's start (0.2 us) the ring was still 4 mV. A second-order low-pass at 1.7 MHz in Python gave the same failure from the same record, and a fit from 0.65 us was within 0.1 %. The same model gives -8.5 % at 2.67 MHz from the old record, so code 0 at tt read low as well. Fixed by holding code 0 for 0.45 us more before its segment, which makes the bench 1.8 us long.

### Power-down current was a settling tail
After calibration vdd_cal drew 2.16 uA at tt and 2.24 uA at slow_hot, averaged from 100 to 380 ns after cal_done, against 1 uA. A replica-only deck that raised pd where cal_done rises followed the current down from 6.3 uA at 20 ns to 0.09 uA at 1 us at tt, nearly the same at slow_hot, while the class-AB gates climbed to the supply. So it was the gates recharging through Rb into Cx, not leakage. Fixed in the replica's own OTA cell, which pulls those gates to the supply in power-down: the same window then averages a few tens of nA at every corner in that deck.

### The first xtrtol comparison was not a comparison of the simulator
The calibration at tt with xtrtol = 7 ended at code 40 (+0.93 %) against code 41 (+1.74 %) with trtol = 1, slow_hot at code 56 against 57, and fast_cold at code 32 (+17.3 %) against 22, with the replica's outputs at ground in a trial. These runs started from an operating point that only the transient fallback found, with the replica's reset released and its virtual grounds floating (see the note on the reset in the operating point above), so the state they started from was not set by the circuit, and a different step control can reach a different one. That reading was not tested by itself; the comparison was made again after the fix.

### xtrtol moved the calibration
With the operating point fixed, the calibration at tt at commit 30e540c ended at code 41 and 5.0877 MHz with trtol 1 (3033 s of CPU, 87,303 accepted steps). xtrtol 7 ended at code 40 and 5.0467 MHz (1530 s): the replica's ramp came out 0.31 % larger (0.84746 against 0.84484 V), enough to pass a last decision that sat 2.6 mV from the threshold. xtrtol 3 (2202 s) and xtrtol 7 with reltol 5e-4 (2077 s) both ended at code 41, but 0.16 % and 0.17 % high. At slow_hot xtrtol 7 and trtol 1 both ended at code 54, with the cutoff 0.93 % apart (4.8715 against 4.8267 MHz). None of these meets the same code with a cutoff within 0.1 %, so the decks keep trtol 1, and the CI does not fit its time.

### A larger step did not save time
The response bench at tt with a 50, 100 and 200 ps largest step took 1008, 1056 and 1066 s of CPU with 35,464, 32,723 and 31,880 accepted steps. The step is set by the truncation error at the delay line's and the phases' edges, not by its limit, and the larger limits added rejected steps. The duty at code 32 also moved by 0.13 % (50.153 against 50.089 %), more than the 0.1 % allowed, so the 50 ps limit stays.

### Power-down current read below zero
With the clamps of the replica's own OTA, the cal bench gave cal_current_ua between -0.06 and -0.09 uA at every corner and sample in the stopped CI run of ab9899e (averaged from 100 ns after cal_done to the end of the run). The row holds a current of at most 1 uA, and signoff counts a figure that meets a lone maximum only by being negative as a failure, so the row failed while the README listed it as met. A negative average means charge flowing back into vdd_cal while the replica's nodes settle into power-down. A deck at tt that starts in power-down, with the clock running, averages +0.019 uA on vdd_cal from 100 to 200 ns. The cal bench now takes the supply currents in the record run, from 0.35 to 0.6 us, where power-down began at 5 ns, and the search run prints the first 20 ns after cal_done on its own as after_done_vdd_cal_ua. In the CI run of bf19152 that reads +0.0006 uA at tt and +0.025 uA at slow_hot, but still -0.020 uA at slow_cold and -0.009 uA at fast_cold. A deck at slow_cold (code 53) with the clock stopped after 100 ns reads the reverse current at 17 and 20 nA from 0.2 to 0.3 and 0.3 to 0.4 us, so it is not pumped by the phases. Over the same time the nodes that float in power-down rise: the replica's outputs by 28 and 34 mV, its virtual grounds by 19 and 15 mV and the comparator's storage gates by 26 and 31 mV, one of them from -0.11 V. Their capacitance to vdd_cal returns charge to the pin as they rise. Where the charge comes from (the string taps sit at VREF in power-down) is not confirmed, and the nodes are not held yet.

### Record run's operating point in power-down
The first record deck held the found code and cal_pd high from time zero. Its operating point failed for mismatch sample 1 at tt (gmin and source stepping failed, then the transient fallback stopped on a too-small step), while the nominal deck needed source stepping. In power-down the replica's preset and integrating nodes have no DC path. The record deck now takes its operating point with the pins as the logic holds them before a search (code 0, reset, powered), which every search run has converged from, and steps them to the state after calibration at 5 ns.

### The calibration split into a search and a record
The whole calibration in one deck ran at trtol 1 (ngspice lowers it for any XSPICE device), 3033 s of CPU at tt. cal and im3 now run as command benches through scripts/calibrate.py: a search deck with the logic, at xtrtol 3, which stops 30 ns after cal_done, and a record deck without the logic that holds the found code. At tt the search ended at code 41 as the trtol 1 run did, in 1300 s (48,977 accepted steps). The cal record at the default trtol read 5.1073 MHz at code 41 at tt against 5.0877 MHz from the trtol 1 run (+0.39 %), and at trtol 1 it read 5.0886 MHz (+0.018 %), so the cal record runs at trtol 1. The im3 record keeps the default. In the CI run of cac6dc6 (stopped after the cal records) xtrtol 3 also gave the trtol 1 codes at mismatch samples 1 to 3, but one code lower at slow_hot (56 against 57) and slow_cold (53 against 54), where a last decision sits close to the threshold.

### Power-down clamps broke the operating point at slow_cold
In power-down the replica's outputs, virtual grounds and Miller midpoints and the comparator's storage gates fall 0.1 to 0.48 V below ground and then rise by about 0.1 V over 0.4 us, charged by leakage from the string taps (at tt the off threshold switch of the comparator alone carried 12.6 nA from the pren tap onto plate_p). In a deck of the bias, replica and comparator that powers down after a ramp and a strobe, this pushed -67 nA into vdd_cal at slow_cold. NMOS clamps to ground on pd for those nodes and for the OTA's and preamplifiers' tails gave a flat +11 to +44 nA over the four corners in that deck, with the ramp within 0.1 mV and the comparator's offset sigma at 1.647 mV over 30 samples at tt. In the whole circuit, though, the calibration's operating point at slow_cold then failed: gmin stepping fails there with or without the clamps, and source stepping, which finds the point without them, failed with them and also failed when only the replica's four output and virtual-ground clamps were left out, but passed when either the comparator's or the OTA's group was left out (operating-point runs of 2026-12-24). The cause was the comparator's SR latch. It sees out_p and out_n low outside the strobe, so in the operating point it holds either state, and with nominal devices it also has an exactly symmetric solution between them. Which solution source stepping reached then turned on small changes elsewhere in the circuit, such as the clamps. With the latch cleared from sample, source stepping passed at slow_cold, but that clear also cleared q in every reset and took away the falling decision that the comparator testbench times. The fix tried since skews the latch instead, with the pull-down on held twice the width of its pair, so that the operating point has it cleared. The replica's power-up flag is the same kind of latch, since pd and int are both low while the replica is in reset, and that fix doubles its pull-down on pupb in the same way, so that it comes up set. With the clamps and these skews, source stepping finds the point at all four corners and at mismatch samples 1 to 6 at tt (whole-circuit decks with the logic and a 20 ns transient, 2026-12-24). Source stepping is still marginal, though. At slow_cold, where the CI runs no mismatch samples, sample 2 fails with the clamps and the skews and also with the two skews alone, but passes with neither, and with the clamps and skews less either the comparator's tail clamps or the replica's four output and virtual-ground clamps. No single device decides it.

Gmin stepping fails at every corner with or without the clamps, and also without the replica and the comparator. It fails for the biquad with the bias block alone and static phases, at tt and at slow_cold. One biquad OTA alone, with its inputs held at 0.30 V and an ideal 10 uA bias, fails it at slow_cold and passes at tt, and passes at slow_cold with its slow CM resistor (vcmlong to vcmslow) shorted. The biquad with that resistor shorted passes too, but the whole circuit with it shorted still fails, so the cause is not found, and nothing has been changed for it.

With the clamps and the two skews, the whole-circuit cal bench gave +18.6, +40.1, +0.64 and +29.6 nA on vdd_cal after power-down at tt, slow_hot, slow_cold and fast_cold, with the same codes as without them (41, 57, 54 and 22) and the cutoff within 0.01 % (signoff sim runs of the cal bench, 2026-12-24), and +21.7 and +21.4 nA at mismatch samples 3 and 2 at tt (codes 40 and 41, +0.49 and +1.88 %). The stability bench then failed its operating point at slow_cold, because it held the replica's power-up flag low through 100 kohm against the new skew. It now holds the flag through 1 kohm, and every loop at the four corners reads within 0.04 degrees of the figures without the clamps. The flag's skew favours the set state but does not force it: at mismatch sample 2 at tt the operating point had the flag clear, and the calibration still ran normally. The new devices sit ahead of the old ones in their cells, and ngspice draws mismatch in instance order, so the same seeds give other samples than before (the comparator's offset sigma over 30 samples read 1.14 mV with them and 1.65 mV without, on samples that do not correspond). The sample-2 case at slow_cold was not rerun, and the CI runs no mismatch samples at slow_cold.

### The CI did not finish in 120 minutes
The CI of bd4d1a3 was stopped at 120 minutes on the landing machine; the same circuits took 104.5 minutes here (CI of bf19152). Its critical path was the cal bench: ten runs of 1,900 to 2,400 s each on eight cores, so two rounds, and im3 repeated the search at each corner. The calibration is now one deck that goes on past cal_done at trtol 1 for the cutoff record, the im3 bench reads that same run instead of searching again, and the calibration deck integrates with the trapezoidal rule (1487 s at tt against 2057 s with gear, same code 41, development runs of 2026-12-24). The README's CPU table gives the CI's own figures.

### Response codes in separate runs
The response bench held codes 0, 32 and 63 one after another in a single 1.8 us run, so its wall time was that whole run (1,487 to 2,023 s in the CI of 96178c7) and it finished last in the CI. It now runs the three codes as three decks side by side. The first such deck for code 32 put the code on its pins from t = 0, and its operating point failed at tt (gmin and source stepping). Every deck now takes its operating point at code 0, as the calibration does, and steps the code in at 5 ns while the replica is still in reset. The split run at tt read every figure within 0.15 points of the single run (tracking at code 32 +0.66 % against +0.8 %, formula error -7.83 % against -7.89 %) in 967, 343 and 523 s for codes 0, 32 and 63 (signoff sim of the response bench, 2026-12-24).

### Beta*VREF read after the reset
The response bench's tracking spread from -2.5 % to +9.7 % over the corners at code 32, while block runs of the biquad and the replica at the same corners differ by only 1 %. The bench read beta*VREF 95 ns into the replica's sequence, 5 ns after the reset ends, when the preset gates step the replica's plates from the string taps and pull them. At slow_hot that read 0.1772 V against 0.1985 V in the reset, so the predicted cutoff came out 11 % high. The bench now reads beta*VREF at 85 ns, in the reset.

### IM3 under the trapezoidal rule
The im3 record at code 41 at tt read -67.6 dBc with the trapezoidal rule and -86.0 dBc with gear, on the same circuit and code (development runs of 2026-12-24), while the cutoff record agreed within 0.03 %. The im3 and cal_record decks stay on gear, and only the calibration deck uses the trapezoidal rule. The cause of the difference was not examined.

### Stability bench: a second operating point in the ramp
With plain 200 kohm resistors across C_rep to give the ramp state a DC path, source stepping failed in phase 2 at every corner and ngspice fell back to a transient operating point, which at slow_cold left the replica OTA with no gain. A resistor also ties the virtual grounds' CM to the outputs' CM, which C_rep does not do at DC, and through the OTA's tail that allows a solution with the input pair cut off (at slow_cold with 20 kohm the outputs sat near 1.07 V). The bench now carries only the DM part of those resistors, as behavioural sources, and pulls the floating preset plates and storage gates to their stored levels through 10 Mohm.

### OTA margin at slow transistors with fast passives
At ss, 1.08 V with bcs resistors and capacitors the least OTA margin was 53.6 degrees at -40 C and 52.8 at 85 C (integrator B, CM, phase 2), and B's DM loop in phase 2 was 54.3 at 85 C. The CM sense divider's pole-zero pair sat at the CM crossover (about 53 MHz); lowering the crossover with a wider CM diode made it worse (50.9 degrees). The CM sense resistors went from 15 to 60 kohm and the nulling resistors from 385 to 455 ohm, with no change in current.

### Preset gate too weak for the pren tap at slow_cold
In the cal bench at slow_cold the replica's last ramp started at -0.346 V instead of -0.45 V, so the ramp over 16 periods was 0.751 V and the search ended at code 46 (-9.7 %). A replica-only deck with the bias block and the comparator gave the same start. The transmission gate that steps qp onto the 0.65 V pren tap has 0.44 V of gate drive on its NMOS at 1.08 V, and its PMOS, with the well at vdd, was over 4 kohm at -40 C (1.1 kohm at tt), so the charge step stopped 0.13 V short within its cycle. The reset was clear, the OTA settled and the taps right. Eight PMOS fingers in the four preset gates bring the start to -0.428 V in that deck at slow_cold and leave tt at -0.453 V; the rest is the reset's own tail (about 11 mV) and the step still 20 mV short.

### The cutoff fit read the filter's lag as a lower cutoff
The cal, response and noise benches fitted H (1 - a f^2 + j b f) = H0 to the complex response. At tt the filter lags the second-order phase of its own magnitude by about 1.6 ns, and the fit took that lag for a lower natural frequency, by about pi fc tau / Q. At code 42 it read 5.069 MHz where the magnitude gives 5.244 MHz. Fixed by fitting |H|^-2 as a quadratic in f^2 at three or more tones (4, 8 and 12 MHz in the cal bench), so a delay or a far pole cannot move the reading. The calibrated cutoffs then read +3.8 to +4.9 % at the four corners with the 13 % C_rep trim that the old fit had set, and the trim came down to 8.4 %.

### The 4 MHz grid misread code 0
At code 0 at tt the magnitude fit read 2.67 MHz on tones at 4, 8 and 12 MHz and 3.00 MHz on 2 to 8 MHz (eight-tone development record). Every tone of the 4 MHz grid lies above that cutoff, and a feedthrough of about -63 dB at the pins is a few percent of the response that far into the stopband. The response bench therefore takes four tones at 2, 4, 6 and 8 MHz over a 0.5 us record.

### The ring of the tones' start misfitted code 0 at slow_cold
In the CI run of 7afc8a2 the response bench stopped at slow_cold with "the magnitudes depart 2.3 % from the fitted low-pass" for code 0 (1.52 MHz there). The tones start at t = 0 and ring the filter with a decay of about 140 ns; from 0.65 us that ring was still about 0.3 mV and put some 70 uV into the 4 MHz tone, whose response was 2.8 mV, while the bins between the tones held 30 uV. The same fit at tt departed 0.1 %, where code 0's stopband response is three times larger. Fixed by settling code 0 for 0.8 us before its replica sequence, in place of 0.45 us.

### Replica not settled after a supply power-up
The replica shorted its OTA's slow CM resistor and class-AB Rb in reset only under a power-up flag, a latch that cal_pd set and the first ramp cleared. After a supply ramp cal_pd is low, so the flag took whatever state the latch came up in, and the cell's skew toward set did not hold in every mismatch sample. With the flag cleared the replica's outputs sat at ground while vcmslow charged through its RC. The power_up bench (supplies from 0 V in 20 ns, en 0.5 us later, tt) with the flag held cleared by a bench switch showed it: the outputs were at 0.011 V when en rose, the first trial's ramp started at -0.137 V instead of -0.45 V, and the search ended at code 31, -9.09 % (c1f61f1 with its settling measure mended, on the two-tone fit of that time). Fixed by taking the flag's state from the logic, which en low resets: the sequencer drives rep_wake from its reset through the first trial's reset, and the replica shorts its slow nodes in reset while wake is high. The same bench then ended at code 42 with the first ramp from -0.455 V, the replica settled 0.20 us after the ramp started, and 0.23 us at slow_cold (code 56, -0.441 V, outside CI), both at bce1a0c.

### No operating point at mismatch sample 4 with the four-finger line bias
In the CI run of b36d02a the cal bench at tt mismatch sample 4 found no operating point with 1 or 10 Gohm node shunts (gmin and source stepping failed, and ngspice's transient operating point at its default 100 ns step stopped with "timestep too small"), so fc_calibrated_mismatch had no figure there. In operating-point decks of that run's deck, shunts of 0.1, 100 and 1,000 Gohm and 500 iterations failed the same way, and the transient operating point at a 1 ns step for 2 us finished, after the stepping, and also with the stepping skipped and the supplies ramped over 1 us. The decks now try a third attempt, 1 Gohm with the transient operating point at that step, which must log that it finished. Sample 4 then ended at code 36, -1.57 %, against code 36, -1.56 % in the CI run of ac80500 (development run of 2026-12-26).

## OTA, S-2R pair, integrator and biquad


### Feedback returned to the wrong nets
The first biquad netlist tied integrator A's feedback branches to nets named bp/bn while B's outputs were called outp/outn, so the feedback resistors hung open and A's virtual grounds sat at 0.26 V instead of 0.30 V. Found by checking the virtual-ground CM against the branch-current balance. Fixed by naming B's outputs once and using them in both places.

### Class-A output stage could not reach the crossover
With the output NMOS alone driving the output, the loop crossed at about 200 MHz. At the crossover the integrating capacitor couples the virtual ground's branch conductance (about 2.8 mS at A in phase 1) onto the output, which is comparable to the output transconductance, so the Miller integrator loses half its gain. Fixed with a class-AB output stage whose PMOS gates follow the first-stage outputs through Cx (0.6 pF) and sit at their DC bias through 300 kohm.

### Pad capacitance on B
The 2 pF pad load put B's second pole below 300 MHz. Fixed by 500 ohm in series with each biquad output, so the load turns resistive above 160 MHz. Side effect: the pins lag by that pole, and a two-tone fit at the pins reads about 2 % below the cutoff at B's own outputs.

### CMFB latch with a starved input pair
A CMFB that only steered current into the first-stage outputs, with fixed loads, gave a second DC solution: outputs near the rail, virtual grounds pulled up with them, the PMOS input pair's tail out of saturation and the fixed loads holding the first stage low. The operating point solver found it. Fixed by letting the CMFB set the first-stage loads themselves, so the loads turn off when the outputs sit high.

### Positive CM loop through the input pair
The virtual-ground CM follows the output CM through the integrating capacitors and resistors. A soft tail current source turns that into a first-stage CM current of the wrong sign, a loop with more than unity gain at DC when the CMFB is opened. With it, the CM loop rang (40 to 55 % overshoot on a 20 mV vocm step). Mitigated with a 1 um tail (W = 320 um) and a faster CMFB path (below); the open-loop CM plant still has this loop, so the CM margins are read from vocm injection and checked with steps.

### CM margin lost to the CMFB mirror pole
Long first-stage loads for low flicker noise put a large gate capacitance on the CMFB diode node, and the CM phase margin fell to about 40 degrees. Fixed by splitting the CMFB: 40 uA of each load follows a short-channel fast mirror that sets the crossover, and 160 uA sits in a long (3 um) device driven from its own diode through a 200 kHz RC, which adds DC gain only. The vcms half of the error amplifier is split 2:1 so that each mirror has its own diode of matching length.

### CMFB headroom for vocm = 0.45 V at slow_cold
At 1.08 V and -40 C the error amplifier's tail node rose to 0.996 V (84 mV across the tail) for integrator B, its current collapsed, B's output CM fell 45 mV and the CM loop lost its gain. Fixed with wide input devices deep in weak inversion (42 um / 0.35 um on the vocm side); the tail node is now at 0.94 V at slow_cold.

### ngspice .noise with a save list
`.noise` returned no data when a `save` list was active. The noise testbench clears it with `delete all` before each `.noise`.

### Fit of the static cutoff truncated by poor scaling
The least-squares fit of H (1 - a f^2 + j b f) = H0 used frequencies in Hz, and the SVD cut-off discarded the H0 column, biasing f0 by 3 to 5 %. Found by a test with a known response. Fixed by fitting in MHz.

### .if inside a subcircuit
An integrator that left out its damping and feedback branches with `.if (g > 0)` ran by hand, but the signoff netlister keeps the `.if` lines apart from the lines they enclose, so both integrators got every branch and ngspice crashed on a zero-width device. Fixed by bringing the virtual grounds out of the integrator and placing A's damping and feedback branches in the biquad.

### Noise over the limit at slow_hot
With R1 = 1.5 kohm and C = 13.3 pF in both integrators the estimate was 103.6 uVrms at slow_hot (limit 100). The passive network alone gives 73 uVrms; the OTAs are at about 5.7 nV/sqrt(Hz) differential each (flicker corner near 1 MHz), not the planned 3.5, because gm1 is 2.6 mS at 85 C and the phase margin at fast_cold bounds the input pair's size. Fixed with the planned reserve: integrator B at half impedance (0.75 kohm, 26.6 pF), which gives 96.5 uVrms.

### More OTA gain at 5 MHz moved the cutoff little
A T-shaped Miller network (zero at 20 MHz, second integration below it) raised A's in-circuit OTA gain at 5 MHz from 39.9 to 50.9 dB at unchanged phase margin, but the two-tone cutoff moved only from -9.9 % to -8.5 %. With a behavioural single-pole OTA in A, 500 MHz and 1 GHz cost 2.5 % and 1.3 % of cutoff, and the DC gain (50 or 70 dB) made no difference. The S-2R branches switch the virtual-ground conductance 4:1 at 100 MHz, so the error follows the loop bandwidth around the clock harmonics rather than the gain at the signal frequency. The T network is kept for the 1.4 % it gives. A's loop bandwidth and output drive set what remains.

### Indirect compensation through a cascode left a unity-gain plateau
An NMOS cascode under the first-stage outputs with Cc returned to its source doubled A's crossover (671 MHz in phase 1). In phase 2 the loop then stayed within 1 dB of unity from 400 MHz to 1.2 GHz and crossed again at 1.1 to 1.3 GHz with 20 to 24 degrees of margin. Raising Cc did not remove the plateau. The cascode bias was also sensitive: a 0.70 V gate left the loads at 0.17 V and the operating point latched with the first-stage outputs at 0.78 V. Dropped.

### Smaller Cc lost phase 2 first
Cutting the Miller capacitance to 0.6 or 0.5 pF took A's phase-2 margin to 45 and 36 degrees at fast_cold. The S-2R branches load A's outputs 4 times more in phase 1, and the integrating capacitor puts the virtual ground's conductance on the output as well, so A's loop crossed 40 % higher in phase 2 than in phase 1. Fixed with a 1.2 kohm phase-2 load across A's outputs, which evens out the two loops, and A's compensation at 0.8 of the unit (0.64 pF). Width alone in the output stage, at the same current, gave nothing (335 against 330 MHz); 30 % more output current gave 0.5 % of cutoff but is outside the current budget.

### PMOS bias switch starved the OTAs at the slow corners
The power-down switch in series with the OTA's ib pin was a PMOS with its gate at pd, so ground when on. Its source is vbp, only 0.50 V above ground at slow_cold and 0.53 V at slow_hot, and it could not pass the reference. Fed from the bias block's NMOS sink, an OTA in resistive feedback drew 2.8 uA at slow_cold and 7.7 uA at slow_hot instead of 10 uA, with the sink's drain at 23 mV and 0.12 V. The block benches did not show it, because their ideal 10 uA sinks pulled ib below ground (-2.8 V at slow_cold) and forced the current. In the whole circuit the starved OTAs left the operating point at slow_cold without a solution, even with the replica in reset. Fixed with an NMOS switch gated by pdb, which gives 10.0 uA at slow_cold, 10.2 uA at slow_hot and 10.7 uA at tt (10.8 uA before).

### Floating T-network midpoints
The midpoints of the T network had no DC path (capacitors on both sides, the DM resistor between them), and at slow_cold the operating point reported a singular matrix at the midpoint. Fixed with a centre tap on the DM resistor and 300 kohm from it to vss, which the DM signal does not see.

### Drive testbench starting with both phases low
The drive testbench's phase sources are both low at t = 0, so every S-2R switch is open and the virtual grounds float. At slow_cold the operating point failed (gmin and source stepping), the transient started from a wrong state and B's output stage stayed off for the whole 1.3 us record (IM3 0 dBc, B's output currents 0). The first cut does the same. Started in phase 1 instead, both cuts pass at slow_cold (-63.8 dBc). This is also a start-up case: with the clock stopped low the virtual grounds have no DC path, and the slow CMFB path (200 kHz RC) needs microseconds to recover.

### Output isolation below 150 ohm
Any lag at the pins reads as a lower two-tone cutoff, by about pi fc tau / Q. Cutting the series resistor from 500 to 250 and 150 ohm gave 0.9 % and 1.3 % of cutoff. At 100 ohm B's phase-2 margin at fast_cold fell to 55.5 degrees, so 150 ohm is kept (59.3 degrees).

### LVS refused the S-2R pair's wire estimates
cells/s2r.spice carried two 5 fF capacitors on its switch nodes as wire estimates, and signoff's LVS fails a schematic with ideal elements, so integrator A could not be matched. The devices moved into cells/s2r_core.spice with the switch nodes as ports, and s2r is now s2r_core with the two estimates, for the blocks that are not drawn. Integrator A instances s2r_core.

### The CM loops read 6 to 10 degrees high
The stability bench estimated each CM loop as Hs/(1 - Hs) from an AC drive at vocm, which holds only for a purely differential error amplifier. In the OTA the vocm device drives its own diode and reaches vcmfb only through the shared tail, so the estimate read high, and the replica took its taps from ideal sources where the top feeds it from the VREF string. Each CM loop is now broken at the error amplifier's vcms gates with Tian's probe (scripts/stability.py moves those gates to a net of their own in a copy of the netlist), with the bias block and string feeding the circuit. On the circuit of 9715164 that read the least CM loop at 42.4, 42.8, 42.5 and 39.8 degrees at the four corners (the replica in reset with wake), and B in phase 2 at slow_hot at 50.9 degrees against 60.8 by the estimate.

### The biquad's CM loops lost their margin in the input stage
The virtual-ground CM follows the outputs. The tail's gate-drain capacitance couples that swing into vbp, and the 320 um tail turns it into CM current in the first stage, against the CMFB. With vbp held ideally, B's CM loop in phase 2 at slow_hot read 67.0 degrees against 50.9. Fixed by 3 pF from vbp to vdd and the error amplifier at 0.25 um in place of 0.35 um, which gave 61.4 degrees there. At 0.2 um the whole circuit's operating point failed source stepping in the response and im3-record decks at tt.

### The replica compared its output CM with a tap that moved with it
The vocmr tap of the VREF string moves with the replica's output CM through the preset capacitors and the comparator, which cost the replica's CM loop 10 to 13 degrees. Fixed by a 19 kohm, 1 pF filter on vocm inside the replica OTA, with the fast CM loads at 0.5 um and the error amplifier at 0.25 um. The least replica CM loop is now 59.5 degrees (reset with wake, fast_cold), and a 5 uA CM step in that state undershoots by 13.8 % of its peak at tt, against 23.3 % before (development decks).

### Extracted CM margin of integrator A
The first drawn integrator A gave 25.4 degrees in its CM loop in phase 2 at tt on the extracted netlist, against 65.5 on the schematic. The CM sense and fast CM nets (vcms, vcmfb) ran the length of the row on long risers. Removing only their wiring capacitance from an intermediate extraction took that margin from 50.0 to 61.8 degrees, so the layout was reworked around them: rppd in segments of at most 44 um, the CM sense and error amplifier beside the input pair, drain and source straps on Metal3 with one riser each, 1.2 um between tracks, and the CM nets in their own lanes next to the row. That gave 57.9 degrees at tt and 55.7 at fast_cold. With this A in the whole biquad, the crossings bench then read 51.4 and 50.9 degrees for the same loop with slow transistors and fast passives at -40 and 85 C, against 57.3 and 56.3 on the schematic.

Two more couplings were found by removing capacitance from copies of the extracted netlist. vcmfb is the CM loop's second pole, and the tail's CM swing coupled into vbp, the gate of the tail source, which opens a second CM path through the input pair. The CM devices and sense capacitors now hang from the channel so that their risers are short, and vbp runs in its own lane between the supplies, 0.25 um from each. The margin of that loop became 61.7 degrees at tt and 62.6 at fast_cold, and 55.6 and 55.4 degrees at the two crossings, where A's DM loop in phase 2 (54.8 degrees at -40 C) is now the least (development runs of 2026-12-25). About 11 of vcmfb's 24 fF and 13 fF of the tail-to-vbp coupling lie inside the kit's transistor cells.

### Extracted DM margin of integrator A at the crossings
On the drawn A the crossings bench read 54.8 degrees in A's DM loop in phase 2 at ss with bcs passives, 1.08 V and -40 C, and A's CM loop in phase 2 read 55.6 there and 55.4 at 85 C. The virtual grounds carry about 260 fF of wiring each, against the 40 fF that the schematic estimates. A longer nulling resistor alone gave 55.5 degrees (1.8 um). Compensation at 0.9 of the unit alone gave 59.2 degrees but cost 6 % of A's crossover. Together, 0.9 of the unit and 532 ohm nulling resistors give A's DM loop 59.9 degrees and A's least loop 58.0, 57.6 and 63.8 degrees at the three crossings, with A's phase-1 DM crossover at tt at 345 MHz against 349 (development runs of 2026-12-25 at 28b81e5, on the full extraction). A 2.1 um resistor was too long, because at slow_cold it lifted the phase-2 crossover to 594 MHz and left 55.9 degrees.

### The whole circuit with the extracted A ran twice as slowly
With integrator A's extracted netlist in every whole-circuit bench, the response bench at tt took 2158, 800 and 1121 s of CPU for codes 0, 32 and 63, against 967, 343 and 523 s on the schematic, with the same number of time steps. Magic extracts each finger as a device (286 MOSFETs for A's 38), and the 1,175 coupling capacitors fill the matrix. Merging the fingers in a copy of that netlist brought code 32 to 592 s, where matrix factoring took 236 s against 54 s on the schematic (development runs of 2026-12-25). At that cost the calibration runs alone would take the CI past 120 minutes, so signoff/fincal.toml still simulates A's schematic with estimated wire loads, and the extracted A is judged on its own in signoff/integrator.toml.

### Merged fingers moved A's margins
The first reduction of A's extraction merged each device's fingers into one instance and raised A's margins by 1.7 to 3.8 degrees at tt against the full extraction. The kit's model divides a device's outer gate fringe by ng, while Magic's netlist simulates every finger as a device with its own fringe, so the merged tail lost about 31 fF a side and the input pair about 23 fF. scripts/pex_reduce.py now adds the missing fringe back as gate-drain and gate-source capacitors (287 fF in all). Grounding every coupling of vbp cost A's CM loop in phase 2 another 0.5 degrees, so vbp counts as a moving net. Joining each run of rppd segments into one device, with its inner capacitance on the ends, cost A's DM loop 0.9 degrees, because that capacitance loads the class-AB gates through their 300 kohm resistors, so the segments stay as drawn. With couplings between moving nets kept, the reduction first cost 12 to 13 % more CPU than the schematic, mostly in matrix factoring. Grounding the couplings under 1 fF, two thirds of them and 5 % of their capacitance, brought it to 4 % (development runs of 2026-12-25 at 8dea1bf).

### The stability deck counted A's wiring twice
The stability bench of signoff/integrator.toml includes cells/biquad.spice, which carried A's estimated wire loads, so they sat on top of the extraction. With them removed from the biquad, A's DM margins rose by about 0.5 degrees (65.57 to 66.08 in phase 1 and 61.33 to 61.84 in phase 2 at tt, and the least at fast_cold 56.00 to 56.44, development runs of 2026-12-25 before A's compensation changed).

### Second operating point failed at slow_cold on the merged extraction
With A's merged extraction, the stability bench at slow_cold found its first operating point by source stepping and failed on the second, for the same circuit, with NaN from an rppd of the biquad's damping branch. The full extraction, a device per finger, passed. The bench had gmin stepping turned off (gminsteps=0), because it always fails on this circuit and source stepping alone took a tenth of the iterations. With gmin stepping left on, it fails and source stepping then finds both operating points (short deck and the whole bench at slow_cold, 2026-12-25), so the bench keeps it.

### Noise over the limit after the magnitude fit
Fitting the static cutoffs on magnitudes moved f1 at slow_hot from 5.97 to 6.32 MHz and m* from 0.779 to 0.722, and the noise estimate rose from 98.1 to 102.1 uVrms. Phase 2 carried 55 % of it, because B's noise reaches the input through a response that falls from 1.59 MHz, times the damping's gain of 1.41, and B's OTA noise does not fall with B's impedance. Fixed by taking a fifth of A's damping from B's output through 3.75 pF beside the feedback branch: B integrates A's output, so the capacitor injects what 0.282 G from A's output would, switching with the phases, but makes no noise. The resistive damping fell from g = 1.41 to 1.128, and the estimate to 96.9 uVrms at slow_hot (development run at d01d73e). B at 1.5 and 2 times its conductance gave only 98.96 and 97.27 uVrms, for 26.6 and 53.2 pF more MIM, and a 360 um input pair in both OTAs gave 96.2 uVrms but took A's DM loop in phase 2 to 47.6 degrees at fast_cold.

### Damping capacitors on B's outputs
On B's outputs at the unit compensation, the damping capacitors took B's DM loop in phase 2 to 50.9 degrees at fast_cold. After the isolation resistors they cost B's CM loop in phase 2 about 4 degrees at ss with bcs passives, 85 C. Fixed by keeping them on B's outputs and running B at 1.6 of the unit compensation (1.5 left B's DM loop at 56.2 degrees at that crossing).

### Operating point at fast_cold with the cascoded sink
With the delay line's sink cascoded, source stepping failed the cal bench's transient operating point at fast_cold with 1 Tohm on every node, though the same deck passed with the plain mirror, and it also failed with piecewise-linear supplies that stood at vdd from t = 0. With 10 Gohm it passed, and after part of A's damping became a capacitor it failed again and passed with 1 Gohm (operating-point decks cut from the failed runs, 2026-12-26). In the CI of 71cd57d, with 1 Gohm, it then failed at tt mismatch samples 3 and 4, and an operating-point deck of sample 3 passed with 10 Gohm but failed with 100 Mohm, 1 Tohm, gmin stepping left out, more source steps, gear, KLU or a larger gmin. Swapping any one of the bias, OTA, replica OTA or biquad cells back to their earlier versions did not help either, so no single block decides it. The whole-circuit decks now drive the supplies from DC sources except in the power-up bench, and run with 1 Gohm and, where the operating point fails, again with 10 Gohm. Gmin stepping still fails at every corner.

### Code 0 at the slow corners below every tone
In the same CI the response bench gave no figure at slow_hot and slow_cold, because code 0 sits near 1.5 MHz there and all four tones (2 to 8 MHz) lay above it: the magnitudes alone then fit no second-order low-pass. Code 0 now takes six tones at 1 to 6 MHz over a 1 us record, and the other codes keep the 2 MHz grid.

## Delay line and duty generator


### Starved stage with the switch at the rail was four times too slow
- Failed: an 8-stage test chain with the starving device next to the ramp node and the input switch at the rail gave 450 to 550 ps a stage at tt, and doubling the starving width changed it by 5 %.
- Cause: the switch sits in the source of the starving device, so its drop (50 mV) came straight off a small overdrive and the stage carried 10 uA instead of 25 uA; the starving drains also loaded the ramp node.
- Fix: starving device at the rail, switch at the ramp node (conventional order).

### Bias lines moved by 90 mV during a period
- Failed: with 150 fF of decoupling the PMOS gate line (ib) swung 90 mV each clock period, which moved the starving current by about 20 %.
- Cause: gate-drain coupling of 30+ starving devices into a line whose only source is a 10 uA diode.
- Fix: 2.4 pF of cap_cmim on each bias line (40 x 40 um).

### Span spread too wide across corners with a plain mirror
- Failed: with the starving current a fixed multiple of 10 uA, the 32-stage span was 1.5 to 1.8 times longer at slow_cold than at fast_cold (for example 3.4 ns at fast_cold and 5.7 ns at slow_cold on the falling edge).
- Cause: at 125 ps a stage, more than half of the delay is the CMOS part (input-switch release, output inverter with a slow input, Miller kick), which is about 60 % slower at ss, 1.08 V; the mirror also loses about 10 % of its current at 1.08 V.
- Fix: a long PMOS injector (0.3/2 um, gate at vss) into ib takes a share of the reference that grows with VDD and with fast devices (5.1 uA at tt, 7.4 uA at fast_cold, 4.1 uA at slow_cold, 3.0 uA at slow_hot), so the starving current falls exactly where the CMOS part is fast. Starving widths and the output inverter were then trimmed on the line inside duty_gen: span 3.38 to 4.63 ns over the four corners on both edges.
- Caveat: the starving current at fast_cold is only 26 % of the reference, so the span there depends strongly on the injector. This is a compensation fitted to the four corners, not a tracking loop.

### Phase 2 overlapped phase 1 by 54 ps
- Failed: phase 2 = NOR(x1, ph1) through two inverters fell 54 ps after phase 1 rose.
- Cause: the phase-2 path had one stage more than the phase-1 driver after their common node.
- Fix: phase 2 = x1 AND NOT ph1 (NAND into one strong inverter), taken one stage after x while phase 1 takes four; the ph1 net itself, through a small inverter, gates the other edge. Non-overlap 103 ps and 331 ps at tt, 63 ps and 221 ps at fast_cold (static-code bench).

### Duty steps alternated between 1.19 % and 1.38 %
- Failed: the first full duty run at tt gave steps that alternated with the code LSB and its higher bits, up to 1.41 % against a median of 1.25 %.
- Cause: the leaf transmission gates hung directly on the taps, so which taps carried the tree's node capacitance, and so the delay accumulated along the line, changed with the selection.
- Fix: one minimum inverter per tap between the line and the tree. Steps then within 1.12 to 1.28 %.

### Step at the code-31/32 seam: the OR of two aligned edges
- Failed: with the clock reference exactly aligned with tap 1 (dummy stage), code 32 came out 75 ps too high: step 31 to 32 was 2.07 % and 32 to 33 was 0.37 % (step ratio 1.65 against 1.5).
- Cause: at code 32 the clock and the tap reach the majority gate together, so a series pair switches with both gates moving (slow) and a parallel pair with both gates moving (fast), both of which lengthen phase 1.
- Fix, first try: a wide clock device in the series pair and a narrow tap device in the parallel pair. This moved the OR side against the AND side by about 64 ps, partly because the clock input then carried 2.3 times the gate width of the tap input (tap path 45 ps ahead). A gate load on the tap input now matches the two inputs.
- Fix, kept: the dummy stage was replaced by a reference interpolated halfway between tap 0 and tap 1 (two half-strength inverters with joined outputs), so codes 31 and 32 sit half a stage either side of it, both modes share one reference, and the clock mux is gone. Duty becomes m = 50 % + (k + 1/2) tau/T in OR mode and 50 % - (31.5 - k) tau/T in AND mode. The seam still carries a residual from the gate (an input edge 50 ps after the clock edge kicks x through its gate-drain capacitance): steps 30-31, 31-32, 32-33 are 0.68, 0.99, 0.82 % at tt against a median of about 1.1 %, all positive.

### Bench CPU
- Failed: the first duty deck (tstep 5 ps, 2 periods a code) took 200 s of CPU for 150 ns, so 29 min for all 64 codes.
- Cause: a 5 ps tstep caps the internal step at 5 ps; at reltol 1e-4 each point also took about 4 Newton iterations of 2.2 ms (about 500 PSP devices).
- Fix: tstep 20 ps with reltol 3e-4 (steps within 2 % of a 5 ps, 1e-4 run; default reltol 1e-3 moved the code-0 duty by 1.7 %, more than a step), and 1.2 periods a code, since the tree settles within a nanosecond. About 6.5 min at tt.

### Isolated duty errors at slow_hot and slow_cold with a 12 ns hold
- Failed: codes 2, 16 and 54 at slow_hot read about one step high and the next code one step low (monotonic 0, step ratio 2.08); slow_cold likewise (step ratio 2.35).
- Cause: a tap edge already in the tree when the code changes still reaches ph1 up to 2.5 ns later at the slow corners, inside a window that began 2 ns after the change.
- Fix: 14 ns holds (4 ns before the measured period) and the script's least hold raised to 1.35 periods. Both slow corners are then monotonic with step ratio 1.11.

### Stop switches in the ramp path moved the duty
The first stopped delay line put PMOS switches in the starving path of stages 10, 18 and 26, driven by the inverted select bits. A switch there drops voltage in series with the slow charging ramp of its stage and slows it: OR-mode codes moved by 0.13 % of period at tt, and with wider switches (2.2, 3.4 and 3 + 3 um) tt held at 0.049 % but 23 codes moved by up to 0.56 % at slow_cold. Fixed by turning the output inverters of stages 9, 17 and 25 into NAND gates on select bits 3 and 4, which hold a stopped tap high outside the ramp path. The duty bench then moved no code by 0.1 % of period at any corner (largest 0.098 % at slow_hot, code 59), and a static code-32 deck ran in 98.5 s against 152.5 s.

### A duty generator of 300 MOSFETs: half-stage taps on an unevenly starved line
- Failed: in the first cut of the smaller generator only the PMOS side of each stage was starved, and the 31-to-32 step reached 2.3 stages at fast_cold.
- Cause: the fine tap (half a stage in) and the coarse tap then make their slow edge on opposite clock edges.
- Fix: both inverters of a stage starved, sharing one PMOS and one NMOS source; the bias diodes take the starving devices' length, because with 0.3 um diodes against 0.2 um sources the NMOS current fell at fast_cold.

### Steps uneven in groups of four
- Failed: the first cut's steps repeated as about 1.1, 1.4, 1.1 and 0.3 to 0.6 points at tt, and the duty fell at the coarse tap changes at fast_cold (down to -0.21 points) and from code 32 to 33 at slow_cold (-0.32 points).
- Cause: the fine mux hung on the stages' middle nodes with an 11 fF balancing capacitor, so the selected middle node, and one other that depended on the code, ran slower than the rest.
- Fix: a minimum inverter on every node that a mux reads, as the old line had on its taps. Stages k and k+16 share their starving sources to pay for the buffers, because an edge takes about 16 stages to travel between them.

### Code 32 stretched at the seam
- Failed: with the fine path buffered, the two edges at codes 31 and 32 came within about 40 ps, and the majority gate stretched code 32 (steps of 2.84 and 2.65 points at 31 to 32).
- Fix: a sharper coarse edge (two inverters sized like the fine path's) and 2 fF on the fine mux output. The seam is still 2.0 to 2.15 points at the slow corners, 1.504 times the median step at slow_cold; the majority gate is still sized for a fine edge that arrives first.

### The smaller generator's span is short at tt and fast_cold
- Failed: balancing capacitors of one buffer gate on every node stretched slow_cold to a 168 ps stage (5.3 ns span) and left codes 0 to 4 with no pulse; narrower starving sources (8 um for 10 um) brought tt back to 3.29 ns but left code 0 at slow_cold at 1.18 % with 61 % swing.
- Cause: the stage is mostly load-limited, so its delay follows the process and temperature more than the old stage's did, and the slow_cold-to-tt span ratio is about 1.44.
- Fix: none yet. The capacitors are gone and the sources stay at 10 um, which leaves a 32-stage span of 3.03 ns at tt and 2.96 ns at fast_cold, under the plan's 3.2 ns, while both duty rows hold (duty development runs of 2026-12-25 at 7ca38f5).

### Operating point at slow_cold with the smaller generator
- Failed: the whole circuit's operating point at slow_cold failed (gmin and source stepping both, then the transient fallback) in the cal bench with the 292-device duty generator, and with integrator A's reduced extraction.
- Fix: 1 Tohm from every node to ground (.option rshunt=1e12) in the whole-circuit decks, as the stability bench already had; an operating-point deck of the failed run then converged by source stepping (development runs of 2026-12-25).

### The delay line's bias sink ran the line fast at fast_cold
- Failed: fed from the bias block as the top feeds it, the duty bench read 24.29 to 74.70 % at fast_cold, short of 75 %, and 27.95 to 71.15 % at ff, 1.32 V, 85 C with wcs passives. With the ideal 10 uA sink that the bench used before, fast_cold read 20.33 to 78.92 %.
- Cause: the ibd mirror's drain sits on the line's bias node, 0.41 to 0.82 V up, while the reference diode sits at 0.33 to 0.44 V. With about 3.5 uA/V of output conductance the mirror sank 11.49 uA at fast_cold, 10.67 uA at tt and 9.88 uA at slow_cold. The injector takes a nearly fixed share of that current, so at fast_cold the line's diode carried 2.08 uA in place of 1.13 uA (operating point with the clock stopped), and every starving source with it.
- Fix: a cascode on the ibd sink. Its gate comes from a stack of a diode like the reference under a diode like the cascode, fed 2.5 uA by a copy of the VOCM branch's PMOS diode, so the mirror's drain sits within 20 mV of the reference diode wherever the line's node leaves room. The sink gives 9.78 to 10.04 uA over the locked corners and the crossings, and the bench reads 20.45 to 78.70 % at fast_cold. At the slow corners the line's node sits below the stack, and the mirror gets 9.82 and 9.78 uA there against 9.99 and 9.88 uA before. The bias block draws 2.84 uA more on vdd at tt, and the generator 1.5 uA less.

### Phases stopped through the first trials after a supply ramp
- Failed: calibrating from a 20 ns supply ramp with en released 0.5 us later at ss with wcs passives, 1.32 V and -40 C, the search ended at code 31, -22.03 % (power_up bench with that corner's row added, at fe9be9f, 2026-12-26). Its first trial judged code 32 past the threshold and every later trial the other way.
- Cause: vbn, the gate of the NMOS starving sources, held 2.4 pF and charged only from the copy of the PMOS diode's current. At 1.32 V and -40 C the injector takes 8.9 of the 10 uA sink, so the diode and its copy carried 1.15 and 1.24 uA (operating point at ss), and vbn needed about a microsecond to reach its 0.54 V. ib first falls from the supply through the sink with the injector against it, and reached 0.80 V only 0.45 us after the ramp. In a deck of the bias block and the generator alone, ramped the same way at code 32, ph1 rose in every clock period only from 1.24 us after the ramp at ss, 1.32 V, -40 C, from 1.01 us at tt and 0.72 us at ff there, and from 0.22 to 0.59 us at the other nine ends of supply and temperature. The cal, im3, response and duty benches start from an operating point, and the power_up bench ran only at tt, where ph1 ran from 0.45 us, just before the first ramp.
- Tried, in that deck at ss, 1.32 V, -40 C (ph1 running in every period, then its high time within 10 ps of its final value, after the ramp): every bias device of the line at three fingers of its unit (the sink and its cascode in the bias block, the diode, the injector, the copy and the NMOS diode), 0.42 and 0.58 us; at four fingers, 0.32 and 0.43 us; four fingers with eight for the copy and the NMOS diode, 0.23 and 0.27 us; four fingers with vbn's capacitor at 1.2 pF, 0.23 and 0.28 us.
- Fix: the last, which draws about 14 uA less at tt than eight fingers for vbn's branch. Each finger is the old device, so the starving ratio, the current density and the final high time at code 32 are unchanged (within 1 ps in that deck, at the ten ends where the old line had settled within its 1.6 us). The line's sink is 40 uA, and the line draws about 40 uA more at tt (the sink and four times 3.5 uA in vbn's branch). The duty bench read 18.97 to 79.20 % at tt and 20.40 to 78.68 % at fast_cold (development runs), against 18.97 to 79.21 and 20.45 to 78.70 % before. The phase-start bench at the twelve ends of supply and temperature puts the latest start at ss, 1.32 V, -40 C, where ph1 runs from 0.23 us and settles by 0.28 us, and the power_up bench there ended at code 49, +0.85 % (development runs of 2026-12-26).

## Comparator

### Kickback turned into offset by the input switches

The first comparator was a bare PMOS StrongARM whose gates were the floating
top plates of the threshold capacitors. At tt its measured offset sat at the
end of the search range (more than 25 mV). When the strobe fires, the tail
jumps by about 0.9 V and kicks both gates by 0.1 to 0.13 V through the pair's
gate capacitance. The common-mode kick reaches the bottom plates, which are
held only through the input transmission gates. At the decision point the
inputs sit at VOCM + 0.2 V and VOCM - 0.2 V, where those gates differ in
resistance by a factor of four or more, so the kick relaxed unequally and left
about 33 mV differential on the gates. The fix was a static preamplifier
between the capacitors and the latch. With one stage, the gain was too low and
the latch's own mismatch set 2.4 mV of offset. Two resistor-loaded PMOS stages
(gain about 6 and 4) cut the gate kick to about 1 mV common mode and 0.2 mV
differential, and the latch's share of the offset to about 0.1 mV.

### Threshold sampling did not settle at slow_cold

With 1 pF threshold capacitors and 4 um switches, the plate on thp (0.65 V)
had not settled at the end of the 40 ns reset at slow_cold, and the search
failed at the end of its range. At 1.08 V and -40 C a 0.13 um NMOS and PMOS
are both nearly off at 0.5 to 0.65 V. The fix was an NMOS of 0.5 um length in
the transmission gates, because its threshold is 0.15 V lower than at minimum
length, together with wider gates and 0.6 pF capacitors. The reset loop now
settles to a few microvolts within 30 ns at tt, and an offset measured after a
step with a -0.3 V residue is the same within 20 uV as one measured from a
settled start.

### Strobe on the clock edge that ends the ramp

With the strobe 0.2 ns after the ramp stops, the measured offset moved from
+0.27 mV to +9.0 mV at tt and from +0.30 mV to +9.8 mV at slow_cold. The
comparator input tracks the ramp through the input switch, the 1 kOhm source
and the two preamplifier poles, and lags by about 9 mV at 5 mV/ns. A lag of
this size is a threshold error of about 1.1 %. The sequencer therefore strobes
on the falling clock edge in the middle of the decision cycle, 5 ns after the
ramp stops, and samples comp on the next rising edge.

### Tool notes met on the way

- rppd is a subcircuit. An instance named r... is read as a plain resistor and
  fails with "unknown parameter", so every rppd instance starts with x.
- The bench's offset depends on the largest time step. A 0.25 ns step moved the
  offset by 0.25 mV against 0.1 ns, and 0.05 ns agreed with 0.1 ns, so the
  bench uses 0.1 ns.
- In a study that turned off mismatch per device with mm_ok=0, the parameter
  was lost on lines that carry an inline $ comment, and those devices kept
  their mismatch. Any such edit has to go before the comment.
- With en low from time zero, Icarus leaves every flop unknown until the first
  clock edge, because there is no falling edge of en to trigger the
  asynchronous reset. One clock edge with en low clears them all.
