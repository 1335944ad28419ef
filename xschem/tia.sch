v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 40 0 0 {name=p3 lab=en}
C {ipin.sym} -200 60 0 0 {name=p4 lab=trim0}
C {ipin.sym} -200 80 0 0 {name=p5 lab=trim1}
C {ipin.sym} -200 100 0 0 {name=p6 lab=trim2}
C {ipin.sym} -200 120 0 0 {name=p7 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p8 lab=inn}
C {opin.sym} -200 160 0 0 {name=p9 lab=outp}
C {opin.sym} -200 180 0 0 {name=p10 lab=outn}
C {iopin.sym} -200 200 0 0 {name=p11 lab=fbp}
C {iopin.sym} -200 220 0 0 {name=p12 lab=fbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MH w=2000u l=0.45u ng=25 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {thick-oxide header, 25 mV drop at 2.8 mA, leaks nA when off, 80 um fingers as it only switches DC} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MEP w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 600 100 0 1 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 70 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {header gate driver, tiny load} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MEN w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 100 0 1 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {minimum} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 100 0 0 {name=CD w=30u l=30u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1460 70 0 0 {name=l13 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1460 130 0 0 {name=l14 sig_type=std_logic lab=vss}
T {local decoupling, 1.35 pF} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP1 w=144u l=0.5u ng=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 300 0 1 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 270 0 0 {name=l17 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 220 300 0 0 {name=l18 sig_type=std_logic lab=vddt}
T {main, 2x nmos width for trip near 0.5 V, 12 fingers for an ABBA row with MP2} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=MN1 w=72u l=0.5u ng=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 300 0 1 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {main, 17 mS per inverter at tt, L for headroom at ss, 12 fingers under those of MP1} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MP2 w=144u l=0.5u ng=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 300 0 1 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 270 0 0 {name=l25 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1060 300 0 0 {name=l26 sig_type=std_logic lab=vddt}
T {main, as XMP1} 1080 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 0 {name=MN2 w=72u l=0.5u ng=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1440 300 0 1 {name=l28 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {main, as XMN1} 1500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP3 w=28u l=0.5u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 500 0 1 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 470 0 0 {name=l33 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 220 500 0 0 {name=l34 sig_type=std_logic lab=vddt}
T {diode load, 0.19 of main, 4 fingers for an ABBA row} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=MN3 w=14u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 500 0 1 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 530 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 500 0 0 {name=l38 sig_type=std_logic lab=vss}
T {diode load} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 500 0 0 {name=MP4 w=28u l=0.5u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 500 0 1 {name=l40 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 470 0 0 {name=l41 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1060 500 0 0 {name=l42 sig_type=std_logic lab=vddt}
T {diode load} 1080 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 500 0 0 {name=MN4 w=14u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 470 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 500 0 1 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 530 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=l46 sig_type=std_logic lab=vss}
T {diode load} 1500 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MP5 w=20u l=0.5u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 700 0 1 {name=l48 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 670 0 0 {name=l49 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 220 700 0 0 {name=l50 sig_type=std_logic lab=vddt}
T {cross pair at 0.71 of diode, Ro near 0.6 kohm} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 700 0 0 {name=MN5 w=10u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 700 0 1 {name=l52 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 730 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 700 0 0 {name=l54 sig_type=std_logic lab=vss}
T {cross pair, 4 fingers for an ABBA row} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 700 0 0 {name=MP6 w=20u l=0.5u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 730 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 700 0 1 {name=l56 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 670 0 0 {name=l57 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1060 700 0 0 {name=l58 sig_type=std_logic lab=vddt}
T {cross pair} 1080 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 700 0 0 {name=MN6 w=10u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 670 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 700 0 1 {name=l60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 730 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 700 0 0 {name=l62 sig_type=std_logic lab=vss}
T {cross pair} 1500 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 900 0 0 {name=R0P w=0.5u l=44.1633u body=vss b=11 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 200 870 0 0 {name=l63 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 930 0 0 {name=l64 sig_type=std_logic lab=fbn}
T {fixed leg 7.41 kohm, Rf at code 7, drawn as 12 legs} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 900 0 0 {name=R0N w=0.5u l=44.1633u body=vss b=11 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 620 870 0 0 {name=l65 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 930 0 0 {name=l66 sig_type=std_logic lab=fbp}
T {fixed leg 7.41 kohm} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 900 0 0 {name=CFP w=25.8u l=25.8u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 870 0 0 {name=l67 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1040 930 0 0 {name=l68 sig_type=std_logic lab=inp}
T {Cf 1 pF, feedback pole near 40 MHz} 1080 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 900 0 0 {name=CFN w=25.8u l=25.8u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1460 870 0 0 {name=l69 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 1460 930 0 0 {name=l70 sig_type=std_logic lab=inn}
T {Cf 1 pF} 1500 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=I0P w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l71 sig_type=std_logic lab=g0}
C {lab_pin.sym} 180 1100 0 1 {name=l72 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 220 1070 0 0 {name=l73 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 220 1100 0 0 {name=l74 sig_type=std_logic lab=vddt}
T {bit inverter, static} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1100 0 0 {name=I0N w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l75 sig_type=std_logic lab=g0}
C {lab_pin.sym} 600 1100 0 1 {name=l76 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 640 1130 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1100 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bit inverter} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=I1P w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l79 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020 1100 0 1 {name=l80 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1060 1070 0 0 {name=l81 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1060 1100 0 0 {name=l82 sig_type=std_logic lab=vddt}
T {bit inverter} 1080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1100 0 0 {name=I1N w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 0 {name=l83 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1440 1100 0 1 {name=l84 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1480 1130 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1100 0 0 {name=l86 sig_type=std_logic lab=vss}
T {bit inverter} 1500 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=I2P w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l87 sig_type=std_logic lab=g2}
C {lab_pin.sym} 180 1300 0 1 {name=l88 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 220 1270 0 0 {name=l89 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 220 1300 0 0 {name=l90 sig_type=std_logic lab=vddt}
T {bit inverter} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1300 0 0 {name=I2N w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l91 sig_type=std_logic lab=g2}
C {lab_pin.sym} 600 1300 0 1 {name=l92 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 640 1330 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1300 0 0 {name=l94 sig_type=std_logic lab=vss}
T {bit inverter} 660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=S0P w=5u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l95 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 1300 0 1 {name=l96 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1060 1330 0 0 {name=l97 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 1060 1300 0 0 {name=l98 sig_type=std_logic lab=vss}
T {leg switch, 3% of its leg at ss, L=0.3 for overdrive} 1080 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1300 0 0 {name=S0N w=5u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 0 {name=l99 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1440 1300 0 1 {name=l100 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1480 1330 0 0 {name=l101 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 1480 1300 0 0 {name=l102 sig_type=std_logic lab=vss}
T {leg switch} 1500 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 1500 0 0 {name=R1P w=0.5u l=42.785u body=vss b=39 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 200 1470 0 0 {name=l103 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 200 1530 0 0 {name=l104 sig_type=std_logic lab=fbn}
T {bit0 leg, 24.7 kohm with its switch, drawn as 40 legs} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 1500 0 0 {name=R1N w=0.5u l=42.785u body=vss b=39 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 620 1470 0 0 {name=l105 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 620 1530 0 0 {name=l106 sig_type=std_logic lab=fbp}
T {bit0 leg} 660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=S1P w=10u l=0.3u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 0 {name=l107 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 1500 0 1 {name=l108 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 1530 0 0 {name=l109 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1060 1500 0 0 {name=l110 sig_type=std_logic lab=vss}
T {leg switch, scaled with leg conductance} 1080 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1500 0 0 {name=S1N w=10u l=0.3u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1470 0 0 {name=l111 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1440 1500 0 1 {name=l112 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1480 1530 0 0 {name=l113 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1480 1500 0 0 {name=l114 sig_type=std_logic lab=vss}
T {leg switch} 1500 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 1700 0 0 {name=R2P w=0.5u l=42.76u body=vss b=19 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 200 1670 0 0 {name=l115 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 200 1730 0 0 {name=l116 sig_type=std_logic lab=fbn}
T {bit1 leg, 12.35 kohm with its switch, drawn as 20 legs} 240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 1700 0 0 {name=R2N w=0.5u l=42.76u body=vss b=19 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 620 1670 0 0 {name=l117 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 620 1730 0 0 {name=l118 sig_type=std_logic lab=fbp}
T {bit1 leg} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1700 0 0 {name=S2P w=20u l=0.3u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 0 {name=l119 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 1700 0 1 {name=l120 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1060 1730 0 0 {name=l121 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1060 1700 0 0 {name=l122 sig_type=std_logic lab=vss}
T {leg switch} 1080 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1700 0 0 {name=S2N w=20u l=0.3u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1670 0 0 {name=l123 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1440 1700 0 1 {name=l124 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1480 1730 0 0 {name=l125 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1480 1700 0 0 {name=l126 sig_type=std_logic lab=vss}
T {leg switch} 1500 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 1900 0 0 {name=R3P w=0.5u l=42.74u body=vss b=9 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 200 1870 0 0 {name=l127 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 200 1930 0 0 {name=l128 sig_type=std_logic lab=fbn}
T {bit2 leg, 6.17 kohm with its switch, drawn as 10 legs} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 1900 0 0 {name=R3N w=0.5u l=42.74u body=vss b=9 ps=0.18u m=1 model=rsil spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b ps=@ps"}
C {lab_pin.sym} 620 1870 0 0 {name=l129 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 620 1930 0 0 {name=l130 sig_type=std_logic lab=fbp}
T {bit2 leg} 660 1940 0 0 0.2 0.2 {}
