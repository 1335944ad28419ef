v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ip}
C {iopin.sym} -200 20 0 0 {name=p2 lab=in}
C {iopin.sym} -200 40 0 0 {name=p3 lab=qp}
C {iopin.sym} -200 60 0 0 {name=p4 lab=qn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CDI w=47.5u l=47.5u m=12 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=in}
T {40.6 pF across the pair, 81 pF per node in differential mode, sized for 8.4 MHz at ss, 1.14 V, 85 C} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 100 0 0 {name=CDQ w=47.5u l=47.5u m=12 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l3 sig_type=std_logic lab=qp}
C {lab_pin.sym} 620 130 0 0 {name=l4 sig_type=std_logic lab=qn}
T {40.6 pF across the pair} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 100 0 0 {name=CIP w=57.7u l=57.7u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 70 0 0 {name=l5 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1040 130 0 0 {name=l6 sig_type=std_logic lab=vss}
T {5 pF grounded share for common mode} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 100 0 0 {name=CIN w=57.7u l=57.7u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1460 70 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 1460 130 0 0 {name=l8 sig_type=std_logic lab=vss}
T {grounded share} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CQP w=57.7u l=57.7u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l9 sig_type=std_logic lab=qp}
C {lab_pin.sym} 200 330 0 0 {name=l10 sig_type=std_logic lab=vss}
T {grounded share} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 300 0 0 {name=CQN w=57.7u l=57.7u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l11 sig_type=std_logic lab=qn}
C {lab_pin.sym} 620 330 0 0 {name=l12 sig_type=std_logic lab=vss}
T {grounded share} 660 340 0 0 0.2 0.2 {}
