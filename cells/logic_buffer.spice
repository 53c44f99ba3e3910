* Logic pin buffer: two inverters, 1:2 and 2:4 um
.subckt logic_buffer a y vdd vss
xn1 ab a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 ab a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 y ab vss vss sg13_lv_nmos w=1u l=0.13u
xp2 y ab vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends logic_buffer
