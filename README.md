# FINCAL

FINCAL is a self-calibrating baseband channel-select filter for the receive path of a radio on IHP SG13G2. It is a fully differential second-order Butterworth low-pass with a 5.0 MHz cutoff, built as a Tow-Thomas biquad of two two-set switched-resistor (S-2R) integrators. In each S-2R pair R1 conducts while phase 1 is high (duty m) and R2 = 4 R1 conducts in phase 2, so an integrator's unity-gain frequency is (1 + 3m)/(4 R1 C). At every enable a calibration finds the duty code: a replica S-2R integrator ramps on a fraction of VREF for 16 clock periods, a StrongARM comparator checks the ramp against another fraction of VREF, and a successive-approximation search in SystemVerilog (co-simulated in ngspice through d_cosim with Verilator) sets the 6 code bits. The comparison is ratiometric, so the calibrated cutoff rests on a resistor ratio, a capacitor ratio and the clock period.

```
 inp/inn --100 ohm--> biquad (integrator A with Rq, integrator B, S-2R branches) --> outp/outn (2 pF)
                          ^ ph1/ph2 to every switch
 clk (100 MHz) ----> duty_gen (33-stage starved delay line, 32-way tap mux, AND/OR, drivers)
                          ^ code[5:0]                      \--> replica (S-2R, C_rep, charge preset)
 vref --> bias (VREF string: beta, preset and threshold taps; VOCM levels; IBIAS mirrors)     |
 en ----> fincal_cal (SAR, d_cosim) <-- comp -- strongarm (threshold storage, SR latch) <-----+
              \--> code, rep_rst, rep_int, strobe, cal_pd, cal_done
```

## Results

The table gives each row of the specification with its figure from the CI run of commit bf19152 on a clean clone (`.ci/run` with an empty HOME, 2026-12-24), on the schematic with estimated wire loads (no block is drawn yet). A row that is not met stands in signoff/pending.

