* One S-2R pair with estimated wire loads on its switch nodes, for the blocks not yet drawn
.subckt s2r a vg ph1 ph2 vss g=1
xcore a vg ph1 ph2 vss n1 n2 s2r_core g={g}
cn1 n1 vss 5f
cn2 n2 vss 5f
.ends s2r
