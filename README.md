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

RESULTS_TABLE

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
| `delay_line` | cells/delay_line.spice | 33 current-starved non-inverting stages and a dummy stage |
| `duty_gen` | cells/duty_gen.spice | delay line, tap mux with a matched clock path, AND/OR, non-overlap and switch drivers |
| `replica` | cells/replica.spice | replica S-2R integrator at 1/8 of the unit, C_rep, dummy branches, resistive reset and charge preset |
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
| en | in | low holds the sequencer in reset, rising starts a calibration |
| cal_bypass, code_in[5:0] | in | with cal_bypass high the duty code is code_in |
| code[5:0], cal_done | out | the held code; cal_done is high once the code is valid |

## Calibration sequence

After `en` rises and two synchronising clocks, the replica and comparator get 24 cycles to power up. Each of the 6 bits, from the MSB, is then tried in 21 cycles: 3 cycles of reset (the replica's feedback resistors clear C_rep and the comparator stores its threshold), 1 cycle in which a charge step presets the replica to -alpha VREF/2, 16 cycles of ramp, and a strobe half a cycle into the last cycle. The bit is cleared when the ramp passed the threshold. A calibration therefore takes 152 cycles (1.52 us) at every corner, after which the code is held and `cal_pd` powers the replica, the comparator and the VREF string down.

## CPU

BENCH_CPU

## Documents

doc/design_review.rst keeps the review of the plan, and doc/failures.md the design failures met on the way.
