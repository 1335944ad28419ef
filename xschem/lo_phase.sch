v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vddlo}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=i}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=ib}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=q}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=qb}
C {opin.sym} -200 -190 0 0 {name=p8 lab=p0}
C {opin.sym} -200 -160 0 0 {name=p9 lab=p1}
C {opin.sym} -200 -130 0 0 {name=p10 lab=p2}
C {opin.sym} -200 -100 0 0 {name=p11 lab=p3}
T {power gating} 0 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -400 0 0 {name=MPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -370 80 -340 {lab=en_b}
C {lab_pin.sym} 80 -340 2 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 40 -400 0 0 {name=l2 sig_type=std_logic lab=en}
N 80 -430 80 -460 {lab=vddlo}
C {lab_pin.sym} 80 -460 2 0 {name=l3 sig_type=std_logic lab=vddlo}
C {lab_pin.sym} 80 -400 2 0 {name=l4 sig_type=std_logic lab=vddlo}
T {slow header turn-off is harmless} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MNEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -430 480 -460 {lab=en_b}
C {lab_pin.sym} 480 -460 2 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 -400 0 0 {name=l6 sig_type=std_logic lab=en}
N 480 -370 480 -340 {lab=vss}
C {lab_pin.sym} 480 -340 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -400 2 0 {name=l8 sig_type=std_logic lab=vss}
T {turns the header on in a few ns} 420 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -400 0 0 {name=MH l=0.45u w=800u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -370 880 -340 {lab=vdd_gated}
C {lab_pin.sym} 880 -340 2 0 {name=l9 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 840 -400 0 0 {name=l10 sig_type=std_logic lab=en_b}
N 880 -430 880 -460 {lab=vddlo}
C {lab_pin.sym} 880 -460 2 0 {name=l11 sig_type=std_logic lab=vddlo}
C {lab_pin.sym} 880 -400 2 0 {name=l12 sig_type=std_logic lab=vddlo}
T {about 20 mV drop at ss_1v14_m40} 820 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -400 0 0 {name=CD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 1260 -430 1260 -460 {lab=vdd_gated}
C {lab_pin.sym} 1260 -460 2 0 {name=l13 sig_type=std_logic lab=vdd_gated}
N 1260 -370 1260 -340 {lab=vss}
C {lab_pin.sym} 1260 -340 2 0 {name=l14 sig_type=std_logic lab=vss}
T {supplies the gate edges locally} 1220 -320 0 0 0.2 0.2 {}
T {phase 0} 0 -150 0 0 0.3 0.3 {}
T {every gate width doubled to halve the threshold mismatch of the phase edges} 600 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=MPA0 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -30 80 0 {lab=phase0_b}
C {lab_pin.sym} 80 0 2 0 {name=l15 sig_type=std_logic lab=phase0_b}
C {lab_pin.sym} 40 -60 0 0 {name=l16 sig_type=std_logic lab=i}
N 80 -90 80 -120 {lab=vdd_gated}
C {lab_pin.sym} 80 -120 2 0 {name=l17 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 -60 2 0 {name=l18 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 20 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -60 0 0 {name=MPB0 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -30 480 0 {lab=phase0_b}
C {lab_pin.sym} 480 0 2 0 {name=l19 sig_type=std_logic lab=phase0_b}
C {lab_pin.sym} 440 -60 0 0 {name=l20 sig_type=std_logic lab=qb}
N 480 -90 480 -120 {lab=vdd_gated}
C {lab_pin.sym} 480 -120 2 0 {name=l21 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 480 -60 2 0 {name=l22 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -60 0 0 {name=MNA0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -90 880 -120 {lab=phase0_b}
C {lab_pin.sym} 880 -120 2 0 {name=l23 sig_type=std_logic lab=phase0_b}
C {lab_pin.sym} 840 -60 0 0 {name=l24 sig_type=std_logic lab=i}
N 880 -30 880 0 {lab=phase0_b_stack}
C {lab_pin.sym} 880 0 2 0 {name=l25 sig_type=std_logic lab=phase0_b_stack}
C {lab_pin.sym} 880 -60 2 0 {name=l26 sig_type=std_logic lab=vss}
T {stacked pull-down} 820 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=MNB0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -90 1280 -120 {lab=phase0_b_stack}
C {lab_pin.sym} 1280 -120 2 0 {name=l27 sig_type=std_logic lab=phase0_b_stack}
C {lab_pin.sym} 1240 -60 0 0 {name=l28 sig_type=std_logic lab=qb}
N 1280 -30 1280 0 {lab=vss}
C {lab_pin.sym} 1280 0 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -60 2 0 {name=l30 sig_type=std_logic lab=vss}
T {stacked pull-down} 1220 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -60 0 0 {name=MPO0 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -30 1680 0 {lab=p0}
C {lab_pin.sym} 1680 0 2 0 {name=l31 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1640 -60 0 0 {name=l32 sig_type=std_logic lab=phase0_b}
N 1680 -90 1680 -120 {lab=vdd_gated}
C {lab_pin.sym} 1680 -120 2 0 {name=l33 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 -60 2 0 {name=l34 sig_type=std_logic lab=vdd_gated}
T {p twice n for equal edges} 1620 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -60 0 0 {name=MNO0 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -90 2080 -120 {lab=p0}
C {lab_pin.sym} 2080 -120 2 0 {name=l35 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2040 -60 0 0 {name=l36 sig_type=std_logic lab=phase0_b}
N 2080 -30 2080 0 {lab=vss}
C {lab_pin.sym} 2080 0 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -60 2 0 {name=l38 sig_type=std_logic lab=vss}
T {drives the line and the driver} 2020 20 0 0 0.2 0.2 {}
T {phase 1} 0 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 280 0 0 {name=MPA1 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 310 80 340 {lab=phase1_b}
C {lab_pin.sym} 80 340 2 0 {name=l39 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 40 280 0 0 {name=l40 sig_type=std_logic lab=q}
N 80 250 80 220 {lab=vdd_gated}
C {lab_pin.sym} 80 220 2 0 {name=l41 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 280 2 0 {name=l42 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 280 0 0 {name=MPB1 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 310 480 340 {lab=phase1_b}
C {lab_pin.sym} 480 340 2 0 {name=l43 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 440 280 0 0 {name=l44 sig_type=std_logic lab=i}
N 480 250 480 220 {lab=vdd_gated}
C {lab_pin.sym} 480 220 2 0 {name=l45 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 480 280 2 0 {name=l46 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 280 0 0 {name=MNA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 250 880 220 {lab=phase1_b}
C {lab_pin.sym} 880 220 2 0 {name=l47 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 840 280 0 0 {name=l48 sig_type=std_logic lab=q}
N 880 310 880 340 {lab=phase1_b_stack}
C {lab_pin.sym} 880 340 2 0 {name=l49 sig_type=std_logic lab=phase1_b_stack}
C {lab_pin.sym} 880 280 2 0 {name=l50 sig_type=std_logic lab=vss}
T {stacked pull-down} 820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=MNB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 250 1280 220 {lab=phase1_b_stack}
C {lab_pin.sym} 1280 220 2 0 {name=l51 sig_type=std_logic lab=phase1_b_stack}
C {lab_pin.sym} 1240 280 0 0 {name=l52 sig_type=std_logic lab=i}
N 1280 310 1280 340 {lab=vss}
C {lab_pin.sym} 1280 340 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 280 2 0 {name=l54 sig_type=std_logic lab=vss}
T {stacked pull-down} 1220 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 280 0 0 {name=MPO1 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 310 1680 340 {lab=p1}
C {lab_pin.sym} 1680 340 2 0 {name=l55 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1640 280 0 0 {name=l56 sig_type=std_logic lab=phase1_b}
N 1680 250 1680 220 {lab=vdd_gated}
C {lab_pin.sym} 1680 220 2 0 {name=l57 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 280 2 0 {name=l58 sig_type=std_logic lab=vdd_gated}
T {p twice n for equal edges} 1620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 280 0 0 {name=MNO1 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 250 2080 220 {lab=p1}
C {lab_pin.sym} 2080 220 2 0 {name=l59 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2040 280 0 0 {name=l60 sig_type=std_logic lab=phase1_b}
N 2080 310 2080 340 {lab=vss}
C {lab_pin.sym} 2080 340 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 280 2 0 {name=l62 sig_type=std_logic lab=vss}
T {drives the line and the driver} 2020 360 0 0 0.2 0.2 {}
T {phase 2} 0 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 620 0 0 {name=MPA2 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 650 80 680 {lab=phase2_b}
C {lab_pin.sym} 80 680 2 0 {name=l63 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 40 620 0 0 {name=l64 sig_type=std_logic lab=ib}
N 80 590 80 560 {lab=vdd_gated}
C {lab_pin.sym} 80 560 2 0 {name=l65 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 620 2 0 {name=l66 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 20 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 620 0 0 {name=MPB2 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 650 480 680 {lab=phase2_b}
C {lab_pin.sym} 480 680 2 0 {name=l67 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 440 620 0 0 {name=l68 sig_type=std_logic lab=q}
N 480 590 480 560 {lab=vdd_gated}
C {lab_pin.sym} 480 560 2 0 {name=l69 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 480 620 2 0 {name=l70 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 420 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 620 0 0 {name=MNA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 590 880 560 {lab=phase2_b}
C {lab_pin.sym} 880 560 2 0 {name=l71 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 840 620 0 0 {name=l72 sig_type=std_logic lab=ib}
N 880 650 880 680 {lab=phase2_b_stack}
C {lab_pin.sym} 880 680 2 0 {name=l73 sig_type=std_logic lab=phase2_b_stack}
C {lab_pin.sym} 880 620 2 0 {name=l74 sig_type=std_logic lab=vss}
T {stacked pull-down} 820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 620 0 0 {name=MNB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 590 1280 560 {lab=phase2_b_stack}
C {lab_pin.sym} 1280 560 2 0 {name=l75 sig_type=std_logic lab=phase2_b_stack}
C {lab_pin.sym} 1240 620 0 0 {name=l76 sig_type=std_logic lab=q}
N 1280 650 1280 680 {lab=vss}
C {lab_pin.sym} 1280 680 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 620 2 0 {name=l78 sig_type=std_logic lab=vss}
T {stacked pull-down} 1220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 620 0 0 {name=MPO2 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 650 1680 680 {lab=p2}
C {lab_pin.sym} 1680 680 2 0 {name=l79 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1640 620 0 0 {name=l80 sig_type=std_logic lab=phase2_b}
N 1680 590 1680 560 {lab=vdd_gated}
C {lab_pin.sym} 1680 560 2 0 {name=l81 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 620 2 0 {name=l82 sig_type=std_logic lab=vdd_gated}
T {p twice n for equal edges} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 620 0 0 {name=MNO2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 590 2080 560 {lab=p2}
C {lab_pin.sym} 2080 560 2 0 {name=l83 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2040 620 0 0 {name=l84 sig_type=std_logic lab=phase2_b}
N 2080 650 2080 680 {lab=vss}
C {lab_pin.sym} 2080 680 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 620 2 0 {name=l86 sig_type=std_logic lab=vss}
T {drives the line and the driver} 2020 700 0 0 0.2 0.2 {}
T {phase 3} 0 870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 960 0 0 {name=MPA3 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 990 80 1020 {lab=phase3_b}
C {lab_pin.sym} 80 1020 2 0 {name=l87 sig_type=std_logic lab=phase3_b}
C {lab_pin.sym} 40 960 0 0 {name=l88 sig_type=std_logic lab=qb}
N 80 930 80 900 {lab=vdd_gated}
C {lab_pin.sym} 80 900 2 0 {name=l89 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 960 2 0 {name=l90 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 20 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 960 0 0 {name=MPB3 l=0.13u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 990 480 1020 {lab=phase3_b}
C {lab_pin.sym} 480 1020 2 0 {name=l91 sig_type=std_logic lab=phase3_b}
C {lab_pin.sym} 440 960 0 0 {name=l92 sig_type=std_logic lab=ib}
N 480 930 480 900 {lab=vdd_gated}
C {lab_pin.sym} 480 900 2 0 {name=l93 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 480 960 2 0 {name=l94 sig_type=std_logic lab=vdd_gated}
T {end edge meets the next start} 420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 960 0 0 {name=MNA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 930 880 900 {lab=phase3_b}
C {lab_pin.sym} 880 900 2 0 {name=l95 sig_type=std_logic lab=phase3_b}
C {lab_pin.sym} 840 960 0 0 {name=l96 sig_type=std_logic lab=qb}
N 880 990 880 1020 {lab=phase3_b_stack}
C {lab_pin.sym} 880 1020 2 0 {name=l97 sig_type=std_logic lab=phase3_b_stack}
C {lab_pin.sym} 880 960 2 0 {name=l98 sig_type=std_logic lab=vss}
T {stacked pull-down} 820 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 960 0 0 {name=MNB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 930 1280 900 {lab=phase3_b_stack}
C {lab_pin.sym} 1280 900 2 0 {name=l99 sig_type=std_logic lab=phase3_b_stack}
C {lab_pin.sym} 1240 960 0 0 {name=l100 sig_type=std_logic lab=ib}
N 1280 990 1280 1020 {lab=vss}
C {lab_pin.sym} 1280 1020 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 960 2 0 {name=l102 sig_type=std_logic lab=vss}
T {stacked pull-down} 1220 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 960 0 0 {name=MPO3 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 990 1680 1020 {lab=p3}
C {lab_pin.sym} 1680 1020 2 0 {name=l103 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1640 960 0 0 {name=l104 sig_type=std_logic lab=phase3_b}
N 1680 930 1680 900 {lab=vdd_gated}
C {lab_pin.sym} 1680 900 2 0 {name=l105 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 960 2 0 {name=l106 sig_type=std_logic lab=vdd_gated}
T {p twice n for equal edges} 1620 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 960 0 0 {name=MNO3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 930 2080 900 {lab=p3}
C {lab_pin.sym} 2080 900 2 0 {name=l107 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2040 960 0 0 {name=l108 sig_type=std_logic lab=phase3_b}
N 2080 990 2080 1020 {lab=vss}
C {lab_pin.sym} 2080 1020 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 960 2 0 {name=l110 sig_type=std_logic lab=vss}
T {drives the line and the driver} 2020 1040 0 0 0.2 0.2 {}
T {wire loads} 0 1210 0 0 0.3 0.3 {}
C {capa.sym} 60 1300 0 0 {name=cw0 m=1 value=10f footprint=1206 device="wire load"}
N 60 1270 60 1240 {lab=p0}
C {lab_pin.sym} 60 1240 2 0 {name=l111 sig_type=std_logic lab=p0}
N 60 1330 60 1360 {lab=vss}
C {lab_pin.sym} 60 1360 2 0 {name=l112 sig_type=std_logic lab=vss}
T {line to the driver} 20 1380 0 0 0.2 0.2 {}
C {capa.sym} 460 1300 0 0 {name=cw1 m=1 value=10f footprint=1206 device="wire load"}
N 460 1270 460 1240 {lab=p1}
C {lab_pin.sym} 460 1240 2 0 {name=l113 sig_type=std_logic lab=p1}
N 460 1330 460 1360 {lab=vss}
C {lab_pin.sym} 460 1360 2 0 {name=l114 sig_type=std_logic lab=vss}
T {line to the driver} 420 1380 0 0 0.2 0.2 {}
C {capa.sym} 860 1300 0 0 {name=cw2 m=1 value=10f footprint=1206 device="wire load"}
N 860 1270 860 1240 {lab=p2}
C {lab_pin.sym} 860 1240 2 0 {name=l115 sig_type=std_logic lab=p2}
N 860 1330 860 1360 {lab=vss}
C {lab_pin.sym} 860 1360 2 0 {name=l116 sig_type=std_logic lab=vss}
T {line to the driver} 820 1380 0 0 0.2 0.2 {}
C {capa.sym} 1260 1300 0 0 {name=cw3 m=1 value=10f footprint=1206 device="wire load"}
N 1260 1270 1260 1240 {lab=p3}
C {lab_pin.sym} 1260 1240 2 0 {name=l117 sig_type=std_logic lab=p3}
N 1260 1330 1260 1360 {lab=vss}
C {lab_pin.sym} 1260 1360 2 0 {name=l118 sig_type=std_logic lab=vss}
T {line to the driver} 1220 1380 0 0 0.2 0.2 {}
C {capa.sym} 1660 1300 0 0 {name=cwb0 m=1 value=2f footprint=1206 device="wire load"}
N 1660 1270 1660 1240 {lab=phase0_b}
C {lab_pin.sym} 1660 1240 2 0 {name=l119 sig_type=std_logic lab=phase0_b}
N 1660 1330 1660 1360 {lab=vss}
C {lab_pin.sym} 1660 1360 2 0 {name=l120 sig_type=std_logic lab=vss}
T {short local net} 1620 1380 0 0 0.2 0.2 {}
C {capa.sym} 2060 1300 0 0 {name=cwb1 m=1 value=2f footprint=1206 device="wire load"}
N 2060 1270 2060 1240 {lab=phase1_b}
C {lab_pin.sym} 2060 1240 2 0 {name=l121 sig_type=std_logic lab=phase1_b}
N 2060 1330 2060 1360 {lab=vss}
C {lab_pin.sym} 2060 1360 2 0 {name=l122 sig_type=std_logic lab=vss}
T {short local net} 2020 1380 0 0 0.2 0.2 {}
C {capa.sym} 2460 1300 0 0 {name=cwb2 m=1 value=2f footprint=1206 device="wire load"}
N 2460 1270 2460 1240 {lab=phase2_b}
C {lab_pin.sym} 2460 1240 2 0 {name=l123 sig_type=std_logic lab=phase2_b}
N 2460 1330 2460 1360 {lab=vss}
C {lab_pin.sym} 2460 1360 2 0 {name=l124 sig_type=std_logic lab=vss}
T {short local net} 2420 1380 0 0 0.2 0.2 {}
C {capa.sym} 2860 1300 0 0 {name=cwb3 m=1 value=2f footprint=1206 device="wire load"}
N 2860 1270 2860 1240 {lab=phase3_b}
C {lab_pin.sym} 2860 1240 2 0 {name=l125 sig_type=std_logic lab=phase3_b}
N 2860 1330 2860 1360 {lab=vss}
C {lab_pin.sym} 2860 1360 2 0 {name=l126 sig_type=std_logic lab=vss}
T {short local net} 2820 1380 0 0 0.2 0.2 {}
