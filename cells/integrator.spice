* Integrator A: S-2R integrator with OTA, integrating capacitors, input branch and CM-shift branch
.subckt integrator inp inn outp outn drvp drvn vgp vgn vocm ib pd ph1 ph2 vdd vss

* drvp/drvn are the OTA outputs and outp/outn the network side. The parent ties them together,
* and the stability testbench opens them to insert its loop probes. The virtual grounds vgp/vgn
* are brought out for the parent's further branches (damping, feedback).
* A runs at 0.9 of the unit compensation with a 532 ohm nulling resistor. The biquad's phase-2
* load would allow 0.8 with 455 ohm, but the drawn virtual grounds then left A's DM loop in
* phase 2 at 54.8 degrees with slow transistors and bcs passives at -40 C. The longer resistor
* gives back most of the crossover that the larger capacitors take.
xota vgp vgn drvp drvn vocm ib pd vdd vss ota cc=0.9 lnull=1.8u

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
