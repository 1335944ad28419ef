* temrix_rx power-down current with the lo running
.include ../spice/temrix_rx.spice
.include board.spice

.param vdd=1.2 flo=868e6 tclk={0.5/flo}

vdda vdda 0 {vdd}
vddlo vddlo 0 {vdd}
ven en 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

vclk clk 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclk clk lo2x 50
vemf emf 0 0
rsource emf port 50
xboard port rfp rfn board
xdut rfp rfn lo2x en trim0 trim1 trim2 bbip bbin bbqp bbqn vdda vddlo 0 temrix_rx
xload0 bbip 0 cap_cmim w=18.2u l=18.2u m=1
xload1 bbin 0 cap_cmim w=18.2u l=18.2u m=1
xload2 bbqp 0 cap_cmim w=18.2u l=18.2u m=1
xload3 bbqn 0 cap_cmim w=18.2u l=18.2u m=1

* 40 lo periods after 30 ns of settling
.tran 5p 76.1n 0 20p
.save i(vdda) i(vddlo)
.meas tran ia avg i(vdda) from=30n to=76.08n
.meas tran ilo avg i(vddlo) from=30n to=76.08n
.meas tran ipd_ua param='-(ia+ilo)*1e6'
.end
