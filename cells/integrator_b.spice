* Integrator B: the S-2R integrator at half impedance, which drives the filter output
.subckt integrator_b inp inn outp outn drvp drvn vgp vgn vocm ib pd ph1 ph2 vdd vss

* Ports as in integrator A. The parent ties drvp/drvn to outp/outn, and the stability testbench
* opens them for its loop probes.
xota vgp vgn drvp drvn vocm ib pd vdd vss ota cc=1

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
