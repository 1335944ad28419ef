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
N 880 -370 880 -340 {lab=vdd_bias}
C {lab_pin.sym} 880 -340 2 0 {name=l9 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 840 -400 0 0 {name=l10 sig_type=std_logic lab=en_b}
N 880 -430 880 -460 {lab=vdda}
C {lab_pin.sym} 880 -460 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -400 2 0 {name=l12 sig_type=std_logic lab=vdda}
T {under 20 mV drop at ss_1v14_m40} 820 -320 0 0 0.2 0.2 {}
T {gatT {gate bias, a replica of the mixer switch} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -20 0 0 {name=MPD l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -50 80 -80 {lab=vdd_bias}
C {lab_pin.sym} 80 -80 2 0 {name=lMPDt sig_type=std_logic lab=vdd_bias}
N 80 10 80 40 {lab=cm}
C {lab_pin.sym} 80 40 2 0 {name=lMPDb sig_type=std_logic lab=cm}
C {lab_pin.sym} 40 -20 0 0 {name=lMPDg sig_type=std_logic lab=cm}
C {lab_pin.sym} 80 -20 2 0 {name=lMPDk sig_type=std_logic lab=vdda}
T {diode inverter as in the tia, L 0.5, trip point at the baseband common mode} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -20 0 0 {name=MND l=0.5u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -50 480 -80 {lab=cm}
C {lab_pin.sym} 480 -80 2 0 {name=lMNDt sig_type=std_logic lab=cm}
N 480 10 480 40 {lab=vss}
C {lab_pin.sym} 480 40 2 0 {name=lMNDb sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -20 0 0 {name=lMNDg sig_type=std_logic lab=cm}
C {lab_pin.sym} 480 -20 2 0 {name=lMNDk sig_type=std_logic lab=vss}
T {n/p above the tia ratio, it also sinks the replica current} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 -20 0 0 {name=RF w=1u l=18u model=rppd body=vss b=0 m=1 spiceprefix=X}
N 860 -50 860 -80 {lab=vdd_bias}
C {lab_pin.sym} 860 -80 2 0 {name=lRFt sig_type=std_logic lab=vdd_bias}
N 860 10 860 40 {lab=vr}
C {lab_pin.sym} 860 40 2 0 {name=lRFb sig_type=std_logic lab=vr}
T {4.7 kohm feed, 60 uA at tt, more with headroom at ff} 820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -20 0 0 {name=RS w=1u l=3u model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1260 -50 1260 -80 {lab=vr}
C {lab_pin.sym} 1260 -80 2 0 {name=lRSt sig_type=std_logic lab=vr}
N 1260 10 1260 40 {lab=vgb}
C {lab_pin.sym} 1260 40 2 0 {name=lRSb sig_type=std_logic lab=vgb}
T {the step below the replica gate, grows with headroom} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -20 0 0 {name=MR1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 -50 1680 -80 {lab=vgb}
C {lab_pin.sym} 1680 -80 2 0 {name=lMR1t sig_type=std_logic lab=vgb}
N 1680 10 1680 40 {lab=cm}
C {lab_pin.sym} 1680 40 2 0 {name=lMR1b sig_type=std_logic lab=cm}
C {lab_pin.sym} 1640 -20 0 0 {name=lMR1g sig_type=std_logic lab=vr}
C {lab_pin.sym} 1680 -20 2 0 {name=lMR1k sig_type=std_logic lab=vss}
T {one mixer switch, source at the baseband common mode} 1620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -20 0 0 {name=MR2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -50 2080 -80 {lab=vgb}
C {lab_pin.sym} 2080 -80 2 0 {name=lMR2t sig_type=std_logic lab=vgb}
N 2080 10 2080 40 {lab=cm}
C {lab_pin.sym} 2080 40 2 0 {name=lMR2b sig_type=std_logic lab=cm}
C {lab_pin.sym} 2040 -20 0 0 {name=lMR2g sig_type=std_logic lab=vr}
C {lab_pin.sym} 2080 -20 2 0 {name=lMR2k sig_type=std_logic lab=vss}
T {a second instance halves its mismatch} 2020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -20 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 -50 2480 -80 {lab=vgb}
C {lab_pin.sym} 2480 -80 2 0 {name=lMOFFt sig_type=std_logic lab=vgb}
N 2480 10 2480 40 {lab=vss}
C {lab_pin.sym} 2480 40 2 0 {name=lMOFFb sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -20 0 0 {name=lMOFFg sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2480 -20 2 0 {name=lMOFFk sig_type=std_logic lab=vss}
T {grounds vgb while en is low} 2420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 -20 0 0 {name=CV model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
N 2860 -50 2860 -80 {lab=vgb}
C {lab_pin.sym} 2860 -80 2 0 {name=lCVt sig_type=std_logic lab=vgb}
N 2860 10 2860 40 {lab=vss}
C {lab_pin.sym} 2860 40 2 0 {name=lCVb sig_type=std_logic lab=vss}
T {0.5 pF, quiets vgb} 2820 60 0 0 0.2 0.2 {}
ling} 0 190 0 0 0.3 0.3 {}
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
