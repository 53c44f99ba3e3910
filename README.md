# FINCAL

FINCAL is a self-calibrating baseband channel-select filter for the receive path of a radio on IHP SG13G2. It is a fully differential second-order Butterworth low-pass with a 5.0 MHz cutoff, built as a Tow-Thomas biquad of two two-set switched-resistor (S-2R) integrators. In each S-2R pair R1 conducts while phase 1 is high (duty m) and R2 = 4 R1 conducts in phase 2, so an integrator's unity-gain frequency is (1 + 3m)/(4 R1 C). At every enable a calibration finds the duty code: a replica S-2R integrator ramps on a fraction of VREF for 16 clock periods, a StrongARM comparator checks the ramp against another fraction of VREF, and a successive-approximation search in SystemVerilog (co-simulated in ngspice through d_cosim with Verilator) sets the 6 code bits. The comparison is ratiometric, so the calibrated cutoff rests on a resistor ratio, a capacitor ratio and the clock period.

```
 inp/inn --100 ohm--> biquad (integrator A with Rq, integrator B, S-2R branches) --> outp/outn (2 pF)
                          ^ ph1/ph2 to every switch
 clk (100 MHz) ----> duty_gen (32-stage starved delay line, fine and coarse tap muxes, majority gate, drivers)
                          ^ code[5:0]                      \--> replica (S-2R, C_rep, charge preset)
 vref --> bias (VREF string: beta, preset and threshold taps; VOCM levels; IBIAS mirrors)     |
 en ----> fincal_cal (SAR, d_cosim) <-- comp -- strongarm (threshold storage, SR latch) <-----+
              \--> code, rep_rst, rep_int, rep_wake, strobe, cal_pd, cal_done
```

## Results

The table gives each row of the specification with its figure from the CI run of commit 93d5dee on a clean clone (`.ci/run` with an empty HOME, 2026-12-26, 65 minutes). The whole-circuit benches run on the schematic with estimated wire loads. Integrator A is drawn, its full extraction is judged in signoff/integrator.toml and simulated by the crossings bench (see Layout of integrator A). A row that is not met stands in signoff/pending.

