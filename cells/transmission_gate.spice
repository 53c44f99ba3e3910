* Transmission gate, a to b while on is high
.subckt transmission_gate a b on onb vdd vss fingers=1
xn a on b vss sg13_lv_nmos w=4u l=0.13u
xp a onb b vdd sg13_lv_pmos w={8u*fingers} l=0.13u ng={fingers} $ the PMOS carries the 0.65 V tap at 1.08 V
.ends transmission_gate
