* temrix tia loop gain by tian's method at fbp and fbn
.include board.spice

.param vdd=1.2 b0=0 b1=0 b2=1 gate=1 mode=-1 pvolt=1 pcur=0
* switch gate levels while running: vgb about 0.7 vdd and a coupled swing of about 0.83 vdd
.param vgb={0.7*vdd} swing={0.83*vdd}

vdda vdda 0 {vdd}
ven en 0 {vdd}
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}

vemf emf 0 0
rsource emf port 50
xboard port rfp rfn board
vg0 g0 0 {vgb-0.25*swing+gate*swing}
vg1 g1 0 {vgb-0.25*swing}
vg2 g2 0 {vgb-0.25*swing}
vg3 g3 0 {vgb-0.25*swing}
xmix rfp rfn g0 g1 g2 g3 ip in qp qn 0 mixer
xbb ip in qp qn 0 bb_cap

* i channel opened at its loop-break pins, q channel closed
xtiai vdda 0 en trim0 trim1 trim2 ip in bbip bbin fbp fbn tia
xtiaq vdda 0 en trim0 trim1 trim2 qp qn bbqp bbqn bbqp bbqn tia
vpp fbp bbip dc 0 ac {pvolt}
vpn fbn bbin dc 0 ac {pvolt*mode}
ipp 0 fbp dc 0 ac {pcur}
ipn 0 fbn dc 0 ac {pcur*mode}
xload0 bbip 0 cap_cmim w=18.2u l=18.2u m=1
xload1 bbin 0 cap_cmim w=18.2u l=18.2u m=1
xload2 bbqp 0 cap_cmim w=18.2u l=18.2u m=1
xload3 bbqn 0 cap_cmim w=18.2u l=18.2u m=1

.control
set wr_singlescale
set wr_vecnames
foreach code2 0 1
foreach code1 0 1
foreach code0 0 1
foreach on 0 1
foreach m -1 1
  alterparam b2 = $code2
  alterparam b1 = $code1
  alterparam b0 = $code0
  alterparam gate = $on
  alterparam mode = $m
  alterparam pvolt = 1
  alterparam pcur = 0
  reset
  ac dec 20 1e4 1e11
  let vre = real(v(fbp))
  let vim = imag(v(fbp))
  let ire = real(i(vpp))
  let iim = imag(i(vpp))
  wrdata stab_{$code2}{$code1}{$code0}_{$on}_{$m}_v.txt vre vim ire iim
  alterparam pvolt = 0
  alterparam pcur = 1
  reset
  ac dec 20 1e4 1e11
  let vre = real(v(fbp))
  let vim = imag(v(fbp))
  let ire = real(i(vpp))
  let iim = imag(i(vpp))
  wrdata stab_{$code2}{$code1}{$code0}_{$on}_{$m}_i.txt vre vim ire iim
  destroy all
end
end
end
end
end
.endc
.end
