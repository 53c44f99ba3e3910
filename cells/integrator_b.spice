* Integrator B: the S-2R integrator at half impedance, which drives the filter output
.subckt integrator_b inp inn outp outn drvp drvn vgp vgn vocm ib pd ph1 ph2 vdd vss

* Ports as in integrator A. The parent ties drvp/drvn to outp/outn, and the stability testbench
* opens them for its loop probes. B runs at 1.6 of the unit compensation because the biquad's
* damping capacitors load its outputs. At the unit B's DM loop in phase 2 fell to 50.9 degrees
* at fast_cold, and 1.5 left it at 56.2 with slow transistors and bcs passives at 85 C.
xota vgp vgn drvp drvn vocm ib pd vdd vss ota cc=1.6

* integrating capacitors, 26.6 pF (twice A's area)
xcp outp vgn cap_cmim w={94.2u*sqrt(2)} l={94.2u*sqrt(2)}
xcn outn vgp cap_cmim w={94.2u*sqrt(2)} l={94.2u*sqrt(2)}

* input branch, R1 = 0.75 kohm
xinp inp vgn ph1 ph2 vss s2r g=2
xinn inn vgp ph1 ph2 vss s2r g=2

* CM shift of 0.20 of A's input conductance, scaled with B's
xshp vss vgn ph1 ph2 vss s2r g=0.4
xshn vss vgp ph1 ph2 vss s2r g=0.4

* estimated wire loads
cvgp vgp vss 40f
cvgn vgn vss 40f
coutp outp vss 30f
coutn outn vss 30f
.ends integrator_b
