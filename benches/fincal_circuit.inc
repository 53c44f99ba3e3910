* FINCAL circuit shared by the calibration and record decks: supplies, clock, the bench's tones
* (tone, f1, f2, ... from scripts/calibrate.py) and the analog top with its output load.
* The analog top must stay the first subcircuit instance, so every deck draws its mismatch alike.
* Each deck sets its own integration method.

.param period=10n

* A shunt from every node to ground, 1 Gohm or, where source stepping fails with that, 10 Gohm, and
* last 1 Gohm with ngspice's transient operating point at a 1 ns step (scripts/calibrate.py writes
* both). Without a shunt the operating point failed at slow_cold, and which attempt finds it has
* turned on small changes anywhere in the circuit. The shunts add their own current to the supply
* figures (about 1 nA a node at 1 Gohm).
.option rshunt=$RSHUNT

* Supplies and references. scripts/calibrate.py writes the supplies here, at vdd, or ramped from 0 V
* where a bench ramps them.
$SUPPLIES
vref vref_source 0 0.9
rref vref_source vref 10
iib 0 ibias 10u

* clock, 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50

* the bench's tones f1, f2, ..., each of tone peak differential, through 100 ohm per side
* scripts/calibrate.py writes a sine source a side for each tone, in series from 0.3 V, here
$TONES

xdut inp inn outp outn clk ibias vref code0 code1 code2 code3 code4 code5
+ rep_rst rep_int rep_wake strobe cal_pd comp vdd vdd_cal 0 fincal

* output load
clp outp 0 2p
cln outn 0 2p
