* a small extracted cell for the finger merge: an inverter pair whose pmos fingers come in both
* orientations, a finger of another length, a finger on other nets, a dummy, a resistor and wiring
.subckt cell vdd vss in out
X0 out in vdd vdd sg13_lv_pmos ad=2.28p pd=12.38u as=1.36p ps=8.68u w=12u l=0.5u pre_layout=0
X1 vdd in out vdd sg13_lv_pmos ad=0.76p pd=4.38u as=2.28p ps=12.38u w=12u
+ l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=0.69p ps=4.2u w=6u l=0.5u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=0.69p ps=4.2u w=6u l=0.13u pre_layout=0
X4 mid in vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=0.69p ps=4.2u w=6u l=0.5u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=6u l=0.5u pre_layout=0
X6 out mid vss rsil l=42.74u w=0.5u b=9 ps=0.18u
Cw0 in out 1.5e-16
Cw1 out vss 2.25e-15
Rfloat0 net_1_2 0 1e15
.ends cell
