* S-2R integrator: OTA, integrating capacitors, input branch and CM-shift branch
.subckt integrator inp inn outp outn drvp drvn vgp vgn vocm ib pd ph1 ph2 vdd vss k=1 gshift=0.78 cc=1

* drvp/drvn are the OTA outputs and outp/outn the network side. The parent ties them together,
* and the stability testbench opens them to insert its loop probes. The virtual grounds vgp/vgn
* are brought out for the parent's further branches (damping, feedback).
xota vgp vgn drvp drvn vocm ib pd vdd vss ota cc={cc}

* k scales the impedance level down (conductances and capacitance up) and keeps R1 C.
* gshift is given in units of the input conductance, and cc scales the OTA's compensation.

* integrating capacitors, 13.3 pF times k
xcp outp vgn cap_cmim w={94.2u*sqrt(k)} l={94.2u*sqrt(k)}
xcn outn vgp cap_cmim w={94.2u*sqrt(k)} l={94.2u*sqrt(k)}

* input branch
xinp inp vgn ph1 ph2 vss s2r g={k}
xinn inn vgp ph1 ph2 vss s2r g={k}

* CM shift: sinks the DC current from the outputs, in both phases, so the virtual grounds stay at 0.30 V
xshp vss vgn ph1 ph2 vss s2r g={gshift*k}
xshn vss vgp ph1 ph2 vss s2r g={gshift*k}

* estimated wire loads
cvgp vgp vss 40f
cvgn vgn vss 40f
coutp outp vss 30f
coutn outn vss 30f
.ends integrator
