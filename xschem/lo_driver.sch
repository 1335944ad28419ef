v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vddlo}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=in}
C {opin.sym} -200 -280 0 0 {name=p5 lab=out}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -400 0 0 {name=MH l=0.45u w=1200u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -370 880 -340 {lab=vdd_gated}
C {lab_pin.sym} 880 -340 2 0 {name=l9 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 840 -400 0 0 {name=l10 sig_type=std_logic lab=en_b}
N 880 -430 880 -460 {lab=vddlo}
C {lab_pin.sym} 880 -460 2 0 {name=l11 sig_type=std_logic lab=vddlo}
C {lab_pin.sym} 880 -400 2 0 {name=l12 sig_type=std_logic lab=vddlo}
T {about 20 mV drop at ss_1v14_m40} 820 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -400 0 0 {name=CD model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
N 1260 -430 1260 -460 {lab=vdd_gated}
C {lab_pin.sym} 1260 -460 2 0 {name=l13 sig_type=std_logic lab=vdd_gated}
N 1260 -370 1260 -340 {lab=vss}
C {lab_pin.sym} 1260 -340 2 0 {name=l14 sig_type=std_logic lab=vss}
T {holds ripple near 50 mV per edge} 1220 -320 0 0 0.2 0.2 {}
T {tapered chain} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=MP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -30 80 0 {lab=stage1}
C {lab_pin.sym} 80 0 2 0 {name=l15 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 40 -60 0 0 {name=l16 sig_type=std_logic lab=in}
N 80 -90 80 -120 {lab=vdd_gated}
C {lab_pin.sym} 80 -120 2 0 {name=l17 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 -60 2 0 {name=l18 sig_type=std_logic lab=vdd_gated}
T {p twice n for equal edges} 20 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -60 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -90 480 -120 {lab=stage1}
C {lab_pin.sym} 480 -120 2 0 {name=l19 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 440 -60 0 0 {name=l20 sig_type=std_logic lab=in}
N 480 -30 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -60 2 0 {name=l22 sig_type=std_logic lab=vss}
T {about 12 fF on the phase line, wide for matching} 420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -60 0 0 {name=MP2 l=0.13u w=16.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -30 880 0 {lab=stage2}
C {lab_pin.sym} 880 0 2 0 {name=l23 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 840 -60 0 0 {name=l24 sig_type=std_logic lab=stage1}
N 880 -90 880 -120 {lab=vdd_gated}
C {lab_pin.sym} 880 -120 2 0 {name=l25 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 880 -60 2 0 {name=l26 sig_type=std_logic lab=vdd_gated}
T {p twice n for equal edges} 820 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=MN2 l=0.13u w=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -90 1280 -120 {lab=stage2}
C {lab_pin.sym} 1280 -120 2 0 {name=l27 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1240 -60 0 0 {name=l28 sig_type=std_logic lab=stage1}
N 1280 -30 1280 0 {lab=vss}
C {lab_pin.sym} 1280 0 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -60 2 0 {name=l30 sig_type=std_logic lab=vss}
T {taper near two} 1220 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -60 0 0 {name=MP3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -30 1680 0 {lab=stage3}
C {lab_pin.sym} 1680 0 2 0 {name=l31 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1640 -60 0 0 {name=l32 sig_type=std_logic lab=stage2}
N 1680 -90 1680 -120 {lab=vdd_gated}
C {lab_pin.sym} 1680 -120 2 0 {name=l33 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 -60 2 0 {name=l34 sig_type=std_logic lab=vdd_gated}
T {sets the falling gate edge} 1620 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -60 0 0 {name=MN3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -90 2080 -120 {lab=stage3}
C {lab_pin.sym} 2080 -120 2 0 {name=l35 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2040 -60 0 0 {name=l36 sig_type=std_logic lab=stage2}
N 2080 -30 2080 0 {lab=vss}
C {lab_pin.sym} 2080 0 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -60 2 0 {name=l38 sig_type=std_logic lab=vss}
T {weak pull-down delays the rising gate edge,} 2020 20 0 0 0.2 0.2 {}
T {so adjacent windows leave a gap} 2020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -60 0 0 {name=MP4 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2480 -30 2480 0 {lab=out}
C {lab_pin.sym} 2480 0 2 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 2440 -60 0 0 {name=l40 sig_type=std_logic lab=stage3}
N 2480 -90 2480 -120 {lab=vdd_gated}
C {lab_pin.sym} 2480 -120 2 0 {name=l41 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 2480 -60 2 0 {name=l42 sig_type=std_logic lab=vdd_gated}
T {p twice n for equal edges} 2420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -60 0 0 {name=MN4 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 -90 2880 -120 {lab=out}
C {lab_pin.sym} 2880 -120 2 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 2840 -60 0 0 {name=l44 sig_type=std_logic lab=stage3}
N 2880 -30 2880 0 {lab=vss}
C {lab_pin.sym} 2880 0 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -60 2 0 {name=l46 sig_type=std_logic lab=vss}
T {gate edges near 30 ps at ss_1v14_m40} 2820 20 0 0 0.2 0.2 {}
T {wire loads} 0 470 0 0 0.3 0.3 {}
C {capa.sym} 60 560 0 0 {name=cw1 m=1 value=2f footprint=1206 device="wire load"}
N 60 530 60 500 {lab=stage1}
C {lab_pin.sym} 60 500 2 0 {name=l47 sig_type=std_logic lab=stage1}
N 60 590 60 620 {lab=vss}
C {lab_pin.sym} 60 620 2 0 {name=l48 sig_type=std_logic lab=vss}
T {short local net} 20 640 0 0 0.2 0.2 {}
C {capa.sym} 460 560 0 0 {name=cw2 m=1 value=3f footprint=1206 device="wire load"}
N 460 530 460 500 {lab=stage2}
C {lab_pin.sym} 460 500 2 0 {name=l49 sig_type=std_logic lab=stage2}
N 460 590 460 620 {lab=vss}
C {lab_pin.sym} 460 620 2 0 {name=l50 sig_type=std_logic lab=vss}
T {short local net} 420 640 0 0 0.2 0.2 {}
C {capa.sym} 860 560 0 0 {name=cw3 m=1 value=6f footprint=1206 device="wire load"}
N 860 530 860 500 {lab=stage3}
C {lab_pin.sym} 860 500 2 0 {name=l51 sig_type=std_logic lab=stage3}
N 860 590 860 620 {lab=vss}
C {lab_pin.sym} 860 620 2 0 {name=l52 sig_type=std_logic lab=vss}
T {spans the wide last stage} 820 640 0 0 0.2 0.2 {}
C {capa.sym} 1260 560 0 0 {name=cw4 m=1 value=20f footprint=1206 device="wire load"}
N 1260 530 1260 500 {lab=out}
C {lab_pin.sym} 1260 500 2 0 {name=l53 sig_type=std_logic lab=out}
N 1260 590 1260 620 {lab=vss}
C {lab_pin.sym} 1260 620 2 0 {name=l54 sig_type=std_logic lab=vss}
T {phase line to the switch pair} 1220 640 0 0 0.2 0.2 {}
