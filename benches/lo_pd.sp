temrix lo path current with en low and the lo running

.param vdd=1.2 flo2x=1.736e9 lo2x_duty=0.5

.csparam supply={vdd}
.csparam lo_period={2/flo2x}


* supplies
vddlo vddlo 0 {vdd}
vdda vdda 0 {vdd}

* 2xlo through 50 ohm with 50 ps edges, en held low
vlo lo_source 0 pulse(0 {vdd} 0 50p 50p {lo2x_duty/flo2x-50p} {1/flo2x})
rlo lo_source lo2x 50
ven en 0 0

xdiv vddlo 0 en lo2x i ib q qb lo_div2
xphase vddlo 0 en i ib q qb p0 p1 p2 p3 lo_phase
xdrv0 vddlo 0 en p0 d0 lo_driver
xdrv1 vddlo 0 en p1 d1 lo_driver
xdrv2 vddlo 0 en p2 d2 lo_driver
xdrv3 vddlo 0 en p3 d3 lo_driver
xbias vdda 0 en d0 d1 d2 d3 g0 g1 g2 g3 sw_bias

* mixer switch pairs as the gates' load
vbb bb 0 0.5
xsw0a bb g0 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw0b bb g0 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw1a bb g1 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw1b bb g1 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw2a bb g2 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw2b bb g2 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw3a bb g3 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw3b bb g3 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20

.control
save i(vddlo) i(vdda)

* mean over 40 lo periods after 2 ns
let pd_start = 2n
let pd_end = pd_start + 40*lo_period
tran 2p $&pd_end 0 4p
meas tran m_pdlo avg i(vddlo) from=$&pd_start to=$&pd_end
meas tran m_pda avg i(vdda) from=$&pd_start to=$&pd_end
let ipd_vddlo_ua = -m_pdlo*1e6
let ipd_vdda_ua = -m_pda*1e6
let ipd_ua = ipd_vddlo_ua + ipd_vdda_ua
print ipd_vddlo_ua ipd_vdda_ua ipd_ua
.endc
.end