| row | limit | figure | corner | met |
|---|---|---|---|---|
| fc_calibrated | within 5 % | +1.82 % (code 41) at tt, -1.04 % (code 56) at slow_hot, -1.13 % (code 53) at slow_cold, +2.05 % (code 22) at fast_cold | all | yes |
| fc_calibrated_mismatch | within 5 %, 6 samples | +2.56, +3.05, -0.68, +2.48, +2.70 and -0.40 % (codes 42, 42, 39, 42, 42 and 39) | tt | yes |
| cal_time | at most 4 us | 1.36 us | all | yes |
| im3 | at most -55 dBc | -88.2 dBc at tt, -82.1 at slow_hot, -74.3 at slow_cold, -89.7 at fast_cold | all | yes |
| noise | at most 100 uVrms | 98.2 uVrms | slow_hot | yes |
| phase_margin | at least 55 deg | 58.2 deg at tt, 59.5 at slow_hot, 62.1 at slow_cold, 57.5 at fast_cold (the least is the replica OTA's CM loop in the reset after a power-up, except at slow_cold, where it is integrator A's DM loop in phase 2) | all | yes |
| power | at most 4 mW | 3.89 mW | tt | yes |
| duty_span_low | at most 25 % | 14.44 % at tt, 5.44 % at slow_hot, 5.08 % at slow_cold, 5.48 % at fast_cold | all | yes |
| duty_span_high | at least 75 % | 82.64 % at tt, 92.18 % at slow_hot, 94.45 % at slow_cold, 86.56 % at fast_cold | all | yes |
| replica_ramp | at least 0.8 V | 0.845 V at tt, 0.841 at slow_hot, 0.816 at slow_cold, 0.854 at fast_cold | all | yes |
| comparator_offset | sigma at most 3 mV | 1.65 mV over 30 samples | tt | yes |
| power_down | at most 1 uA | +0.0006 uA at tt, +0.025 at slow_hot, -0.020 at slow_cold, -0.009 at fast_cold | all | yes; the negative figures are a current into vdd_cal while the replica's and comparator's floating nodes rise after power-down, an open item in signoff/pending (power_down_tail) |
| response_formula | within 10 % | -7.89 % (code 32, m = 50.1 %) | tt | yes |
| response_monotonic | 1 | 1 at every corner (2.69, 4.60 and 6.39 MHz at codes 0, 32 and 63 at tt; 2.29, 3.54, 5.46 at slow_hot; 2.09, 3.59, 5.77 at slow_cold; 3.27, 5.87, 8.08 at fast_cold) | all | yes |
| phase_margin_crossings (the project's own row) | at least 55 deg | 56.3 deg, least over ss with bcs passives at 1.08 V, -40 and 85 C and ff at 1.08 V, 85 C with bcs passives | three crossings | yes |
| model_agreement, logic and flow rows | | not built yet | | pending |

The least output-stage current of the biquad's OTAs in phase 1 over the im3 record is 106.6 uA at tt, 113.0 uA at slow_hot, 67.0 uA at slow_cold and 98.3 uA at fast_cold. While en is low the chip draws 3.31 mA on vdd and 1.67 mA on vdd_cal at tt (cal bench, en_low_vdd_ua and en_low_vdd_cal_ua), because the replica and comparator stay on in reset. A second calibration, 30 cycles after en falls 50 ns past cal_done, ended at the same code 41 at tt (re-enable run, doc/design_review.rst, V4).

Only SIGNOFF PASS is signed off. The project's sign-off is `signoff`, a tool the project needs on the machine (it is not part of this repository); `signoff run signoff/fincal.toml` judges every row of the specification and prints SIGNOFF OPEN while a row stands in signoff/pending.

## Set-up on a fresh machine

The machine needs ngspice 45, Verilator, `signoff` and the IHP kit under `PDK_ROOT`. Then:

| what | command |
|---|---|
| one calibration of the whole circuit on transistors at typical, printing the code found, the calibration time and the cutoff it gives | `python3 -m pip install -r requirements.txt && make calibrate` |
| the tests as CI runs them | `python3 -m pip install -r requirements.txt && make test` |
| the short benches at the corner crossings, outside CI | `make crossings` |

`make test` builds the d_cosim library from rtl/, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs the packages first and then calls `make test`.

## Blocks

| cell | file | contents |
|---|---|---|
| `ota` | cells/ota.spice | two-stage Miller fully differential OTA, PMOS input pair, class-AB output, T-shaped Miller compensation, resistive-sense CMFB (60 kohm), power-down |
| `s2r` | cells/s2r.spice | one S-2R pair, R1 = 1.5 kohm at g = 1 with its phase-1 switch, R2 = 4 R1 with a quarter-width phase-2 switch |
| `integrator` | cells/integrator.spice | OTA, two cap_cmim C, input and CM-shift branches |
| `biquad` | cells/biquad.spice | Tow-Thomas of integrators A (R1 = 1.5 kohm, C = 13.3 pF) and B (half impedance), damping, feedback and isolation; each OTA output is a port apart from the network it drives, for the stability bench's probes |
| `delay_line` | cells/delay_line.spice | 33 current-starved non-inverting stages; stages 9, 17 and 25 hold their tap high, and so stop the line behind it, for a select below 8, 16 and 24 |
| `duty_gen` | cells/duty_gen.spice | delay line, tap mux with a matched clock path, AND/OR, non-overlap and switch drivers |
| `replica` | cells/replica.spice | replica S-2R integrator at 1/8 of the unit, C_rep, dummy branches, resistive reset, charge preset with floating preset capacitors during the ramp, power-up flag; OTA outputs as probe ports |
| `replica_ota` | cells/replica_ota.spice | the replica's OTA: the biquad's core with its class-AB gates clamped in power-down and its slow nodes shorted in the first reset after a power-down |
| `strongarm` | cells/strongarm.spice | threshold storage, two preamplifier stages, StrongARM latch, SR output latch, power-down |
| `bias` | cells/bias.spice | IBIAS mirrors, the fixed VOCM levels and the 18-unit VREF string |
| `and_gate`, `transmission_gate`, `logic_buffer` | cells/ | small gates of the replica's control and the logic pins |
| `fincal` | cells/fincal.spice | the analog top |
| `fincal_cal` | rtl/fincal_cal.sv | the SAR sequence, code hold and bypass |

The analog top `fincal` has the logic's pins in place of `en`, `cal_bypass`, `code_in` and `cal_done`, because the sequencer runs in d_cosim beside it rather than inside the SPICE netlist: its pins are `inp inn outp outn clk ibias vref code0..code5 rep_rst rep_int strobe cal_pd comp vdd vdd_cal vss`, and each logic pin passes two inverters. The benches connect it to `fincal_cal` through benches/fincal_cal_cosim.inc.

## Benches

| bench | what it runs | figures |
|---|---|---|
| cal | scripts/calibrate.py runs benches/cal.sp: the whole circuit calibrating through its logic in d_cosim, with two 25 mV tones at 4 and 8 MHz at the input, and on past cal_done with the code held for a 0.25 us record from 0.15 us after cal_done | code, cal_time_us, ramp_v, fc_error_pct, power_mw, cal_current_ua, supply currents with en low |
| im3 | the same calibration run (shared with the cal bench, see below), then benches/im3_record.sp, the circuit without the logic at the code found, with two 250 mV tones at 2 and 3 MHz and a 1 us record from 0.35 us | im3_dbc, out_stage_min_ua |
| response | codes 0, 32 and 63 on their pins in one 1.8 us run, without the logic | fc at each code, fc_formula_error_pct, monotonic, tracking_pct |
| duty | the duty generator alone at all 64 codes | duty_min_pct, duty_max_pct, steps |
| comparator | the StrongARM with its threshold storage, 30 mismatch samples at tt | offset_mv |
| noise | the biquad in static phase 1 and phase 2 (.noise), weighted by the duty for 5.0 MHz | vn_in_uvrms |
| stability | the biquad's and the replica's OTA loops, DM and CM, in static phases and in the replica's reset, power-up reset and ramp | pm_min_deg and every loop's margin |
| crossings | scripts/crossings.py: the stability bench at ss with bcs passives (1.08 V, -40 and 85 C) and at ff, 1.08 V, 85 C with bcs passives, where the margin ran shortest | pm_min_deg |

The cal and im3 benches run the same calibration deck, so at each corner and mismatch sample it is simulated once. scripts/calibrate.py keeps it in build/calibration/, under a digest of the deck with the kit header, the cells and the logic library read in, and the bench that comes second waits for the first and reads its log and record; each run's folder holds a copy of what it used, and its command.log says which bench ran it. The im3 record shares the kit header and the cells with the calibration, so a mismatch sample draws the same devices in both (device thresholds equal at sample 1 in a development run of 43bc70f, 2026-12-24). It takes its operating point in the logic's state before a search and steps to the state after calibration at 5 ns (found code, reset released, cal_pd high).

The calibration's search runs at xtrtol 3 and stops at cal_done; the deck then drops the override, so the record after it runs at trtol 1, as ngspice sets it for a deck with XSPICE devices, and calibrate.py fails a run whose log does not show both settings. The calibration deck integrates with the trapezoidal rule and the im3 record with gear (see CPU).

`make crossings` runs every short bench at the crossings of the specification's ranges that the locked corners leave out, outside CI (doc/design_review.rst, Corner crossings). `python3 scripts/calibrate.py reenable`, run by hand with the SIGNOFF_ variables of a cal run, calibrates twice with en low for 30 cycles between.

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
| vref | in | 0.9 V (0.8 to 1.0 V), 250 uA while calibrating, none after |
| en | in | low holds the sequencer, replica and comparator in reset (powered), rising starts a calibration; low for at least 30 cycles between two calibrations |
| cal_bypass, code_in[5:0] | in | with cal_bypass high the duty code is code_in |
| code[5:0], cal_done | out | the held code; cal_done is high once the code is valid |

## Calibration sequence

While `en` is low the replica and comparator are on and held in reset. The replica's own OTA clamps its slow nodes when it powers down and shorts them in the first reset after a power-down, but it still needs about 17 clock cycles at tt and up to 35 at slow_cold to settle again (replica-only development deck, 2026-12-23), so `en` must stay low for at least 30 cycles (0.3 us) between two calibrations. After `en` rises and two synchronising clocks, the sequencer waits 8 cycles (the plan gave 24, cut to keep the calibration benches inside the CI's time). Each of the 6 bits, from the MSB, is then tried in 21 cycles: 3 cycles of reset (the replica's feedback resistors clear C_rep and the comparator stores its threshold), 1 cycle in which a charge step presets the replica 0.45 V below zero, 16 cycles of ramp to the +0.40 V threshold, and a strobe half a cycle into the last cycle. The bit is cleared when the ramp passed the threshold. A calibration therefore takes 137 cycles (1.37 us) at every corner, after which the code is held and `cal_pd` powers the replica, the comparator and the VREF string down.

## CPU

The whole CI of commit bf19152 on a clean clone (`.ci/run` with an empty HOME, 2026-12-24, 8 cores) took 104.5 minutes of wall time, with 659 minutes of user CPU. For its first 55 minutes one more ngspice run (the re-enable run) shared the cores. Its only failure was a stale row in signoff/pending, removed since. The later commits change no circuit; they share one circuit file among the search and record decks, with the same elements in the composed decks, and edit documents and signoff/pending. The whole CI of commit 7394452, the last one that changes a file CI runs, was started on 2026-12-24 at 03:31 on a clean clone and had not finished when this was written, so the minutes above are those of bf19152. The table gives the CPU seconds of each ngspice run of that CI, from the kernel for the cal and im3 commands (scripts/calibrate.py logs them) and from process times sampled every 15 s for the decks.

| bench | run | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| cal | search, 1.41 us with the logic, xtrtol 3 | 1391 | 1421 | 1450 | 1579 |
| cal | record, 0.6 us, trtol 1 | 778 | 933 | 989 | 810 |
| cal | mismatch samples 1 to 6, search + record | 2204, 2284, 2059, 2294, 2344, 1878 | | | |
| im3 | search, 1.41 us with the logic, xtrtol 3 | 1341 | 1345 | 1388 | 1501 |
| im3 | record, 1.35 us | 815 | 883 | 857 | 898 |
| response | 1.8 us | 1282 | 1074 | 1056 | 1511 |
| duty | 64 codes | 434 | 459 | 491 | 500 |
| stability | 24 loops | 6 | 15 | 29 | 6 |
| comparator | 30 samples | 683 in all, at most 32 a sample | | | |
| crossings | stability at ss_bcs_cold, ss_bcs_hot, ff_lowv_hot_bcs | 28.5, 14.7, 13.7 (kernel, from the script) | | | |
| noise | .noise in both phases | not sampled (under 15 s) | | | |

A calibration run (search and record) costs 1,880 to 2,440 s of one core, against 3,033 s for the one-deck bench at trtol 1 at tt before, and an im3 run 2,150 to 2,400 s, where the one-deck im3 took 2,205 s at tt at xtrtol 7 and was not timed at trtol 1. That is still over the 30 minutes a run and the 60-minute CI of the plan (signoff/pending, cpu_budget). An accepted search step costs about 28 ms at tt (1391 s for 48,977 accepted and 14,756 rejected steps) for the whole circuit's roughly 800 transistors, 500 of them in the duty generator; in the trtol 1 run at 30e540c the matrix load took four fifths of the time.

The search runs at xtrtol 3, chosen from these full calibrations at tt at commit 30e540c: trtol 1 gave code 41 and 5.0877 MHz in 3033 s, xtrtol 7 code 40 in 1530 s, xtrtol 3 code 41 in 2202 s. Against the trtol 1 CI run of ab9899e the xtrtol 3 searches of this CI found the same code at tt and at mismatch samples 1 to 4, one code lower at slow_hot (56 against 57) and slow_cold (53 against 54), and the same code 22 at fast_cold. A larger largest step (100 or 200 ps) saved nothing in the response bench (1008, 1056 and 1066 s at 50, 100 and 200 ps at 208ce34), so it stays at 50 ps.

## Documents

doc/design_review.rst keeps the review of the plan, and doc/failures.md the design failures met on the way.
