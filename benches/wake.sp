* temrix_rx wake from forced rails with the lo held
.include ../spice/temrix_rx.spice
.include board.spice

.param vdd=1.2 force=0 opposite=0 load=0
.param release=100n edge=100p

vdda vdda 0 {vdd}
vddlo vddlo 0 {vdd}
ven en 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vclk clk 0 0
rclk clk lo2x 50
vemf emf 0 0
rsource emf port 50
xboard port rfp rfn board
xdut rfp rfn lo2x en trim0 trim1 trim2 bbip bbin bbqp bbqn vdda vddlo 0 temrix_rx
xload0 bbip 0 cap_cmim w=18.2u l=18.2u m=1
xload1 bbin 0 cap_cmim w=18.2u l=18.2u m=1
xload2 bbqp 0 cap_cmim w=18.2u l=18.2u m=1
xload3 bbqn 0 cap_cmim w=18.2u l=18.2u m=1

* forcing devices of a few ohm, which must hold the unpowered amplifiers at the rail, released as en rises
vgnp gnp 0 pwl(0 {(1-force)*vdd} {release} {(1-force)*vdd} {release+edge} 0)
vgpp gpp 0 pwl(0 {(1-force)*vdd} {release} {(1-force)*vdd} {release+edge} {vdd})
vgnn gnn 0 pwl(0 {(1-abs(force-opposite))*vdd} {release} {(1-abs(force-opposite))*vdd} {release+edge} 0)
vgpn gpn 0 pwl(0 {(1-abs(force-opposite))*vdd} {release} {(1-abs(force-opposite))*vdd} {release+edge} {vdd})
xfnip bbip gnp 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
xfnqp bbqp gnp 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
xfnin bbin gnn 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
xfnqn bbqn gnn 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
xfpip bbip gpp vdda vdda sg13_lv_pmos w=1500u l=0.13u ng=300
xfpqp bbqp gpp vdda vdda sg13_lv_pmos w=1500u l=0.13u ng=300
xfpin bbin gpn vdda vdda sg13_lv_pmos w=1500u l=0.13u ng=300
xfpqn bbqn gpn vdda vdda sg13_lv_pmos w=1500u l=0.13u ng=300

* the mixer's load in reception, 4 Ra' across each input pair, switched in by load
vgl gl 0 {load*vdd}
xsli xdut.ip gl li 0 sg13_lv_nmos w=100u l=0.13u ng=20
xrli li xdut.in 0 rppd w=2u l=3.2u m=1 b=0
xslq xdut.qp gl lq 0 sg13_lv_nmos w=100u l=0.13u ng=20
xrlq lq xdut.qn 0 rppd w=2u l=3.2u m=1 b=0

* each run stops 2 us after release: the 1.5 us limit and the 0.4 us tail that gives the final value
.control
save v(bbip) v(bbin) v(bbqp) v(bbqn)
set wr_singlescale
set wr_vecnames
tran 1n 2.1u 0 1n
wrdata wake_same.txt v(bbip) v(bbin) v(bbqp) v(bbqn)
alterparam opposite=1
reset
tran 1n 2.1u 0 1n
wrdata wake_opposite.txt v(bbip) v(bbin) v(bbqp) v(bbqn)
alterparam load=1
reset
tran 1n 2.1u 0 1n
wrdata wake_opposite_loaded.txt v(bbip) v(bbin) v(bbqp) v(bbqn)
alterparam opposite=0
reset
tran 1n 2.1u 0 1n
wrdata wake_same_loaded.txt v(bbip) v(bbin) v(bbqp) v(bbqn)
.endc
.end
