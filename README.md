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

The table gives each row of the specification with the figure measured here, from the schematic with estimated wire loads (no block is drawn yet). The runs are `signoff sim signoff/fincal.toml BENCH --corner C --samples 0` on 2026-12-23 at the commit named; "xtrtol 7" marks a cal or im3 run with `set xtrtol=7` added to its control section, which the committed decks do not carry (see CPU below). The whole CI did not finish on this design (see CPU).

| row | limit | figure | corner | run |
|---|---|---|---|---|
| fc_calibrated | within 5 % | +1.75 % (code 41, 5.088 MHz) at tt before the preset fix; with the preset fix and xtrtol 7: +2.14 % (code 41) at tt, -0.12 % (code 56) at slow_hot, -0.20 % (code 53) at slow_cold, +1.73 % (code 22) at fast_cold | all | cal at 30e540c (trtol 1), at 7daf4e8 (tt, fast_cold) and with the fix in a clone of 9b1ba13 (slow_hot, slow_cold) |
| fc_calibrated_mismatch | within 5 %, 6 samples | +2.50, +2.99, -0.74 and +2.43 % (samples 1 to 4; 5 and 6 stopped) | tt | stopped CI run of ab9899e, trtol 1 |
| cal_time | at most 4 us | 1.36 us at every corner | all | the cal runs above |
| im3 | at most -55 dBc | -80.6 dBc at tt (code 40, xtrtol 7, least output-stage current 101.6 uA), -79.9 dBc at slow_hot (code 56, 108.2 uA), -77.5 dBc at slow_cold (code 46, before the preset fix, 62.8 uA) | tt, slow_hot, slow_cold | im3 at 30e540c (tt), 7daf4e8 (slow_hot), 3781c5f (slow_cold) |
| noise | at most 100 uVrms | 98.2 uVrms | slow_hot | noise bench at d5220da |
| phase_margin | at least 55 deg | 58.5 deg at tt, 57.3 at slow_hot, 58.9 at slow_cold, 57.9 at fast_cold | all | stability bench in a development clone of 208ce34 with the NMOS bias switch of 70fc060 |
| power | at most 4 mW | 3.87 mW (3.92 before the stopped delay line) | tt | cal at 30e540c, trtol 1 (70fc060) |
| duty_span_low | at most 25 % | 14.45 % at tt, 5.08 to 5.48 % at the other corners | all | duty at 30e540c |
| duty_span_high | at least 75 % | 82.64 % at tt, 86.6 to 94.4 % at the other corners | all | same |
| replica_ramp | at least 0.8 V | with the preset fix and xtrtol 7: 0.847 V at tt, 0.841 V at slow_hot, 0.817 V at slow_cold (0.751 V before the fix), 0.853 V at fast_cold | all | the cal runs above |
| comparator_offset | sigma at most 3 mV | 1.65 mV over 30 samples | tt | comparator bench at d5220da |
| power_down | at most 1 uA | -0.059 uA at tt (a few tens of nA flow back into vdd_cal), -0.046 to -0.071 uA at the other corners | all | the cal runs above |
| response_formula | within 10 % | -7.90 % (code 32, m = 50.1 %) | tt | response at 30e540c |
| response_monotonic | 1 | 1 at tt, slow_hot, slow_cold and fast_cold (2.69, 4.60 and 6.38 MHz at tt) | all | response at 30e540c (tt), 3781c5f (slow_cold, fast_cold) and in a development clone with the same bench (slow_hot) |
| model_agreement, logic and flow rows | | not built yet | | signoff/pending |

While en is low the chip draws 3.31 mA on vdd and 1.67 mA on vdd_cal at tt (cal bench, en_low_vdd_ua and en_low_vdd_cal_ua), because the replica and comparator stay on in reset.

Only SIGNOFF PASS is signed off. The project's sign-off is `signoff`, a tool the project needs on the machine (it is not part of this repository); `signoff run signoff/fincal.toml` judges every row of the specification and prints SIGNOFF OPEN while a row stands in signoff/pending.

## Set-up on a fresh machine

The machine needs ngspice 45, Verilator, `signoff` and the IHP kit under `PDK_ROOT`. Then:

| what | command |
|---|---|
| one calibration of the whole circuit on transistors at typical, printing the code found, the calibration time and the cutoff it gives | `python3 -m pip install -r requirements.txt && make calibrate` |
| the tests as CI runs them | `python3 -m pip install -r requirements.txt && make test` |

`make test` builds the d_cosim library from rtl/, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs the packages first and then calls `make test`.

## Blocks

| cell | file | contents |
|---|---|---|
| `ota` | cells/ota.spice | two-stage Miller fully differential OTA, PMOS input pair, class-AB output, T-shaped Miller compensation, resistive-sense CMFB, power-down |
| `s2r` | cells/s2r.spice | one S-2R pair, R1 = 1.5 kohm at g = 1 with its phase-1 switch, R2 = 4 R1 with a quarter-width phase-2 switch |
| `integrator` | cells/integrator.spice | OTA, two cap_cmim C, input and CM-shift branches |
| `biquad` | cells/biquad.spice | Tow-Thomas of integrators A (R1 = 1.5 kohm, C = 13.3 pF) and B (half impedance), damping, feedback and isolation |
| `delay_line` | cells/delay_line.spice | 33 current-starved non-inverting stages; stages 9, 17 and 25 hold their tap high, and so stop the line behind it, for a select below 8, 16 and 24 |
| `duty_gen` | cells/duty_gen.spice | delay line, tap mux with a matched clock path, AND/OR, non-overlap and switch drivers |
| `replica` | cells/replica.spice | replica S-2R integrator at 1/8 of the unit, C_rep, dummy branches, resistive reset, charge preset with floating preset capacitors during the ramp, power-up flag |
| `replica_ota` | cells/replica_ota.spice | the replica's OTA: the biquad's core with its class-AB gates clamped in power-down and its slow nodes shorted in the first reset after a power-down |
| `strongarm` | cells/strongarm.spice | threshold storage, two preamplifier stages, StrongARM latch, SR output latch, power-down |
| `bias` | cells/bias.spice | IBIAS mirrors, the fixed VOCM levels and the 18-unit VREF string |
| `and_gate`, `transmission_gate`, `logic_buffer` | cells/ | small gates of the replica's control and the logic pins |
| `fincal` | cells/fincal.spice | the analog top |
| `fincal_cal` | rtl/fincal_cal.sv | the SAR sequence, code hold and bypass |

