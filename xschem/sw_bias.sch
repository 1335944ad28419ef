v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=d0}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=d1}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=d2}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=d3}
C {opin.sym} -200 -190 0 0 {name=p8 lab=g0}
C {opin.sym} -200 -160 0 0 {name=p9 lab=g1}
C {opin.sym} -200 -130 0 0 {name=p10 lab=g2}
C {opin.sym} -200 -100 0 0 {name=p11 lab=g3}
T {power gating} 0 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -400 0 0 {name=MPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -370 80 -340 {lab=en_b}
C {lab_pin.sym} 80 -340 2 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 40 -400 0 0 {name=l2 sig_type=std_logic lab=en}
N 80 -430 80 -460 {lab=vdda}
C {lab_pin.sym} 80 -460 2 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -400 2 0 {name=l4 sig_type=std_logic lab=vdda}
T {drives the header gate} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -430 480 -460 {lab=en_b}
C {lab_pin.sym} 480 -460 2 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 -400 0 0 {name=l6 sig_type=std_logic lab=en}
N 480 -370 480 -340 {lab=vss}
C {lab_pin.sym} 480 -340 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -400 2 0 {name=l8 sig_type=std_logic lab=vss}
T {drives the header gate} 420 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -400 0 0 {name=MH l=0.45u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -370 880 -340 {lab=divider_top}
C {lab_pin.sym} 880 -340 2 0 {name=l9 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 840 -400 0 0 {name=l10 sig_type=std_logic lab=en_b}
N 880 -430 880 -460 {lab=vdda}
C {lab_pin.sym} 880 -460 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -400 2 0 {name=l12 sig_type=std_logic lab=vdda}
T {under 20 mV drop at ss_1v14_m40} 820 -320 0 0 0.2 0.2 {}
T {gate bias divider} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 60 -60 0 0 {name=R1 w=1u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 -90 60 -120 {lab=divider_top}
C {lab_pin.sym} 60 -120 2 0 {name=l13 sig_type=std_logic lab=divider_top}
N 60 -30 60 0 {lab=vgb}
C {lab_pin.sym} 60 0 2 0 {name=l14 sig_type=std_logic lab=vgb}
T {2.5 kohm with the header, vgb near 0.7 vdda} 20 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -60 0 0 {name=R2 w=1u l=21.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 460 -90 460 -120 {lab=vgb}
C {lab_pin.sym} 460 -120 2 0 {name=l15 sig_type=std_logic lab=vgb}
N 460 -30 460 0 {lab=vss}
C {lab_pin.sym} 460 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {5.6 kohm, 150 uA settles vgb in 60 ns} 420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 -60 0 0 {name=CV model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
N 860 -90 860 -120 {lab=vgb}
C {lab_pin.sym} 860 -120 2 0 {name=l17 sig_type=std_logic lab=vgb}
N 860 -30 860 0 {lab=vss}
C {lab_pin.sym} 860 0 2 0 {name=l18 sig_type=std_logic lab=vss}
T {0.5 pF, quiets vgb} 820 20 0 0 0.2 0.2 {}
T {gate coupling} 0 190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 280 0 0 {name=CC0 model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
N 60 250 60 220 {lab=g0}
C {lab_pin.sym} 60 220 2 0 {name=l19 sig_type=std_logic lab=g0}
N 60 310 60 340 {lab=d0}
C {lab_pin.sym} 60 340 2 0 {name=l20 sig_type=std_logic lab=d0}
T {1.2 pF, four times the pair gate} 20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 280 0 0 {name=RB0 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N 460 250 460 220 {lab=g0}
C {lab_pin.sym} 460 220 2 0 {name=l21 sig_type=std_logic lab=g0}
N 460 310 460 340 {lab=vgb}
C {lab_pin.sym} 460 340 2 0 {name=l22 sig_type=std_logic lab=vgb}
T {5 kohm, 7 ns with the coupling cap} 420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 280 0 0 {name=CC1 model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
N 860 250 860 220 {lab=g1}
C {lab_pin.sym} 860 220 2 0 {name=l23 sig_type=std_logic lab=g1}
N 860 310 860 340 {lab=d1}
C {lab_pin.sym} 860 340 2 0 {name=l24 sig_type=std_logic lab=d1}
T {1.2 pF, four times the pair gate} 820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 280 0 0 {name=RB1 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1260 250 1260 220 {lab=g1}
C {lab_pin.sym} 1260 220 2 0 {name=l25 sig_type=std_logic lab=g1}
N 1260 310 1260 340 {lab=vgb}
C {lab_pin.sym} 1260 340 2 0 {name=l26 sig_type=std_logic lab=vgb}
T {5 kohm, 7 ns with the coupling cap} 1220 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 280 0 0 {name=CC2 model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
N 1660 250 1660 220 {lab=g2}
C {lab_pin.sym} 1660 220 2 0 {name=l27 sig_type=std_logic lab=g2}
N 1660 310 1660 340 {lab=d2}
C {lab_pin.sym} 1660 340 2 0 {name=l28 sig_type=std_logic lab=d2}
T {1.2 pF, four times the pair gate} 1620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 280 0 0 {name=RB2 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 250 2060 220 {lab=g2}
C {lab_pin.sym} 2060 220 2 0 {name=l29 sig_type=std_logic lab=g2}
N 2060 310 2060 340 {lab=vgb}
C {lab_pin.sym} 2060 340 2 0 {name=l30 sig_type=std_logic lab=vgb}
T {5 kohm, 7 ns with the coupling cap} 2020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2460 280 0 0 {name=CC3 model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
N 2460 250 2460 220 {lab=g3}
C {lab_pin.sym} 2460 220 2 0 {name=l31 sig_type=std_logic lab=g3}
N 2460 310 2460 340 {lab=d3}
C {lab_pin.sym} 2460 340 2 0 {name=l32 sig_type=std_logic lab=d3}
T {1.2 pF, four times the pair gate} 2420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 280 0 0 {name=RB3 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2860 250 2860 220 {lab=g3}
C {lab_pin.sym} 2860 220 2 0 {name=l33 sig_type=std_logic lab=g3}
N 2860 310 2860 340 {lab=vgb}
C {lab_pin.sym} 2860 340 2 0 {name=l34 sig_type=std_logic lab=vgb}
T {5 kohm, 7 ns with the coupling cap} 2820 360 0 0 0.2 0.2 {}
