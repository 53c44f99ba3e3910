* One S-2R pair as drawn: R1 switched in phase 1, R2 = 4 R1 switched in phase 2, switch nodes brought out
.subckt s2r_core a vg ph1 ph2 vss n1 n2 g=1

* Resistor and switch widths both scale with g, so Ron stays the same fraction of R1. The
* rppd's 0.5 um minimum width sets g >= 0.2. The unit is 1442 ohm, which with the 58 ohm
* phase-1 switch at tt (virtual ground at 0.30 V) makes R1 = 1.5 kohm.
xr1 a n1 vss rppd w={2.5u*g} l=13.66u b=0
xs1 n1 ph1 vg vss sg13_lv_nmos w={20u*g} l=0.13u ng={max(1, floor(4*g + 0.5))}

* R2, four units in series
xr2a a m1 vss rppd w={2.5u*g} l=13.66u b=0
xr2b m1 m2 vss rppd w={2.5u*g} l=13.66u b=0
xr2c m2 m3 vss rppd w={2.5u*g} l=13.66u b=0
xr2d m3 n2 vss rppd w={2.5u*g} l=13.66u b=0
xs2 n2 ph2 vg vss sg13_lv_nmos w={5u*g} l=0.13u
.ends s2r_core
