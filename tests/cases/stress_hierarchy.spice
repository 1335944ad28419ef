* a small receiver for the hierarchy parser: a mixer pair, two LO inverters and a flat tia whose devices
* carry extraction numbers, with continuations, inline comments and mixed case

.subckt mixer rf g0 g1 bbp bbn vss
XM0 bbp g0 rf vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM1 bbn g1 rf vss sg13_lv_nmos w=10u
+ l=0.13u ng=2 m=1
CW1 rf vss 10f
.ends mixer

.subckt lo_driver vddlo vss en in out
XMH vdd_gated en vddlo vddlo sg13_hv_pmos w=10u l=0.45u ng=1 m=1
XMP out in vdd_gated vdd_gated sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ pull-down
XCD vdd_gated vss cap_cmim w=10u l=10u m=1
.ends

.SUBCKT TIA VDDA VSS TRIM0 TRIM1 TRIM2 INP INN OUTP OUTN
X7 net3 TRIM0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X12 VSS TRIM0 net3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; source and drain swapped
X3 net9 net3 INP VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
X4 INN net3 net10 VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
X5 OUTN INP VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
X6 INP VDDA net11 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X8 OUTN INP vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 m=1
X9 net9 OUTN rsil w=0.5u l=100u m=1 b=0
R1 net10 OUTP 1k
.ENDS TIA

.subckt rx rfp lo en trim0 trim1 trim2 bbp bbn vdd vss
xlo vdd vss en lo g0 lo_driver
xlob vdd vss en g0 g1 lo_driver
xmix rfp g0 g1 ip in vss mixer
xtia vdd vss trim0 trim1 trim2 ip in bbp bbn tia
.ends rx
