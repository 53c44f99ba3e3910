* Integrator A: S-2R integrator with OTA, integrating capacitors, input branch and CM-shift branch
.subckt integrator inp inn outp outn drvp drvn vgp vgn vocm ib pd ph1 ph2 vdd vss

* drvp/drvn are the OTA outputs and outp/outn the network side. The parent ties them together,
* and the stability testbench opens them to insert its loop probes. The virtual grounds vgp/vgn
* are brought out for the parent's further branches (damping, feedback).
* A runs at 0.8 of the unit compensation, which its phase-2 load in the biquad allows.
xota vgp vgn drvp drvn vocm ib pd vdd vss ota cc=0.8

* integrating capacitors, 13.3 pF
xcp outp vgn cap_cmim w=94.2u l=94.2u
xcn outn vgp cap_cmim w=94.2u l=94.2u

* input branch, R1 = 1.5 kohm. A's branches are the drawn s2r_core, whose switch nodes carry
* no estimated wire load.
xinp inp vgn ph1 ph2 vss inp_n1 inp_n2 s2r_core g=1
xinn inn vgp ph1 ph2 vss inn_n1 inn_n2 s2r_core g=1

* CM shift of 0.78 G: sinks the DC current from the outputs, in both phases, so the virtual
* grounds stay at 0.30 V
xshp vss vgn ph1 ph2 vss shp_n1 shp_n2 s2r_core g=0.78
xshn vss vgp ph1 ph2 vss shn_n1 shn_n2 s2r_core g=0.78
.ends integrator
