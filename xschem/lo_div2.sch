v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vddlo}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=lo2x}
C {opin.sym} -200 -280 0 0 {name=p5 lab=i}
C {opin.sym} -200 -250 0 0 {name=p6 lab=ib}
C {opin.sym} -200 -220 0 0 {name=p7 lab=q}
C {opin.sym} -200 -190 0 0 {name=p8 lab=qb}
T {power gating} 0 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -400 0 0 {name=MPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -370 80 -340 {lab=en_b}
C {lab_pin.sym} 80 -340 2 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 40 -400 0 0 {name=l2 sig_type=std_logic lab=en}
N 80 -430 80 -460 {lab=vddlo}
C {lab_pin.sym} 80 -460 2 0 {name=l3 sig_type=std_logic lab=vddlo}
C {lab_pin.sym} 80 -400 2 0 {name=l4 sig_type=std_logic lab=vddlo}
T {slow header turn-off is harmless} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MNEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1260 -400 0 0 {name=CD model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
N 1260 -430 1260 -460 {lab=vdd_gated}
C {lab_pin.sym} 1260 -460 2 0 {name=l13 sig_type=std_logic lab=vdd_gated}
N 1260 -370 1260 -340 {lab=vss}
C {lab_pin.sym} 1260 -340 2 0 {name=l14 sig_type=std_logic lab=vss}
T {supplies the clock edges locally} 1220 -320 0 0 0.2 0.2 {}
T {reset delay} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 60 -60 0 0 {name=RD w=0.5u l=78u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 -90 60 -120 {lab=en}
C {lab_pin.sym} 60 -120 2 0 {name=l15 sig_type=std_logic lab=en}
N 60 -30 60 0 {lab=en_delayed}
C {lab_pin.sym} 60 0 2 0 {name=l16 sig_type=std_logic lab=en_delayed}
T {40 kohm with CR sets the delay} 20 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -60 0 0 {name=CR model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
N 460 -90 460 -120 {lab=en_delayed}
C {lab_pin.sym} 460 -120 2 0 {name=l17 sig_type=std_logic lab=en_delayed}
N 460 -30 460 0 {lab=vss}
C {lab_pin.sym} 460 0 2 0 {name=l18 sig_type=std_logic lab=vss}
T {about 300 fF, release a few ns after the header} 420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -60 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -30 880 0 {lab=reset}
C {lab_pin.sym} 880 0 2 0 {name=l19 sig_type=std_logic lab=reset}
C {lab_pin.sym} 840 -60 0 0 {name=l20 sig_type=std_logic lab=en_delayed}
N 880 -90 880 -120 {lab=vdd_gated}
C {lab_pin.sym} 880 -120 2 0 {name=l21 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 880 -60 2 0 {name=l22 sig_type=std_logic lab=vdd_gated}
T {p twice n} 820 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -90 1280 -120 {lab=reset}
C {lab_pin.sym} 1280 -120 2 0 {name=l23 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1240 -60 0 0 {name=l24 sig_type=std_logic lab=en_delayed}
N 1280 -30 1280 0 {lab=vss}
C {lab_pin.sym} 1280 0 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -60 2 0 {name=l26 sig_type=std_logic lab=vss}
T {slow input, small crowbar} 1220 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -60 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -30 1680 0 {lab=run}
C {lab_pin.sym} 1680 0 2 0 {name=l27 sig_type=std_logic lab=run}
C {lab_pin.sym} 1640 -60 0 0 {name=l28 sig_type=std_logic lab=reset}
N 1680 -90 1680 -120 {lab=vdd_gated}
C {lab_pin.sym} 1680 -120 2 0 {name=l29 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 -60 2 0 {name=l30 sig_type=std_logic lab=vdd_gated}
T {p twice n} 1620 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -60 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -90 2080 -120 {lab=run}
C {lab_pin.sym} 2080 -120 2 0 {name=l31 sig_type=std_logic lab=run}
C {lab_pin.sym} 2040 -60 0 0 {name=l32 sig_type=std_logic lab=reset}
N 2080 -30 2080 0 {lab=vss}
C {lab_pin.sym} 2080 0 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -60 2 0 {name=l34 sig_type=std_logic lab=vss}
T {drives one gate} 2020 20 0 0 0.2 0.2 {}
T {gated input} 0 190 0 0 0.3 0.3 {}
T {every timing width doubled to halve the threshold mismatch of the phase edges} 600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 280 0 0 {name=MPG1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 310 80 340 {lab=clock_in_b}
C {lab_pin.sym} 80 340 2 0 {name=l35 sig_type=std_logic lab=clock_in_b}
C {lab_pin.sym} 40 280 0 0 {name=l36 sig_type=std_logic lab=lo2x}
N 80 250 80 220 {lab=vdd_gated}
C {lab_pin.sym} 80 220 2 0 {name=l37 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 280 2 0 {name=l38 sig_type=std_logic lab=vdd_gated}
T {sets the clock duty cycle} 20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 280 0 0 {name=MPG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 310 480 340 {lab=clock_in_b}
C {lab_pin.sym} 480 340 2 0 {name=l39 sig_type=std_logic lab=clock_in_b}
C {lab_pin.sym} 440 280 0 0 {name=l40 sig_type=std_logic lab=run}
N 480 250 480 220 {lab=vdd_gated}
C {lab_pin.sym} 480 220 2 0 {name=l41 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 480 280 2 0 {name=l42 sig_type=std_logic lab=vdd_gated}
T {static gating input} 420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 280 0 0 {name=MNG1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 250 880 220 {lab=clock_in_b}
C {lab_pin.sym} 880 220 2 0 {name=l43 sig_type=std_logic lab=clock_in_b}
C {lab_pin.sym} 840 280 0 0 {name=l44 sig_type=std_logic lab=lo2x}
N 880 310 880 340 {lab=gate_stack}
C {lab_pin.sym} 880 340 2 0 {name=l45 sig_type=std_logic lab=gate_stack}
C {lab_pin.sym} 880 280 2 0 {name=l46 sig_type=std_logic lab=vss}
T {stack matches the pull-up} 820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=MNG2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 250 1280 220 {lab=gate_stack}
C {lab_pin.sym} 1280 220 2 0 {name=l47 sig_type=std_logic lab=gate_stack}
C {lab_pin.sym} 1240 280 0 0 {name=l48 sig_type=std_logic lab=run}
N 1280 310 1280 340 {lab=vss}
C {lab_pin.sym} 1280 340 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 280 2 0 {name=l50 sig_type=std_logic lab=vss}
T {stack matches the pull-up} 1220 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 280 0 0 {name=MPG3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 310 1680 340 {lab=clock_in}
C {lab_pin.sym} 1680 340 2 0 {name=l51 sig_type=std_logic lab=clock_in}
C {lab_pin.sym} 1640 280 0 0 {name=l52 sig_type=std_logic lab=clock_in_b}
N 1680 250 1680 220 {lab=vdd_gated}
C {lab_pin.sym} 1680 220 2 0 {name=l53 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 280 2 0 {name=l54 sig_type=std_logic lab=vdd_gated}
T {p twice n} 1620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 280 0 0 {name=MNG3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 250 2080 220 {lab=clock_in}
C {lab_pin.sym} 2080 220 2 0 {name=l55 sig_type=std_logic lab=clock_in}
C {lab_pin.sym} 2040 280 0 0 {name=l56 sig_type=std_logic lab=clock_in_b}
N 2080 310 2080 340 {lab=vss}
C {lab_pin.sym} 2080 340 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 280 2 0 {name=l58 sig_type=std_logic lab=vss}
T {restores the edge} 2020 360 0 0 0.2 0.2 {}
T {clock splitter} 0 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 620 0 0 {name=MPA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 650 80 680 {lab=split_a}
C {lab_pin.sym} 80 680 2 0 {name=l59 sig_type=std_logic lab=split_a}
C {lab_pin.sym} 40 620 0 0 {name=l60 sig_type=std_logic lab=clock_in}
N 80 590 80 560 {lab=vdd_gated}
C {lab_pin.sym} 80 560 2 0 {name=l61 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 620 2 0 {name=l62 sig_type=std_logic lab=vdd_gated}
T {p twice n} 20 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 620 0 0 {name=MNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 590 480 560 {lab=split_a}
C {lab_pin.sym} 480 560 2 0 {name=l63 sig_type=std_logic lab=split_a}
C {lab_pin.sym} 440 620 0 0 {name=l64 sig_type=std_logic lab=clock_in}
N 480 650 480 680 {lab=vss}
C {lab_pin.sym} 480 680 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 620 2 0 {name=l66 sig_type=std_logic lab=vss}
T {matches the pass gate} 420 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 620 0 0 {name=MPA2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 650 880 680 {lab=clk}
C {lab_pin.sym} 880 680 2 0 {name=l67 sig_type=std_logic lab=clk}
C {lab_pin.sym} 840 620 0 0 {name=l68 sig_type=std_logic lab=split_a}
N 880 590 880 560 {lab=vdd_gated}
C {lab_pin.sym} 880 560 2 0 {name=l69 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 880 620 2 0 {name=l70 sig_type=std_logic lab=vdd_gated}
T {p twice n} 820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 620 0 0 {name=MNA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 590 1280 560 {lab=clk}
C {lab_pin.sym} 1280 560 2 0 {name=l71 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 620 0 0 {name=l72 sig_type=std_logic lab=split_a}
N 1280 650 1280 680 {lab=vss}
C {lab_pin.sym} 1280 680 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 620 2 0 {name=l74 sig_type=std_logic lab=vss}
T {drives both latches} 1220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 620 0 0 {name=MNT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 590 1680 560 {lab=split_b}
C {lab_pin.sym} 1680 560 2 0 {name=l75 sig_type=std_logic lab=split_b}
C {lab_pin.sym} 1640 620 0 0 {name=l76 sig_type=std_logic lab=vdd_gated}
N 1680 650 1680 680 {lab=clock_in}
C {lab_pin.sym} 1680 680 2 0 {name=l77 sig_type=std_logic lab=clock_in}
C {lab_pin.sym} 1680 620 2 0 {name=l78 sig_type=std_logic lab=vss}
T {pass gate delay near one inverter} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 620 0 0 {name=MPT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 650 2080 680 {lab=split_b}
C {lab_pin.sym} 2080 680 2 0 {name=l79 sig_type=std_logic lab=split_b}
C {lab_pin.sym} 2040 620 0 0 {name=l80 sig_type=std_logic lab=vss}
N 2080 590 2080 560 {lab=clock_in}
C {lab_pin.sym} 2080 560 2 0 {name=l81 sig_type=std_logic lab=clock_in}
C {lab_pin.sym} 2080 620 2 0 {name=l82 sig_type=std_logic lab=vdd_gated}
T {pass gate delay near one inverter} 2020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 620 0 0 {name=MPB2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2480 650 2480 680 {lab=clkb}
C {lab_pin.sym} 2480 680 2 0 {name=l83 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2440 620 0 0 {name=l84 sig_type=std_logic lab=split_b}
N 2480 590 2480 560 {lab=vdd_gated}
C {lab_pin.sym} 2480 560 2 0 {name=l85 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 2480 620 2 0 {name=l86 sig_type=std_logic lab=vdd_gated}
T {p twice n} 2420 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 620 0 0 {name=MNB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 590 2880 560 {lab=clkb}
C {lab_pin.sym} 2880 560 2 0 {name=l87 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2840 620 0 0 {name=l88 sig_type=std_logic lab=split_b}
N 2880 650 2880 680 {lab=vss}
C {lab_pin.sym} 2880 680 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 620 2 0 {name=l90 sig_type=std_logic lab=vss}
T {drives both latches} 2820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 900 0 0 {name=MPX1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 930 80 960 {lab=clkb}
C {lab_pin.sym} 80 960 2 0 {name=l91 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 40 900 0 0 {name=l92 sig_type=std_logic lab=clk}
N 80 870 80 840 {lab=vdd_gated}
C {lab_pin.sym} 80 840 2 0 {name=l93 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 900 2 0 {name=l94 sig_type=std_logic lab=vdd_gated}
T {weak, p twice n} 20 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=MNX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 870 480 840 {lab=clkb}
C {lab_pin.sym} 480 840 2 0 {name=l95 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 900 0 0 {name=l96 sig_type=std_logic lab=clk}
N 480 930 480 960 {lab=vss}
C {lab_pin.sym} 480 960 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 900 2 0 {name=l98 sig_type=std_logic lab=vss}
T {weak, aligns the clock pair} 420 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 900 0 0 {name=MPX2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 930 880 960 {lab=clk}
C {lab_pin.sym} 880 960 2 0 {name=l99 sig_type=std_logic lab=clk}
C {lab_pin.sym} 840 900 0 0 {name=l100 sig_type=std_logic lab=clkb}
N 880 870 880 840 {lab=vdd_gated}
C {lab_pin.sym} 880 840 2 0 {name=l101 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 880 900 2 0 {name=l102 sig_type=std_logic lab=vdd_gated}
T {weak, p twice n} 820 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=MNX2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 870 1280 840 {lab=clk}
C {lab_pin.sym} 1280 840 2 0 {name=l103 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 900 0 0 {name=l104 sig_type=std_logic lab=clkb}
N 1280 930 1280 960 {lab=vss}
C {lab_pin.sym} 1280 960 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 900 2 0 {name=l106 sig_type=std_logic lab=vss}
T {weak, aligns the clock pair} 1220 980 0 0 0.2 0.2 {}
T {master latch} 0 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1240 0 0 {name=MPIMD l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 1270 80 1300 {lab=master_q_up}
C {lab_pin.sym} 80 1300 2 0 {name=l107 sig_type=std_logic lab=master_q_up}
C {lab_pin.sym} 40 1240 0 0 {name=l108 sig_type=std_logic lab=slave_q}
N 80 1210 80 1180 {lab=vdd_gated}
C {lab_pin.sym} 80 1180 2 0 {name=l109 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 1240 2 0 {name=l110 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 20 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1240 0 0 {name=MPCMD l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 1270 480 1300 {lab=master_q}
C {lab_pin.sym} 480 1300 2 0 {name=l111 sig_type=std_logic lab=master_q}
C {lab_pin.sym} 440 1240 0 0 {name=l112 sig_type=std_logic lab=clkb}
N 480 1210 480 1180 {lab=master_q_up}
C {lab_pin.sym} 480 1180 2 0 {name=l113 sig_type=std_logic lab=master_q_up}
C {lab_pin.sym} 480 1240 2 0 {name=l114 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 420 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1240 0 0 {name=MNCMD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 1210 880 1180 {lab=master_q}
C {lab_pin.sym} 880 1180 2 0 {name=l115 sig_type=std_logic lab=master_q}
C {lab_pin.sym} 840 1240 0 0 {name=l116 sig_type=std_logic lab=clk}
N 880 1270 880 1300 {lab=master_q_down}
C {lab_pin.sym} 880 1300 2 0 {name=l117 sig_type=std_logic lab=master_q_down}
C {lab_pin.sym} 880 1240 2 0 {name=l118 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 820 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1240 0 0 {name=MNIMD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 1210 1280 1180 {lab=master_q_down}
C {lab_pin.sym} 1280 1180 2 0 {name=l119 sig_type=std_logic lab=master_q_down}
C {lab_pin.sym} 1240 1240 0 0 {name=l120 sig_type=std_logic lab=slave_q}
N 1280 1270 1280 1300 {lab=vss}
C {lab_pin.sym} 1280 1300 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1240 2 0 {name=l122 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 1220 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1240 0 0 {name=MPIMDB l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 1270 1680 1300 {lab=master_qb_up}
C {lab_pin.sym} 1680 1300 2 0 {name=l123 sig_type=std_logic lab=master_qb_up}
C {lab_pin.sym} 1640 1240 0 0 {name=l124 sig_type=std_logic lab=slave_qb}
N 1680 1210 1680 1180 {lab=vdd_gated}
C {lab_pin.sym} 1680 1180 2 0 {name=l125 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 1240 2 0 {name=l126 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 1620 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1240 0 0 {name=MPCMDB l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 1270 2080 1300 {lab=master_qb}
C {lab_pin.sym} 2080 1300 2 0 {name=l127 sig_type=std_logic lab=master_qb}
C {lab_pin.sym} 2040 1240 0 0 {name=l128 sig_type=std_logic lab=clkb}
N 2080 1210 2080 1180 {lab=master_qb_up}
C {lab_pin.sym} 2080 1180 2 0 {name=l129 sig_type=std_logic lab=master_qb_up}
C {lab_pin.sym} 2080 1240 2 0 {name=l130 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 2020 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1240 0 0 {name=MNCMDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 1210 2480 1180 {lab=master_qb}
C {lab_pin.sym} 2480 1180 2 0 {name=l131 sig_type=std_logic lab=master_qb}
C {lab_pin.sym} 2440 1240 0 0 {name=l132 sig_type=std_logic lab=clk}
N 2480 1270 2480 1300 {lab=master_qb_down}
C {lab_pin.sym} 2480 1300 2 0 {name=l133 sig_type=std_logic lab=master_qb_down}
C {lab_pin.sym} 2480 1240 2 0 {name=l134 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 2420 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1240 0 0 {name=MNIMDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 1210 2880 1180 {lab=master_qb_down}
C {lab_pin.sym} 2880 1180 2 0 {name=l135 sig_type=std_logic lab=master_qb_down}
C {lab_pin.sym} 2840 1240 0 0 {name=l136 sig_type=std_logic lab=slave_qb}
N 2880 1270 2880 1300 {lab=vss}
C {lab_pin.sym} 2880 1300 2 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1240 2 0 {name=l138 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 2820 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1520 0 0 {name=MPIMK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 1550 80 1580 {lab=master_q_hold_up}
C {lab_pin.sym} 80 1580 2 0 {name=l139 sig_type=std_logic lab=master_q_hold_up}
C {lab_pin.sym} 40 1520 0 0 {name=l140 sig_type=std_logic lab=master_qb}
N 80 1490 80 1460 {lab=vdd_gated}
C {lab_pin.sym} 80 1460 2 0 {name=l141 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 1520 2 0 {name=l142 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 20 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1520 0 0 {name=MPCMK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 1550 480 1580 {lab=master_q}
C {lab_pin.sym} 480 1580 2 0 {name=l143 sig_type=std_logic lab=master_q}
C {lab_pin.sym} 440 1520 0 0 {name=l144 sig_type=std_logic lab=clk}
N 480 1490 480 1460 {lab=master_q_hold_up}
C {lab_pin.sym} 480 1460 2 0 {name=l145 sig_type=std_logic lab=master_q_hold_up}
C {lab_pin.sym} 480 1520 2 0 {name=l146 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 420 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1520 0 0 {name=MNCMK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 1490 880 1460 {lab=master_q}
C {lab_pin.sym} 880 1460 2 0 {name=l147 sig_type=std_logic lab=master_q}
C {lab_pin.sym} 840 1520 0 0 {name=l148 sig_type=std_logic lab=clkb}
N 880 1550 880 1580 {lab=master_q_hold_down}
C {lab_pin.sym} 880 1580 2 0 {name=l149 sig_type=std_logic lab=master_q_hold_down}
C {lab_pin.sym} 880 1520 2 0 {name=l150 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 820 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1520 0 0 {name=MNIMK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 1490 1280 1460 {lab=master_q_hold_down}
C {lab_pin.sym} 1280 1460 2 0 {name=l151 sig_type=std_logic lab=master_q_hold_down}
C {lab_pin.sym} 1240 1520 0 0 {name=l152 sig_type=std_logic lab=master_qb}
N 1280 1550 1280 1580 {lab=vss}
C {lab_pin.sym} 1280 1580 2 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1520 2 0 {name=l154 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 1220 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1520 0 0 {name=MPIMKB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 1550 1680 1580 {lab=master_qb_hold_up}
C {lab_pin.sym} 1680 1580 2 0 {name=l155 sig_type=std_logic lab=master_qb_hold_up}
C {lab_pin.sym} 1640 1520 0 0 {name=l156 sig_type=std_logic lab=master_q}
N 1680 1490 1680 1460 {lab=vdd_gated}
C {lab_pin.sym} 1680 1460 2 0 {name=l157 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 1520 2 0 {name=l158 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 1620 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1520 0 0 {name=MPCMKB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 1550 2080 1580 {lab=master_qb}
C {lab_pin.sym} 2080 1580 2 0 {name=l159 sig_type=std_logic lab=master_qb}
C {lab_pin.sym} 2040 1520 0 0 {name=l160 sig_type=std_logic lab=clk}
N 2080 1490 2080 1460 {lab=master_qb_hold_up}
C {lab_pin.sym} 2080 1460 2 0 {name=l161 sig_type=std_logic lab=master_qb_hold_up}
C {lab_pin.sym} 2080 1520 2 0 {name=l162 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 2020 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1520 0 0 {name=MNCMKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 1490 2480 1460 {lab=master_qb}
C {lab_pin.sym} 2480 1460 2 0 {name=l163 sig_type=std_logic lab=master_qb}
C {lab_pin.sym} 2440 1520 0 0 {name=l164 sig_type=std_logic lab=clkb}
N 2480 1550 2480 1580 {lab=master_qb_hold_down}
C {lab_pin.sym} 2480 1580 2 0 {name=l165 sig_type=std_logic lab=master_qb_hold_down}
C {lab_pin.sym} 2480 1520 2 0 {name=l166 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 2420 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1520 0 0 {name=MNIMKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 1490 2880 1460 {lab=master_qb_hold_down}
C {lab_pin.sym} 2880 1460 2 0 {name=l167 sig_type=std_logic lab=master_qb_hold_down}
C {lab_pin.sym} 2840 1520 0 0 {name=l168 sig_type=std_logic lab=master_q}
N 2880 1550 2880 1580 {lab=vss}
C {lab_pin.sym} 2880 1580 2 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1520 2 0 {name=l170 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 2820 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1800 0 0 {name=MNRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 1770 80 1740 {lab=master_q}
C {lab_pin.sym} 80 1740 2 0 {name=l171 sig_type=std_logic lab=master_q}
C {lab_pin.sym} 40 1800 0 0 {name=l172 sig_type=std_logic lab=reset}
N 80 1830 80 1860 {lab=vss}
C {lab_pin.sym} 80 1860 2 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1800 2 0 {name=l174 sig_type=std_logic lab=vss}
T {overrides the keeper} 20 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1800 0 0 {name=MPRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 1830 480 1860 {lab=master_qb}
C {lab_pin.sym} 480 1860 2 0 {name=l175 sig_type=std_logic lab=master_qb}
C {lab_pin.sym} 440 1800 0 0 {name=l176 sig_type=std_logic lab=run}
N 480 1770 480 1740 {lab=vdd_gated}
C {lab_pin.sym} 480 1740 2 0 {name=l177 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 480 1800 2 0 {name=l178 sig_type=std_logic lab=vdd_gated}
T {overrides the keeper} 420 1880 0 0 0.2 0.2 {}
T {slave latch} 0 2050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2140 0 0 {name=MPISD l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 2170 80 2200 {lab=slave_q_up}
C {lab_pin.sym} 80 2200 2 0 {name=l179 sig_type=std_logic lab=slave_q_up}
C {lab_pin.sym} 40 2140 0 0 {name=l180 sig_type=std_logic lab=master_qb}
N 80 2110 80 2080 {lab=vdd_gated}
C {lab_pin.sym} 80 2080 2 0 {name=l181 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 2140 2 0 {name=l182 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 20 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2140 0 0 {name=MPCSD l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 2170 480 2200 {lab=slave_q}
C {lab_pin.sym} 480 2200 2 0 {name=l183 sig_type=std_logic lab=slave_q}
C {lab_pin.sym} 440 2140 0 0 {name=l184 sig_type=std_logic lab=clk}
N 480 2110 480 2080 {lab=slave_q_up}
C {lab_pin.sym} 480 2080 2 0 {name=l185 sig_type=std_logic lab=slave_q_up}
C {lab_pin.sym} 480 2140 2 0 {name=l186 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 420 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2140 0 0 {name=MNCSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 2110 880 2080 {lab=slave_q}
C {lab_pin.sym} 880 2080 2 0 {name=l187 sig_type=std_logic lab=slave_q}
C {lab_pin.sym} 840 2140 0 0 {name=l188 sig_type=std_logic lab=clkb}
N 880 2170 880 2200 {lab=slave_q_down}
C {lab_pin.sym} 880 2200 2 0 {name=l189 sig_type=std_logic lab=slave_q_down}
C {lab_pin.sym} 880 2140 2 0 {name=l190 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 820 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2140 0 0 {name=MNISD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 2110 1280 2080 {lab=slave_q_down}
C {lab_pin.sym} 1280 2080 2 0 {name=l191 sig_type=std_logic lab=slave_q_down}
C {lab_pin.sym} 1240 2140 0 0 {name=l192 sig_type=std_logic lab=master_qb}
N 1280 2170 1280 2200 {lab=vss}
C {lab_pin.sym} 1280 2200 2 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2140 2 0 {name=l194 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 1220 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 2140 0 0 {name=MPISDB l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 2170 1680 2200 {lab=slave_qb_up}
C {lab_pin.sym} 1680 2200 2 0 {name=l195 sig_type=std_logic lab=slave_qb_up}
C {lab_pin.sym} 1640 2140 0 0 {name=l196 sig_type=std_logic lab=master_q}
N 1680 2110 1680 2080 {lab=vdd_gated}
C {lab_pin.sym} 1680 2080 2 0 {name=l197 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 2140 2 0 {name=l198 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 1620 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2140 0 0 {name=MPCSDB l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 2170 2080 2200 {lab=slave_qb}
C {lab_pin.sym} 2080 2200 2 0 {name=l199 sig_type=std_logic lab=slave_qb}
C {lab_pin.sym} 2040 2140 0 0 {name=l200 sig_type=std_logic lab=clk}
N 2080 2110 2080 2080 {lab=slave_qb_up}
C {lab_pin.sym} 2080 2080 2 0 {name=l201 sig_type=std_logic lab=slave_qb_up}
C {lab_pin.sym} 2080 2140 2 0 {name=l202 sig_type=std_logic lab=vdd_gated}
T {rise matches the fall} 2020 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 2140 0 0 {name=MNCSDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 2110 2480 2080 {lab=slave_qb}
C {lab_pin.sym} 2480 2080 2 0 {name=l203 sig_type=std_logic lab=slave_qb}
C {lab_pin.sym} 2440 2140 0 0 {name=l204 sig_type=std_logic lab=clkb}
N 2480 2170 2480 2200 {lab=slave_qb_down}
C {lab_pin.sym} 2480 2200 2 0 {name=l205 sig_type=std_logic lab=slave_qb_down}
C {lab_pin.sym} 2480 2140 2 0 {name=l206 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 2420 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2140 0 0 {name=MNISDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 2110 2880 2080 {lab=slave_qb_down}
C {lab_pin.sym} 2880 2080 2 0 {name=l207 sig_type=std_logic lab=slave_qb_down}
C {lab_pin.sym} 2840 2140 0 0 {name=l208 sig_type=std_logic lab=master_q}
N 2880 2170 2880 2200 {lab=vss}
C {lab_pin.sym} 2880 2200 2 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 2140 2 0 {name=l210 sig_type=std_logic lab=vss}
T {toggles at 2.3 GHz at ss_1v14_m40} 2820 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2420 0 0 {name=MPISK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 2450 80 2480 {lab=slave_q_hold_up}
C {lab_pin.sym} 80 2480 2 0 {name=l211 sig_type=std_logic lab=slave_q_hold_up}
C {lab_pin.sym} 40 2420 0 0 {name=l212 sig_type=std_logic lab=slave_qb}
N 80 2390 80 2360 {lab=vdd_gated}
C {lab_pin.sym} 80 2360 2 0 {name=l213 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 2420 2 0 {name=l214 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 20 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2420 0 0 {name=MPCSK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 2450 480 2480 {lab=slave_q}
C {lab_pin.sym} 480 2480 2 0 {name=l215 sig_type=std_logic lab=slave_q}
C {lab_pin.sym} 440 2420 0 0 {name=l216 sig_type=std_logic lab=clkb}
N 480 2390 480 2360 {lab=slave_q_hold_up}
C {lab_pin.sym} 480 2360 2 0 {name=l217 sig_type=std_logic lab=slave_q_hold_up}
C {lab_pin.sym} 480 2420 2 0 {name=l218 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 420 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2420 0 0 {name=MNCSK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 2390 880 2360 {lab=slave_q}
C {lab_pin.sym} 880 2360 2 0 {name=l219 sig_type=std_logic lab=slave_q}
C {lab_pin.sym} 840 2420 0 0 {name=l220 sig_type=std_logic lab=clk}
N 880 2450 880 2480 {lab=slave_q_hold_down}
C {lab_pin.sym} 880 2480 2 0 {name=l221 sig_type=std_logic lab=slave_q_hold_down}
C {lab_pin.sym} 880 2420 2 0 {name=l222 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 820 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2420 0 0 {name=MNISK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 2390 1280 2360 {lab=slave_q_hold_down}
C {lab_pin.sym} 1280 2360 2 0 {name=l223 sig_type=std_logic lab=slave_q_hold_down}
C {lab_pin.sym} 1240 2420 0 0 {name=l224 sig_type=std_logic lab=slave_qb}
N 1280 2450 1280 2480 {lab=vss}
C {lab_pin.sym} 1280 2480 2 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2420 2 0 {name=l226 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 1220 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 2420 0 0 {name=MPISKB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 2450 1680 2480 {lab=slave_qb_hold_up}
C {lab_pin.sym} 1680 2480 2 0 {name=l227 sig_type=std_logic lab=slave_qb_hold_up}
C {lab_pin.sym} 1640 2420 0 0 {name=l228 sig_type=std_logic lab=slave_q}
N 1680 2390 1680 2360 {lab=vdd_gated}
C {lab_pin.sym} 1680 2360 2 0 {name=l229 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 2420 2 0 {name=l230 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 1620 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2420 0 0 {name=MPCSKB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 2450 2080 2480 {lab=slave_qb}
C {lab_pin.sym} 2080 2480 2 0 {name=l231 sig_type=std_logic lab=slave_qb}
C {lab_pin.sym} 2040 2420 0 0 {name=l232 sig_type=std_logic lab=clkb}
N 2080 2390 2080 2360 {lab=slave_qb_hold_up}
C {lab_pin.sym} 2080 2360 2 0 {name=l233 sig_type=std_logic lab=slave_qb_hold_up}
C {lab_pin.sym} 2080 2420 2 0 {name=l234 sig_type=std_logic lab=vdd_gated}
T {keeper, holds while opaque} 2020 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 2420 0 0 {name=MNCSKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 2390 2480 2360 {lab=slave_qb}
C {lab_pin.sym} 2480 2360 2 0 {name=l235 sig_type=std_logic lab=slave_qb}
C {lab_pin.sym} 2440 2420 0 0 {name=l236 sig_type=std_logic lab=clk}
N 2480 2450 2480 2480 {lab=slave_qb_hold_down}
C {lab_pin.sym} 2480 2480 2 0 {name=l237 sig_type=std_logic lab=slave_qb_hold_down}
C {lab_pin.sym} 2480 2420 2 0 {name=l238 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 2420 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2420 0 0 {name=MNISKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 2390 2880 2360 {lab=slave_qb_hold_down}
C {lab_pin.sym} 2880 2360 2 0 {name=l239 sig_type=std_logic lab=slave_qb_hold_down}
C {lab_pin.sym} 2840 2420 0 0 {name=l240 sig_type=std_logic lab=slave_q}
N 2880 2450 2880 2480 {lab=vss}
C {lab_pin.sym} 2880 2480 2 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 2420 2 0 {name=l242 sig_type=std_logic lab=vss}
T {keeper, holds while opaque} 2820 2500 0 0 0.2 0.2 {}
T {output buffers} 0 2950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3040 0 0 {name=MPOI l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 3070 80 3100 {lab=i}
C {lab_pin.sym} 80 3100 2 0 {name=l243 sig_type=std_logic lab=i}
C {lab_pin.sym} 40 3040 0 0 {name=l244 sig_type=std_logic lab=master_qb}
N 80 3010 80 2980 {lab=vdd_gated}
C {lab_pin.sym} 80 2980 2 0 {name=l245 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 3040 2 0 {name=l246 sig_type=std_logic lab=vdd_gated}
T {weaker p, aligns i and ib} 20 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3040 0 0 {name=MNOI l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 3010 480 2980 {lab=i}
C {lab_pin.sym} 480 2980 2 0 {name=l247 sig_type=std_logic lab=i}
C {lab_pin.sym} 440 3040 0 0 {name=l248 sig_type=std_logic lab=master_qb}
N 480 3070 480 3100 {lab=vss}
C {lab_pin.sym} 480 3100 2 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3040 2 0 {name=l250 sig_type=std_logic lab=vss}
T {drives two phase gates} 420 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3040 0 0 {name=MPOIB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 3070 880 3100 {lab=ib}
C {lab_pin.sym} 880 3100 2 0 {name=l251 sig_type=std_logic lab=ib}
C {lab_pin.sym} 840 3040 0 0 {name=l252 sig_type=std_logic lab=master_q}
N 880 3010 880 2980 {lab=vdd_gated}
C {lab_pin.sym} 880 2980 2 0 {name=l253 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 880 3040 2 0 {name=l254 sig_type=std_logic lab=vdd_gated}
T {weaker p, aligns i and ib} 820 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3040 0 0 {name=MNOIB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 3010 1280 2980 {lab=ib}
C {lab_pin.sym} 1280 2980 2 0 {name=l255 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1240 3040 0 0 {name=l256 sig_type=std_logic lab=master_q}
N 1280 3070 1280 3100 {lab=vss}
C {lab_pin.sym} 1280 3100 2 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3040 2 0 {name=l258 sig_type=std_logic lab=vss}
T {drives two phase gates} 1220 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 3040 0 0 {name=MPOQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 3070 1680 3100 {lab=q}
C {lab_pin.sym} 1680 3100 2 0 {name=l259 sig_type=std_logic lab=q}
C {lab_pin.sym} 1640 3040 0 0 {name=l260 sig_type=std_logic lab=slave_qb}
N 1680 3010 1680 2980 {lab=vdd_gated}
C {lab_pin.sym} 1680 2980 2 0 {name=l261 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 3040 2 0 {name=l262 sig_type=std_logic lab=vdd_gated}
T {weaker p, aligns i and ib} 1620 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 3040 0 0 {name=MNOQ l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 3010 2080 2980 {lab=q}
C {lab_pin.sym} 2080 2980 2 0 {name=l263 sig_type=std_logic lab=q}
C {lab_pin.sym} 2040 3040 0 0 {name=l264 sig_type=std_logic lab=slave_qb}
N 2080 3070 2080 3100 {lab=vss}
C {lab_pin.sym} 2080 3100 2 0 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 3040 2 0 {name=l266 sig_type=std_logic lab=vss}
T {drives two phase gates} 2020 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 3040 0 0 {name=MPOQB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2480 3070 2480 3100 {lab=qb}
C {lab_pin.sym} 2480 3100 2 0 {name=l267 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2440 3040 0 0 {name=l268 sig_type=std_logic lab=slave_q}
N 2480 3010 2480 2980 {lab=vdd_gated}
C {lab_pin.sym} 2480 2980 2 0 {name=l269 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 2480 3040 2 0 {name=l270 sig_type=std_logic lab=vdd_gated}
T {weaker p, aligns i and ib} 2420 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 3040 0 0 {name=MNOQB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 3010 2880 2980 {lab=qb}
C {lab_pin.sym} 2880 2980 2 0 {name=l271 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2840 3040 0 0 {name=l272 sig_type=std_logic lab=slave_q}
N 2880 3070 2880 3100 {lab=vss}
C {lab_pin.sym} 2880 3100 2 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 3040 2 0 {name=l274 sig_type=std_logic lab=vss}
T {drives two phase gates} 2820 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3320 0 0 {name=MPXI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 3350 80 3380 {lab=ib}
C {lab_pin.sym} 80 3380 2 0 {name=l275 sig_type=std_logic lab=ib}
C {lab_pin.sym} 40 3320 0 0 {name=l276 sig_type=std_logic lab=i}
N 80 3290 80 3260 {lab=vdd_gated}
C {lab_pin.sym} 80 3260 2 0 {name=l277 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 80 3320 2 0 {name=l278 sig_type=std_logic lab=vdd_gated}
T {weak, p twice n} 20 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3320 0 0 {name=MNXI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 3290 480 3260 {lab=ib}
C {lab_pin.sym} 480 3260 2 0 {name=l279 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 3320 0 0 {name=l280 sig_type=std_logic lab=i}
N 480 3350 480 3380 {lab=vss}
C {lab_pin.sym} 480 3380 2 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3320 2 0 {name=l282 sig_type=std_logic lab=vss}
T {weak, aligns the i pair crossing} 420 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3320 0 0 {name=MPXIB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 3350 880 3380 {lab=i}
C {lab_pin.sym} 880 3380 2 0 {name=l283 sig_type=std_logic lab=i}
C {lab_pin.sym} 840 3320 0 0 {name=l284 sig_type=std_logic lab=ib}
N 880 3290 880 3260 {lab=vdd_gated}
C {lab_pin.sym} 880 3260 2 0 {name=l285 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 880 3320 2 0 {name=l286 sig_type=std_logic lab=vdd_gated}
T {weak, p twice n} 820 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3320 0 0 {name=MNXIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 3290 1280 3260 {lab=i}
C {lab_pin.sym} 1280 3260 2 0 {name=l287 sig_type=std_logic lab=i}
C {lab_pin.sym} 1240 3320 0 0 {name=l288 sig_type=std_logic lab=ib}
N 1280 3350 1280 3380 {lab=vss}
C {lab_pin.sym} 1280 3380 2 0 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3320 2 0 {name=l290 sig_type=std_logic lab=vss}
T {weak, aligns the i pair crossing} 1220 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 3320 0 0 {name=MPXQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 3350 1680 3380 {lab=qb}
C {lab_pin.sym} 1680 3380 2 0 {name=l291 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1640 3320 0 0 {name=l292 sig_type=std_logic lab=q}
N 1680 3290 1680 3260 {lab=vdd_gated}
C {lab_pin.sym} 1680 3260 2 0 {name=l293 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 1680 3320 2 0 {name=l294 sig_type=std_logic lab=vdd_gated}
T {weak, p twice n} 1620 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 3320 0 0 {name=MNXQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 3290 2080 3260 {lab=qb}
C {lab_pin.sym} 2080 3260 2 0 {name=l295 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2040 3320 0 0 {name=l296 sig_type=std_logic lab=q}
N 2080 3350 2080 3380 {lab=vss}
C {lab_pin.sym} 2080 3380 2 0 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 3320 2 0 {name=l298 sig_type=std_logic lab=vss}
T {weak, aligns the q pair crossing} 2020 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 3320 0 0 {name=MPXQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2480 3350 2480 3380 {lab=q}
C {lab_pin.sym} 2480 3380 2 0 {name=l299 sig_type=std_logic lab=q}
C {lab_pin.sym} 2440 3320 0 0 {name=l300 sig_type=std_logic lab=qb}
N 2480 3290 2480 3260 {lab=vdd_gated}
C {lab_pin.sym} 2480 3260 2 0 {name=l301 sig_type=std_logic lab=vdd_gated}
C {lab_pin.sym} 2480 3320 2 0 {name=l302 sig_type=std_logic lab=vdd_gated}
T {weak, p twice n} 2420 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 3320 0 0 {name=MNXQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 3290 2880 3260 {lab=q}
C {lab_pin.sym} 2880 3260 2 0 {name=l303 sig_type=std_logic lab=q}
C {lab_pin.sym} 2840 3320 0 0 {name=l304 sig_type=std_logic lab=qb}
N 2880 3350 2880 3380 {lab=vss}
C {lab_pin.sym} 2880 3380 2 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 3320 2 0 {name=l306 sig_type=std_logic lab=vss}
T {weak, aligns the q pair crossing} 2820 3400 0 0 0.2 0.2 {}
T {wire loads} 0 3850 0 0 0.3 0.3 {}
C {capa.sym} 60 3940 0 0 {name=cwc m=1 value=4f footprint=1206 device="wire load"}
N 60 3910 60 3880 {lab=clk}
C {lab_pin.sym} 60 3880 2 0 {name=l307 sig_type=std_logic lab=clk}
N 60 3970 60 4000 {lab=vss}
C {lab_pin.sym} 60 4000 2 0 {name=l308 sig_type=std_logic lab=vss}
T {clock to both latches} 20 4020 0 0 0.2 0.2 {}
C {capa.sym} 460 3940 0 0 {name=cwcb m=1 value=4f footprint=1206 device="wire load"}
N 460 3910 460 3880 {lab=clkb}
C {lab_pin.sym} 460 3880 2 0 {name=l309 sig_type=std_logic lab=clkb}
N 460 3970 460 4000 {lab=vss}
C {lab_pin.sym} 460 4000 2 0 {name=l310 sig_type=std_logic lab=vss}
T {clock to both latches} 420 4020 0 0 0.2 0.2 {}
C {capa.sym} 860 3940 0 0 {name=cwg m=1 value=2f footprint=1206 device="wire load"}
N 860 3910 860 3880 {lab=clock_in}
C {lab_pin.sym} 860 3880 2 0 {name=l311 sig_type=std_logic lab=clock_in}
N 860 3970 860 4000 {lab=vss}
C {lab_pin.sym} 860 4000 2 0 {name=l312 sig_type=std_logic lab=vss}
T {short local net} 820 4020 0 0 0.2 0.2 {}
C {capa.sym} 1260 3940 0 0 {name=cwgb m=1 value=2f footprint=1206 device="wire load"}
N 1260 3910 1260 3880 {lab=clock_in_b}
C {lab_pin.sym} 1260 3880 2 0 {name=l313 sig_type=std_logic lab=clock_in_b}
N 1260 3970 1260 4000 {lab=vss}
C {lab_pin.sym} 1260 4000 2 0 {name=l314 sig_type=std_logic lab=vss}
T {short local net} 1220 4020 0 0 0.2 0.2 {}
C {capa.sym} 1660 3940 0 0 {name=cwl0 m=1 value=2f footprint=1206 device="wire load"}
N 1660 3910 1660 3880 {lab=master_q}
C {lab_pin.sym} 1660 3880 2 0 {name=l315 sig_type=std_logic lab=master_q}
N 1660 3970 1660 4000 {lab=vss}
C {lab_pin.sym} 1660 4000 2 0 {name=l316 sig_type=std_logic lab=vss}
T {short local net} 1620 4020 0 0 0.2 0.2 {}
C {capa.sym} 2060 3940 0 0 {name=cwl1 m=1 value=2f footprint=1206 device="wire load"}
N 2060 3910 2060 3880 {lab=master_qb}
C {lab_pin.sym} 2060 3880 2 0 {name=l317 sig_type=std_logic lab=master_qb}
N 2060 3970 2060 4000 {lab=vss}
C {lab_pin.sym} 2060 4000 2 0 {name=l318 sig_type=std_logic lab=vss}
T {short local net} 2020 4020 0 0 0.2 0.2 {}
C {capa.sym} 2460 3940 0 0 {name=cwl2 m=1 value=2f footprint=1206 device="wire load"}
N 2460 3910 2460 3880 {lab=slave_q}
C {lab_pin.sym} 2460 3880 2 0 {name=l319 sig_type=std_logic lab=slave_q}
N 2460 3970 2460 4000 {lab=vss}
C {lab_pin.sym} 2460 4000 2 0 {name=l320 sig_type=std_logic lab=vss}
T {short local net} 2420 4020 0 0 0.2 0.2 {}
C {capa.sym} 2860 3940 0 0 {name=cwl3 m=1 value=2f footprint=1206 device="wire load"}
N 2860 3910 2860 3880 {lab=slave_qb}
C {lab_pin.sym} 2860 3880 2 0 {name=l321 sig_type=std_logic lab=slave_qb}
N 2860 3970 2860 4000 {lab=vss}
C {lab_pin.sym} 2860 4000 2 0 {name=l322 sig_type=std_logic lab=vss}
T {short local net} 2820 4020 0 0 0.2 0.2 {}
C {capa.sym} 60 4220 0 0 {name=cwoi m=1 value=5f footprint=1206 device="wire load"}
N 60 4190 60 4160 {lab=i}
C {lab_pin.sym} 60 4160 2 0 {name=l323 sig_type=std_logic lab=i}
N 60 4250 60 4280 {lab=vss}
C {lab_pin.sym} 60 4280 2 0 {name=l324 sig_type=std_logic lab=vss}
T {line to the phase gates} 20 4300 0 0 0.2 0.2 {}
C {capa.sym} 460 4220 0 0 {name=cwoib m=1 value=5f footprint=1206 device="wire load"}
N 460 4190 460 4160 {lab=ib}
C {lab_pin.sym} 460 4160 2 0 {name=l325 sig_type=std_logic lab=ib}
N 460 4250 460 4280 {lab=vss}
C {lab_pin.sym} 460 4280 2 0 {name=l326 sig_type=std_logic lab=vss}
T {line to the phase gates} 420 4300 0 0 0.2 0.2 {}
C {capa.sym} 860 4220 0 0 {name=cwoq m=1 value=5f footprint=1206 device="wire load"}
N 860 4190 860 4160 {lab=q}
C {lab_pin.sym} 860 4160 2 0 {name=l327 sig_type=std_logic lab=q}
N 860 4250 860 4280 {lab=vss}
C {lab_pin.sym} 860 4280 2 0 {name=l328 sig_type=std_logic lab=vss}
T {line to the phase gates} 820 4300 0 0 0.2 0.2 {}
C {capa.sym} 1260 4220 0 0 {name=cwoqb m=1 value=5f footprint=1206 device="wire load"}
N 1260 4190 1260 4160 {lab=qb}
C {lab_pin.sym} 1260 4160 2 0 {name=l329 sig_type=std_logic lab=qb}
N 1260 4250 1260 4280 {lab=vss}
C {lab_pin.sym} 1260 4280 2 0 {name=l330 sig_type=std_logic lab=vss}
T {line to the phase gates} 1220 4300 0 0 0.2 0.2 {}
