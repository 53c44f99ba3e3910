* Transmission gate, a to b while on is high
.subckt transmission_gate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=4u l=0.13u
xp a onb b vdd sg13_lv_pmos w=8u l=0.13u   ; the PMOS carries the 0.65 V tap at 1.08 V
.ends transmission_gate
