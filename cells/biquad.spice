* Tow-Thomas biquad of two S-2R integrators
.subckt biquad inp inn outp outn drvap drvan ap an drvbp drvbn bp bn
+ vocma vocmb iba ibb ph1 ph2 vdd vss

* Each OTA output (drvap/drvan, drvbp/drvbn) and the network it drives (ap/an, bp/bn) are
* separate ports. The parent ties each pair, and the stability testbench opens them for its probes.

* integrator A with its damping (Q = 0.707) and B's output returned crossed, which gives the
* negative outer loop.
xa inp inn ap an drvap drvan vgap vgan vocma iba vss ph1 ph2 vdd vss integrator
xqp ap vgan ph1 ph2 vss s2r g=1.128
xqn an vgap ph1 ph2 vss s2r g=1.128
xfbp bn vgan ph1 ph2 vss s2r g=1
xfbn bp vgap ph1 ph2 vss s2r g=1

* A fifth of the damping comes from B's output through 3.75 pF (0.282 of A's C) beside the
* feedback branch. B integrates A's output, so the capacitor carries what 0.282 G from A's output
* would, and B's input branch switches it with the phases. It adds no noise and refers B's noise
* to the input with less gain, which took the noise at slow_hot from 102.1 to 96.9 uVrms. It
* carries no DC, so A's virtual grounds sit about 4 mV below 0.30 V.
xcqp bn vgan cap_cmim w={94.2u*sqrt(0.282)} l={94.2u*sqrt(0.282)}
xcqn bp vgap cap_cmim w={94.2u*sqrt(0.282)} l={94.2u*sqrt(0.282)}

* A's estimated wire loads, for schematic runs until its extracted netlist takes their place
cvgap vgap vss 40f
cvgan vgan vss 40f
coutap ap vss 30f
coutan an vss 30f

* Integrator B drives the filter output. It runs at half the impedance (0.75 kohm, 26.6 pF),
* which keeps the noise at the hot corner inside its limit.
xb ap an bp bn drvbp drvbn vgbp vgbn vocmb ibb vss ph1 ph2 vdd vss integrator_b

* 150 ohm in series with each output turns the pad load into a resistance above 520 MHz, which
* keeps B's phase margin.
xisop bp outp vss rppd w=6.6u l=3.62u b=0
xison bn outn vss rppd w=6.6u l=3.62u b=0

* Phase-2 load on A's outputs, 1.2 kohm across. In phase 1 the S-2R branches load A far more
* than in phase 2, and its loop crossed 40 % higher in phase 2 with 10 degrees less margin. This
* load evens out the two phases, so A's compensation can be cut to 0.8. It carries no DC.
xdlp ap dlp vss rppd w=1u l=2.1u b=0
xdsw dlp ph2 dln vss sg13_lv_nmos w=10u l=0.13u ng=2
xdln an dln vss rppd w=1u l=2.1u b=0

* estimated wire loads between the integrators and on the switch nodes
cap ap vss 50f
can an vss 50f
cbp bp vss 50f
cbn bn vss 50f
cdlp dlp vss 5f
cdln dln vss 5f
.ends biquad