| row | limit | figure | corner | met |
|---|---|---|---|---|
| fc_calibrated | within 5 % | +1.28 % (code 38) at tt, +1.04 % (code 55) at slow_hot, +0.65 % (code 53) at slow_cold, +0.46 % (code 17) at fast_cold | all | yes |
| fc_calibrated_mismatch | within 5 %, 6 samples | +1.11, +0.99, -1.35, -1.57, -1.01 and +1.55 % (codes 38, 38, 36, 36, 36 and 39; sample 3 found its operating point with 10 Gohm shunts, sample 4 with the transient operating point) | tt | yes |
| cal_time | at most 4 us | 1.36 us | all | yes |
| im3 | at most -55 dBc | -70.4 dBc at tt, -79.9 at slow_hot, -86.1 at slow_cold, -72.5 at fast_cold, each after the bench's own search (codes 38, 55, 53 and 17) | all | yes |
| noise | at most 100 uVrms | 97.0 uVrms | slow_hot | yes |
| phase_margin | at least 55 deg | 60.1 deg at tt, 59.8 at slow_hot, 61.1 at slow_cold, 59.6 at fast_cold (the least is the replica OTA's CM loop in reset with wake high, at every corner) | all | yes |
| power | at most 4 mW | 3.90 mW | tt | yes |
| duty_span_low | at most 25 % | 18.97 % at tt, 7.03 % at slow_hot, 4.43 % at slow_cold, 20.40 % at fast_cold | all | yes |
| duty_span_high | at least 75 % | 79.20 % at tt, 89.76 % at slow_hot, 91.68 % at slow_cold, 78.68 % at fast_cold | all | yes |
| replica_ramp | at least 0.8 V | 0.859 V at tt, 0.841 at slow_hot, 0.829 at slow_cold, 0.839 at fast_cold | all | yes |
| comparator_offset | sigma at most 3 mV | 1.14 mV over 30 samples | tt | yes |
| power_down | at most 1 uA | 0.170 uA at tt, 0.174 at slow_hot, 0.138 at slow_cold, 0.193 at fast_cold, read from 0.15 to 0.4 us after cal_done; the bench's 1 Gohm node shunts draw most of it (0.037 uA in the sample that ran with 10 Gohm) | all | yes |
| response_formula | within 10 % | -4.79 % (code 32, m = 50.5 %) | tt | yes |
| response_monotonic | 1 | 1 at every corner (2.89, 4.78 and 6.62 MHz at codes 0, 32 and 63 at tt; 1.60, 3.70, 5.71 at slow_hot; 1.53, 3.72, 5.91 at slow_cold; 3.71, 6.12, 8.45 at fast_cold) | all | yes |
| phase_margin_crossings (the project's own row) | at least 55 deg | 57.6 deg on A's full extraction (57.56, 58.12 and 60.48 at ss with bcs passives, 1.08 V, -40 and 85 C, and ff at 1.08 V, 85 C with bcs passives; the least is integrator A's CM loop in phase 2) | three crossings | yes |
| fc_calibrated_power_up (the project's own row) | within 5 % | +1.50 % (code 38), calibrating from a 20 ns supply ramp with en released 0.5 us later; the replica settled 0.19 us after the ramp began and the first ramp started at -0.455 V | tt | yes |
| fc_calibrated_power_up_cold (the project's own row) | within 5 % | +0.85 % (code 49), the same calibration at ss with wcs passives, 1.32 V, -40 C, where the delay line's phases start last after a supply ramp; the replica settled 0.19 us after the ramp began and the first ramp started at -0.454 V | slow_cold at 1.32 V | yes |
| model_agreement, logic and flow rows | | not built yet | | pending |

The duty generator's 32-stage span is 3.04 ns at tt, 4.16 at slow_hot, 4.39 at slow_cold and 2.95 at fast_cold, shorter than the plan's 3.2 ns at tt and fast_cold, and its largest step is 1.33, 1.49, 1.50 and 1.18 times the median, with every step rising (duty bench, fed from the bias block's cascoded ibd sink, same CI run). At ff, 1.32 V, 85 C with wcs passives, a crossing outside CI, the duty runs only from 26.91 to 72.19 %, missing both duty rows there, though 5.0 MHz needs a duty of 67.6 % there (the noise bench's static phases), which the top code still reaches with 4.6 points to spare (development runs of 2026-12-26, signoff/pending, duty_span_crossing). In the same CI run, the least output-stage current of the biquad's OTAs in phase 1 over the im3 record is 139.3 uA at tt, 137.1 uA at slow_hot, 101.3 uA at slow_cold and 129.9 uA at fast_cold. While en is low the chip draws 3.30 mA on vdd and 1.67 mA on vdd_cal at tt (cal bench, en_low_vdd_ua and en_low_vdd_cal_ua), because the replica and comparator stay on in reset.

Only SIGNOFF PASS is signed off. The project's sign-off is `signoff`, a tool the project needs on the machine (it is not part of this repository); `signoff run signoff/fincal.toml` judges every row of the specification and prints SIGNOFF OPEN while a row stands in signoff/pending, and `signoff run signoff/integrator.toml` judges the drawn integrator A (DRC, LVS, its layout fault and the phase margin on its extracted netlist).

## Set-up on a fresh machine

The machine needs ngspice 45, Verilator, Magic, Netgen, KLayout, `signoff` and the IHP kit under `PDK_ROOT`. Then:

| what | command |
|---|---|
| one calibration of the whole circuit on transistors at typical, printing the code found, the calibration time and the cutoff it gives | `python3 -m pip install -r requirements.txt && make calibrate` |
| the tests as CI runs them | `python3 -m pip install -r requirements.txt && make test` |
| the short benches at the corner crossings, outside CI | `make crossings` |
| integrator A's layout, its extraction and LVS, the reduced extraction, and the kit's KLayout DRC on one thread | `make layout`, `make layout-pex`, `make layout-reduced`, `make layout-drc` |
| the biquad and the replica against the S-2R formula at the four corners, outside CI | `make tracking` |

`make test` builds the d_cosim library from rtl/ and integrator A's layout with its full and reduced extractions, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs the packages first and then calls `make test`.

## Blocks

| cell | file | contents |
|---|---|---|
| `ota` | cells/ota.spice | two-stage Miller fully differential OTA, PMOS input pair, class-AB output, T-shaped Miller compensation, resistive-sense CMFB (60 kohm) with a 0.25 um error amplifier, 3 pF holding the tail's bias vbp, power-down |
| `s2r` | cells/s2r.spice | one S-2R pair (`s2r_core`) with estimated wire loads on its two switch nodes, for the blocks not yet drawn |
| `s2r_core` | cells/s2r_core.spice | the S-2R pair's devices, R1 = 1.5 kohm at g = 1 with its phase-1 switch, R2 = 4 R1 with a quarter-width phase-2 switch, switch nodes as ports |
| `integrator` | cells/integrator.spice | integrator A: OTA at 0.9 of the unit compensation with 532 ohm nulling resistors, two cap_cmim C of 13.3 pF, input branches (R1 = 1.5 kohm) and CM-shift branches (0.78 G) on `s2r_core`; no wire loads, so that its layout can be compared with it |
| `integrator_b` | cells/integrator_b.spice | integrator B at half impedance: OTA at 1.6 of the unit compensation, two cap_cmim C of 26.6 pF, input and CM-shift (0.20 G) branches, estimated wire loads |
| `biquad` | cells/biquad.spice | Tow-Thomas of integrators A (R1 = 1.5 kohm, C = 13.3 pF) and B (half impedance), damping (1.128 G from A's outputs and 3.75 pF from B's outputs), feedback and isolation; each OTA output is a port apart from the network it drives, for the stability bench's probes |
| `delay_line` | cells/delay_line.spice | 32 stages of two equal inverters, both starved from ib; stages k and k+16 share their starving sources; the muxes read the middle nodes r1 to r4 and every fourth tap; bias branches of four fingers on a 40 uA sink, so that the phases run within 0.3 us of a supply ramp |
| `duty_gen` | cells/duty_gen.spice | delay line, a buffer on each tap read, a 4-way fine mux and an 8-way coarse mux whose taps are s + 0.5 stages apart, majority gate, non-overlap and switch drivers; 292 MOSFETs |
| `replica` | cells/replica.spice | replica S-2R integrator at 1/8 of the unit, C_rep, dummy branches, resistive reset, charge preset with floating preset capacitors during the ramp, its OTA's slow nodes shorted in reset while the logic holds wake; OTA outputs as probe ports |
| `replica_ota` | cells/replica_ota.spice | the replica's OTA: the biquad's core with its class-AB gates clamped in power-down, its slow nodes shorted while settle is high, vocm filtered by 19 kohm and 1 pF, and 0.5 um fast CM loads |
| `strongarm` | cells/strongarm.spice | threshold storage, two preamplifier stages, StrongARM latch, SR output latch, power-down |
| `bias` | cells/bias.spice | IBIAS mirrors (the delay line's cascoded, at four times the reference), the fixed VOCM levels and the 18-unit VREF string |
| `and_gate`, `transmission_gate`, `logic_buffer` | cells/ | small gates of the replica's control and the logic pins |
| `fincal` | cells/fincal.spice | the analog top |
| `fincal_cal` | rtl/fincal_cal.sv | the SAR sequence, code hold and bypass |

The analog top `fincal` has the logic's pins in place of `en`, `cal_bypass`, `code_in` and `cal_done`, because the sequencer runs in d_cosim beside it rather than inside the SPICE netlist: its pins are `inp inn outp outn clk ibias vref code0..code5 rep_rst rep_int rep_wake strobe cal_pd comp vdd vdd_cal vss`, and each logic pin passes two inverters. The benches connect it to `fincal_cal` through benches/fincal_cal_cosim.inc.

## Layout of integrator A

Integrator A is drawn by layout/integrator.tcl, a Magic script that places the kit's device generators in one row and wires them itself. `make layout` builds build/layout/integrator.gds, Magic's capacitance-only netlist build/layout/integrator.ext.spice and, through `signoff extract`, the netlist that signoff/integrator.toml simulates (build/layout/integrator.pex.spice). `make layout-drc` runs the kit's KLayout deck on one thread.

![integrator A](doc/integrator_layout.png)

The picture is generated: scripts/layout_png.py rendered it from build/layout/integrator.gds of the CI run of ac80500, with wells, implants and markers hidden.

The OTA sits in the middle with the input pair interdigitated ABBA ABBA between dummies and its tail split on both sides. The CM sense, the error amplifier and the fast first-stage loads stand together beside the pair, the p half of the OTA to the left and the n half mirrored to the right, and the S-2R branches and the integrating capacitors at the ends. Every net has one horizontal Metal3 track in a channel above the transistors. Drains and sources rise on Metal2 (wider devices first join their fingers on Metal3 straps), gates and the lower resistor ends on Metal4, and the capacitor plates on Metal5 and TopMetal1. The ports are labelled on their tracks with the subcircuit's names.

A few things differ from a plain transcription of the schematic:

- Each 13.3 pF capacitor is four 47.1 µm squares in parallel, because one 94.2 µm MIM is larger than the kit allows.
- The bent rppd of the schematic (b = 1 or 5) and the 116 µm CM sense resistors are drawn as straight segments in series with the same total length, which LVS merges.
- Magic writes no EXTBlock over an rppd, so scripts/layout_extblock.py adds it 0.18 µm around each resistor.
- The stability bench probes the CM sense node as v(xbq.xa.xota.vcms), which signoff does not rename for the extracted netlist. scripts/pex_probes.py names those inner nets xota.NAME, so that ngspice finds them.

The CM loop was the one that the wiring hurt. With long risers and the CM nets at the row's ends its extracted margin was 35 degrees at tt (development runs of 2026-12-24 and 25). Joining the fingers on straps, keeping the CM nets together in their own lanes, hanging the CM devices from the channel so that their risers are short, and shielding the tail's bias line vbp between the supplies brought it within 2 degrees of the schematic: 62.4 against 64.4 degrees at tt, with the loop broken at the error amplifier's gates (CI run of 93d5dee). doc/failures.md gives the steps. `signoff run signoff/integrator.toml` passes DRC, LVS, the layout fault and the phase-margin row on the extracted netlist (CI run of 93d5dee). The row takes the least margin over every loop of the stability bench, 60.1, 59.8, 61.1 and 59.6 degrees at the four corners (the replica OTA's CM loop in reset with wake high), and the table gives A's own loops:

| corner | A's least margin (deg) | loop | A's DM crossover in phase 1 (MHz) |
|---|---|---|---|
| tt | 62.4 | A, CM, phase 2 | 222 |
| slow_hot | 60.4 | A, CM, phase 2 | 169 |
| slow_cold | 61.2 | A, CM, phase 2 | 226 |
| fast_cold | 62.3 | A, CM, phase 2 | 307 |

The layout is one row, about 1,600 by 58 µm (95,994 µm² as signoff reports it in the CI run of ac80500). In the extraction the virtual grounds carry about 260 fF of wiring each (261 and 262 fF on vgp and vgn in the extraction of the CI run of ac80500, couplings counted in full), against the 40 fF that the schematic estimates, because they run from the integrating capacitors at the ends to the input pair in the middle. On that wiring A's DM loop in phase 2 read 54.8 degrees at ss with bcs passives, 1.08 V and -40 C (development run of 2026-12-25), so A now runs at 0.9 of the unit compensation with 532 ohm nulling resistors, which gives 62.8 degrees there (crossings bench in the CI run of 93d5dee; doc/failures.md has the steps). The crossings bench simulates A's full extraction in place of its schematic.

scripts/pex_reduce.py writes a reduced extraction for the whole-circuit benches (`make layout-reduced`, build/layout/integrator.reduced.spice, generated). Each device's fingers become one instance named after its schematic instance (xota.xm6p), with their summed width, finger count and junction areas, and the gate fringe that the kit's model divides by the finger count is added back as capacitors. Couplings of 1 fF or more between moving nets stay, and the rest go to ground at full value. signoff's match and half-capacitance check accepted it in development runs of 2026-12-25 (at 8dea1bf), and tests/test_pex_reduce.py checks that every device probe in benches/ resolves in it. The whole-circuit benches of signoff/fincal.toml still simulate A's schematic with its wire estimates, because at slow_cold the operating points failed on the reduced netlist (signoff/pending, whole_circuit_extracted).

## Benches

| bench | what it runs | figures |
|---|---|---|
| cal | scripts/calibrate.py runs benches/search.sp with benches/cal.sp: the whole circuit calibrating through its logic in d_cosim, with three 20 mV tones at 4, 8 and 12 MHz at the input, and on past cal_done with the code held for a 0.25 us record from 0.15 us after cal_done | code, cal_time_us, ramp_v, fc_error_pct with fc_mhz, q and h0, power_mw, cal_current_ua, supply currents with en low |
| power_up | the cal bench from a supply ramp: vdd and vdd_cal rise from 0 V in 20 ns and en is released 0.5 us later, at tt and at ss with wcs passives, 1.32 V and -40 C (benches/power_up.sp after benches/cal.sp) | code, fc_error_pct, replica_settle_us (the last time before en rises that an output of the replica is over 10 mV from its level then), first_ramp_start_v |
| im3 | scripts/calibrate.py runs its own search with two 25 mV tones at 4 and 8 MHz (benches/search.sp with benches/im3_search.sp, stopped 20 ns after cal_done), then benches/im3_record.sp, the circuit without the logic at the code found, with two 250 mV tones at 2 and 3 MHz and a 1 us record from 0.35 us | im3_dbc, out_stage_min_ua |
| response | scripts/response.py runs benches/response.sp once for each of codes 0, 32 and 63, held on the pins without the logic, with 20 mV tones, the three runs side by side: code 0 with six tones at 1 to 6 MHz and a 1 us record, 2.0 us in all (0.8 us of settling first), the others with four tones at 2, 4, 6 and 8 MHz and a 0.5 us record, 0.7 us in all | fc at each code, fc_formula_error_pct, monotonic, tracking_pct |
| duty | the duty generator at all 64 codes, fed from the bias block's ibd mirror and loaded by the biquad's switch gates, the replica's gates and the phase wiring as in the top | duty_min_pct, duty_max_pct, steps, ibd_ua, idd_ua, bias_idd_ua |
| comparator | the StrongARM with its threshold storage, 30 mismatch samples at tt | offset_mv |
| noise | the biquad in static phase 1 and phase 2 (.noise), weighted by the duty for 5.0 MHz | vn_in_uvrms |
| stability | scripts/stability.py runs benches/stability.sp on a copy of the netlist with each OTA's error-amplifier gates moved off vcms: every loop by Tian's method, DM and CM (broken at those gates), in static phases and in the replica's reset, reset with wake and ramp, with the bias block and the VREF string feeding the biquad and the replica | pm_min_deg and every loop's margin and crossover |
| crossings | scripts/crossings.py: the stability bench on integrator A's full extraction at ss with bcs passives (1.08 V, -40 and 85 C) and at ff, 1.08 V, 85 C with bcs passives, where the margin ran shortest | pm_min_deg |

Each of the cal and im3 benches runs its own search, so a calibration figure always comes from a run of the bench that prints it, and nothing is kept under build/ from one run to the next. The search deck (benches/search.sp) is the same in both. The cal bench goes on in the same run past cal_done (benches/cal.sp), and the im3 bench stops 20 ns after cal_done (benches/im3_search.sp) and records in a second run. The im3 record shares the kit header and the cells with the search, so a mismatch sample draws the same devices in both (device thresholds equal at sample 1 in a development run of 43bc70f, 2026-12-24). It takes its operating point in the logic's state before a search and steps to the state after calibration at 5 ns (found code, reset released, cal_pd high). Two `signoff sim signoff/fincal.toml im3 --corner tt --samples 0` in a row each ran the search (983 and 872 s of CPU in their command.log, code 41 and -88.53 dBc in both, 2026-12-25 at 7a24613).

Every bench takes the cutoff as the natural frequency of the filter's pole pair, fitted to the magnitude of its response at three or more tones coherent over the record (scripts/tones.py). For a second-order low-pass |H|^-2 is a quadratic in f^2, so the fit gives fc, Q and the DC gain, and a delay or a far pole, which only add phase, cannot move it. At tt the filter lags the phase of its magnitude's low-pass by 1.3 to 2.1 ns at 4 to 12 MHz (the cal record at tt of the CI run of ac80500, its cal.dat read outside the bench). The response bench uses a 1 MHz grid for code 0, whose cutoff is near 1.5 MHz at the slow corners (see response_monotonic above), because a fit with every tone above the cutoff finds no low-pass.

The calibration's search runs at xtrtol 3 and stops at cal_done. The cal deck then drops the override, so the record after it runs at trtol 1, as ngspice sets it for a deck with XSPICE devices, and calibrate.py fails a run whose log does not show the settings it needs. Every whole-circuit deck puts a shunt from each node to ground (.option rshunt), without which the operating point failed at slow_cold. Source stepping is marginal on this circuit, and which shunt finds the point turns on small changes anywhere in it, so scripts/calibrate.py and scripts/response.py run a deck with 1 Gohm, where its operating point fails again with 10 Gohm, and last with 1 Gohm and ngspice's transient operating point (a transient from zero with the sources on, at a 1 ns step for 2 us, which must finish), and the run's command.log names the attempt that ran. The shunts add about 1 nA a node to the supply figures at 1 Gohm. The supplies are DC sources, except in the power-up bench, because source stepping failed at fast_cold with piecewise-linear ones. The calibration deck integrates with the trapezoidal rule and the im3 record with gear (see CPU).

`make crossings` runs every short bench at the crossings of the specification's ranges that the locked corners leave out, outside CI (doc/design_review.rst, Corner crossings). Its phase-start bench (benches/phase_start.sp with scripts/phase_start.py) ramps the bias block and the duty generator from 0 V in 20 ns at code 32 and prints when ph1 starts to rise in every clock period (phases_run_us) and when its high time comes within 10 ps of its final value (phases_settled_us), at the twelve ends of supply and temperature with tt, ss and ff transistors and the passives that the locked corners pair with them. `python3 scripts/calibrate.py reenable`, run by hand with the SIGNOFF_ variables of a cal run, calibrates twice with en low for 30 cycles between.

## Pins of the filter as a block

| pin | dir | level |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V: biquad, duty generator, bias |
| vdd_cal | supply | same voltage: replica, comparator, their control |
| vss | ground | |
| inp, inn | in | CM 0.30 V, from 100 ohm per side |
| outp, outn | out | CM 0.45 V, into 2 pF per side |
| clk | in | 100 MHz, 50 % duty, from 50 ohm |
| ibias | in | 10 uA into the pin |
| vref | in | 0.9 V, 250 uA while calibrating (0.9 V across the 3.6 kOhm string, by hand), none after. The replica's ramp scales with VREF, so below 0.9 V it shrinks in proportion, and at 0.8 V it falls short of the 0.8 V that the replica_ramp row needs |
| en | in | low holds the sequencer, replica and comparator in reset (powered), rising starts a calibration. en must stay low for at least 0.3 us (30 cycles) after the supplies are up and between two calibrations. After a 20 ns supply ramp the delay line's phases start last at ss with wcs passives, 1.32 V and -40 C, where ph1 rises in every clock period from 0.23 us and its high time settles by 0.28 us (phase-start bench at b36d02a, outside CI), and a calibration there with en released 0.3 us after the ramp ended at code 49, +1.15 % (power_up bench with --en-after-us 0.3 at b36d02a, outside CI). The replica settles within 0.19 us of the ramp's start there and at tt (power_up bench, CI run of 93d5dee) and by 0.23 us at slow_cold (power_up bench at bce1a0c, outside CI) |
| cal_bypass, code_in[5:0] | in | with cal_bypass high the duty code is code_in |
| code[5:0], cal_done | out | the held code; cal_done is high once the code is valid |

## Calibration sequence

While `en` is low the replica and comparator are on and held in reset, and the sequencer holds `rep_wake` high, so the replica's OTA shorts its slow CM resistor and its class-AB bias resistors in reset. Wake stays high through the power-up cycles and the first trial's reset, and later trials reset with the OTA's own loops. The state comes from the logic, which `en` low resets, so it is the same after a supply ramp as after a calibration. The replica's OTA clamps its slow nodes when it powers down, but it still needs about 17 clock cycles at tt and up to 35 at slow_cold to settle again after a power-down (replica-only development deck, 2026-12-23), and about 19 cycles at tt and 23 at slow_cold after a supply ramp, which with the delay line's start sets the least time that `en` stays low (pin table). After `en` rises and two synchronising clocks, the sequencer waits 8 cycles (the plan gave 24, cut to keep the calibration benches inside the CI's time). Each of the 6 bits, from the MSB, is then tried in 21 cycles: 3 cycles of reset (the replica's feedback resistors clear C_rep and the comparator stores its threshold), 1 cycle in which a charge step presets the replica 0.45 V below zero, 16 cycles of ramp to the +0.40 V threshold, and a strobe half a cycle into the last cycle. The bit is cleared when the ramp passed the threshold. A calibration therefore takes 137 cycles (1.37 us) at every corner, after which the code is held and `cal_pd` powers the replica, the comparator and the VREF string down.

## CPU

The whole CI of commit 93d5dee on a clean clone (`.ci/run` with an empty HOME, 2026-12-26, 8 cores) took 65 minutes of wall time (64:38), from 15:41 to 16:46 UTC, and 26,074 CPU seconds (user and system time of .ci/run and all its children, from /usr/bin/time). That is inside the 90 minutes of the plan. The CI of 66fb522, which changed only documents after 93d5dee, took 64 minutes (64:29) and 26,593 CPU seconds on a clean clone set up the same way, with every figure the same. The table gives the CPU seconds of each ngspice run of that CI, from the kernel for the cal, power_up, im3, response and stability commands (scripts/calibrate.py, scripts/response.py and scripts/stability.py log them in each run's command.log) and from process times sampled every 2 s for the decks and the crossings.

| bench | run | tt | slow_hot | slow_cold | fast_cold | bench total |
|---|---|---|---|---|---|---|
| cal | search and record, 1.81 us with the logic: search at xtrtol 3, record at trtol 1 | 868 | 860 | 848 | 880 | 8,706 with the samples |
| cal | mismatch samples 1 to 6 (sample 3 after 27 s on a failed operating point with 1 Gohm shunts, sample 4 after 27 s with 1 and 27 s with 10 Gohm, on the transient operating point) | 844, 856, 843, 891, 867, 868 | | | | |
| power_up | search and record from a supply ramp, 2.31 us with the logic, at tt and at slow_cold with vdd 1.32 V | 1,189 | | 1,193 | | 2,382 |
| im3 | its own search, 1.38 us with the logic at xtrtol 3 | 584 | 587 | 602 | 611 | 4,894 |
| im3 | record, 1.35 us, gear | 606 | 629 | 636 | 639 | |
| response | codes 0, 32 and 63, three runs side by side | 1,083, 380, 413 | 1,027, 350, 353 | 1,015, 372, 361 | 1,026, 375, 380 | 7,135 |
| duty | 64 codes | 284 | 320 | 304 | 284 | 1,192 |
| comparator | 30 samples at tt | 29 to 38 each | | | | 950 |
| stability | 24 loops | 18 | 19 | 39 | 19 | 95 |
| stability, integrator.toml | extracted integrator A | 35 | 49 | 86 | 39 | 209 |
| crossings | stability on A's full extraction at three crossings | 85, 59 and 49 | | | | 193 |
| fault | stability without the nulling resistors | 19 | 19 | 40 | 21 | 99 |
| noise | both static phases | 3 | | | | 3 |

The ngspice runs add up to about 25,860 s; the rest is the layout, its extraction and DRC, and pytest. signoff runs the benches in the order of the specification's rows on eight cores, and the response bench runs its three codes side by side, so for a while more than eight runs share the cores. No run is over 30 minutes of one core (the longest, the power-up calibration at slow_cold with vdd 1.32 V, took 1,193 s), and no bench command over 50 minutes (im3 at fast_cold, 1,250 s for its search and record in sequence). Against the CI of ac80500, the power-up calibration at tt took 1,189 s in place of 779 s and the response and im3 runs 10 to 35 % more, while the calibration at tt took 868 s against 870 s; those differences were not traced. A perf profile of a calibration (development run of 2026-12-24) put two thirds of its CPU in the MOSFET model's evaluation, so a run's cost follows its MOSFETs. The duty generator's 292 MOSFETs, in place of 534, took a calibration from 1,491 to 1,756 s in the CI of 555a9cd to 995 to 1,194 s in the CI of c3095ff. The development runs that tried to take more without changing a circuit (KLU, larger steps, the trapezoidal rule in the duty bench, a shorter response) are in doc/design_review.rst, L1.

The calibration's method and tolerances come from development runs of 2026-12-24 at tt, code 41. The search runs at xtrtol 3, which gave code 41 as trtol 1 did (commit 30e540c: trtol 1 code 41 in 3033 s, xtrtol 7 code 40, xtrtol 3 code 41). The record runs at trtol 1, and the calibration deck integrates with the trapezoidal rule, which took 1487 s against 2057 s with gear for the same code. Those choices were made on cutoffs read with the earlier two-tone fit of the complex response, whose figures are withdrawn, and the comparisons have not been repeated with the magnitude fit. The im3 record stays on gear, because the trapezoidal rule read -67.6 dBc there against -86.0 dBc with gear, and the response bench also stays on gear, since the trapezoidal rule saved no time in it at tt. A larger largest step saved nothing in the response bench (1008, 1056 and 1066 s at 50, 100 and 200 ps at 208ce34).

## Documents

doc/design_review.rst keeps the review of the plan, and doc/failures.md the design failures met on the way.
