* Two-input AND, NAND and inverter
.subckt and_gate a b y vdd vss
xna nab a mid vss sg13_lv_nmos w=1u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u
xpa nab a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb nab b vdd vdd sg13_lv_pmos w=1u l=0.13u
xni y nab vss vss sg13_lv_nmos w=1u l=0.13u
xpi y nab vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends and_gate