The analog top `fincal` has the logic's pins in place of `en`, `cal_bypass`, `code_in` and `cal_done`, because the sequencer runs in d_cosim beside it rather than inside the SPICE netlist: its pins are `inp inn outp outn clk ibias vref code0..code5 rep_rst rep_int strobe cal_pd comp vdd vdd_cal vss`, and each logic pin passes two inverters. The benches connect it to `fincal_cal` through benches/fincal_cal_cosim.inc.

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

While `en` is low the replica and comparator are on and held in reset. The replica's own OTA clamps its slow nodes when it powers down and shorts them in the first reset after a power-down, but it still needs about 17 clock cycles at tt and up to 35 at slow_cold to settle again (replica-only deck), so `en` must stay low for at least 30 cycles (0.3 us) between two calibrations. After `en` rises and two synchronising clocks, the sequencer waits 8 cycles (the plan gave 24, cut to keep the calibration benches inside the CI's time). Each of the 6 bits, from the MSB, is then tried in 21 cycles: 3 cycles of reset (the replica's feedback resistors clear C_rep and the comparator stores its threshold), 1 cycle in which a charge step presets the replica 0.45 V below zero, 16 cycles of ramp to the +0.40 V threshold, and a strobe half a cycle into the last cycle. The bit is cleared when the ramp passed the threshold. A calibration therefore takes 137 cycles (1.37 us) at every corner, after which the code is held and `cal_pd` powers the replica, the comparator and the VREF string down.

## CPU

CPU seconds of one ngspice thread (ngspice's `rusage everything`) from the development runs of 2026-12-23, each with about eight runs sharing the machine's 8 cores, as in CI.

| bench | simulated | setting | CPU s | accepted steps | run |
|---|---|---|---|---|---|
| cal | 1.76 us | trtol 1 (the committed deck) | 3033 at tt, 3481 at slow_hot | 87,303 and 83,526 | cal at 30e540c |
| cal | 1.76 us | xtrtol 7 | 1530 at tt | 45,922 | same commit |
| cal | 1.76 us | xtrtol 3 | 2202 at tt | 60,889 | same commit |
| cal | 1.76 us | xtrtol 7, reltol 5e-4 | 2077 at tt | 57,241 | same commit |
| im3 | 2.44 us | xtrtol 7 | 2205 at tt | 63,508 | im3 at 30e540c |
| response | 1.8 us | no logic, trtol 7 | 1757 at tt | 46,982 | response at 30e540c |
| response | 1.35 us | 50, 100, 200 ps largest step | 1008, 1056, 1066 at tt | 35,464, 32,723, 31,880 | response at 208ce34 |
| duty | 64 codes | | 495 at tt, 536 to 584 elsewhere | about 47,600 | duty at 30e540c |

The committed decks run at trtol 1, because xtrtol changed the calibration by a code or its cutoff by more than 0.1 % (doc/failures.md), and a calibration run then costs about 50 minutes of one core. Ten such runs, four im3 runs of about 70 minutes and the rest make about 1,100 CPU minutes, so the whole CI needs about 140 minutes on 8 cores, over its 120-minute limit and far over the 60 minutes the plan asks. The CI run of commit ab9899e on a clean clone (`.ci/run` with an empty HOME, 2026-12-23) installed, built the d_cosim library and passed pytest (74 tests), then ran the calibration bench's ten runs at trtol 1 and was stopped after 57 minutes, while the last two mismatch samples, im3 and duty were running, so it gave no verdict. The later commits (README, pending and the im3 bench's loop that finds the least output-stage current) were not run through CI: by the measured runs a whole CI needs about 140 minutes, past the 120-minute limit. Its finished runs:

| cal run | code | fc_error_pct | replica_ramp | cal_current_ua | CPU s |
|---|---|---|---|---|---|
| tt | 41 | +1.75 | 0.844 V | -0.083 | 2766 |
| slow_hot | 57 | +0.12 | 0.833 V | -0.062 | 3038 |
| slow_cold | 54 | +0.12 | 0.830 V | -0.094 | 3121 |
| fast_cold | 22 | +2.00 | 0.855 V | -0.086 | 3226 |
| tt sample 1 | 42 | +2.50 | 0.851 V | -0.083 | 2719 |
| tt sample 2 | 42 | +2.99 | 0.850 V | -0.085 | 3078 |
| tt sample 3 | 39 | -0.74 | 0.835 V | -0.081 | 2695 |
| tt sample 4 | 42 | +2.43 | 0.855 V | -0.084 | 3136 |

The calibrated cutoff spans +0.12 to +2.00 % over the four corners (1.88 % wide) and -0.74 to +2.99 % over the first four mismatch samples. Power at tt was 3.87 mW.

## Documents

doc/design_review.rst keeps the review of the plan, and doc/failures.md the design failures met on the way.
