* temrix tia alone: loop gain by tian's method at fbp and fbn

.param vdd=1.2 b0=0 b1=0 b2=1 source=0 mode=-1 pvolt=1 pcur=0

vdda vdda 0 {vdd}
ven en 0 {vdd}
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}

* baseband capacitors as bb_cap draws them for one channel
xcd inp inn cap_cmim w=50u l=50u m=12
xcip inp 0 cap_cmim w=57.7u l=57.7u m=1
xcin inn 0 cap_cmim w=57.7u l=57.7u m=1

* the source through an on switch pair, about 2 Ra' across the inputs, switched in by source
vgs gs 0 {source*vdd}
xss inp gs sa 0 sg13_lv_nmos w=100u l=0.13u ng=20
xrs sa inn 0 rppd w=2u l=1.4u m=1 b=0

xdut vdda 0 en trim0 trim1 trim2 inp inn outp outn fbp fbn tia
vpp fbp outp dc 0 ac {pvolt}
vpn fbn outn dc 0 ac {pvolt*mode}
ipp 0 fbp dc 0 ac {pcur}
ipn 0 fbn dc 0 ac {pcur*mode}
xloadp outp 0 cap_cmim w=18.2u l=18.2u m=1
xloadn outn 0 cap_cmim w=18.2u l=18.2u m=1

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
  alterparam source = $on
  alterparam mode = $m
  alterparam pvolt = 1
  alterparam pcur = 0
  reset
  ac dec 20 1e4 1e11
  let vre = real(v(fbp))
  let vim = imag(v(fbp))
  let ire = real(i(vpp))
  let iim = imag(i(vpp))
  wrdata loop_{$code2}{$code1}{$code0}_{$on}_{$m}_v.txt vre vim ire iim
  alterparam pvolt = 0
  alterparam pcur = 1
  reset
  ac dec 20 1e4 1e11
  let vre = real(v(fbp))
  let vim = imag(v(fbp))
  let ire = real(i(vpp))
  let iim = imag(i(vpp))
  wrdata loop_{$code2}{$code1}{$code0}_{$on}_{$m}_i.txt vre vim ire iim
  destroy all
end
end
end
end
end
.endc
.end
