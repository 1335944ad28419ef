v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=rfp}
C {iopin.sym} -200 20 0 0 {name=p2 lab=rfn}
C {ipin.sym} -200 40 0 0 {name=p3 lab=g0}
C {ipin.sym} -200 60 0 0 {name=p4 lab=g1}
C {ipin.sym} -200 80 0 0 {name=p5 lab=g2}
C {ipin.sym} -200 100 0 0 {name=p6 lab=g3}
C {iopin.sym} -200 120 0 0 {name=p7 lab=ip}
C {iopin.sym} -200 140 0 0 {name=p8 lab=in}
C {iopin.sym} -200 160 0 0 {name=p9 lab=qp}
C {iopin.sym} -200 180 0 0 {name=p10 lab=qn}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M0P w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=g0}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {phase 0, 11 ohm at 1 V drive, L minimum for RF node capacitance} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=M0N w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 100 0 1 {name=l6 sig_type=std_logic lab=g0}
C {lab_pin.sym} 640 130 0 0 {name=l7 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {phase 0} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M1P w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l9 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1020 100 0 1 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 130 0 0 {name=l11 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1060 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {phase 1} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=M1N w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l13 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1440 100 0 1 {name=l14 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1480 130 0 0 {name=l15 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1480 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {phase 1} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M2P w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 180 300 0 1 {name=l18 sig_type=std_logic lab=g2}
C {lab_pin.sym} 220 330 0 0 {name=l19 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {phase 2, rfp to the opposite node} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=M2N w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l21 sig_type=std_logic lab=ip}
C {lab_pin.sym} 600 300 0 1 {name=l22 sig_type=std_logic lab=g2}
C {lab_pin.sym} 640 330 0 0 {name=l23 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 640 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {phase 2} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M3P w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1020 300 0 1 {name=l26 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1060 330 0 0 {name=l27 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1060 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {phase 3} 1080 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 0 {name=M3N w=100u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l29 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1440 300 0 1 {name=l30 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1480 330 0 0 {name=l31 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1480 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {phase 3} 1500 340 0 0 0.2 0.2 {}
C {capa.sym} 200 500 0 0 {name=CW1 value=50f m=1 }
C {lab_pin.sym} 200 470 0 0 {name=l33 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 200 530 0 0 {name=l34 sig_type=std_logic lab=vss}
T {rf wire to four drains} 240 540 0 0 0.2 0.2 {}
C {capa.sym} 620 500 0 0 {name=CW2 value=50f m=1 }
C {lab_pin.sym} 620 470 0 0 {name=l35 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 620 530 0 0 {name=l36 sig_type=std_logic lab=vss}
T {rf wire to four drains} 660 540 0 0 0.2 0.2 {}
C {capa.sym} 1040 500 0 0 {name=CW3 value=20f m=1 }
C {lab_pin.sym} 1040 470 0 0 {name=l37 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1040 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {baseband wire} 1080 540 0 0 0.2 0.2 {}
C {capa.sym} 1460 500 0 0 {name=CW4 value=20f m=1 }
C {lab_pin.sym} 1460 470 0 0 {name=l39 sig_type=std_logic lab=in}
C {lab_pin.sym} 1460 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {baseband wire} 1500 540 0 0 0.2 0.2 {}
C {capa.sym} 200 700 0 0 {name=CW5 value=20f m=1 }
C {lab_pin.sym} 200 670 0 0 {name=l41 sig_type=std_logic lab=qp}
C {lab_pin.sym} 200 730 0 0 {name=l42 sig_type=std_logic lab=vss}
T {baseband wire} 240 740 0 0 0.2 0.2 {}
C {capa.sym} 620 700 0 0 {name=CW6 value=20f m=1 }
C {lab_pin.sym} 620 670 0 0 {name=l43 sig_type=std_logic lab=qn}
C {lab_pin.sym} 620 730 0 0 {name=l44 sig_type=std_logic lab=vss}
T {baseband wire} 660 740 0 0 0.2 0.2 {}
