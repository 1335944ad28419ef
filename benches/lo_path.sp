temrix lo path from lo2x to the mixer switch gates

.param vdd=1.2 flo2x=1.736e9 lo2x_duty=0.5
* vgb must settle within 100 ns of en, and the last 16 lo periods are sampled after that
.param t_stop=120n
.param with_tia=1 v_bb=0.5

.csparam supply={vdd}
.csparam lo_period={2/flo2x}
.csparam t_end={t_stop}


* supplies
vddlo vddlo 0 {vdd}
vdda vdda 0 {vdd}

* 2xlo through 50 ohm with 50 ps edges, en rising at 1 ns
vlo lo_source 0 pulse(0 {vdd} 0 50p 50p {lo2x_duty/flo2x-50p} {1/flo2x})
rlo lo_source lo2x 50
ven en 0 pulse(0 {vdd} 1n 100p 100p 1 2)

xdiv vddlo 0 en lo2x i ib q qb lo_div2
xphase vddlo 0 en i ib q qb p0 p1 p2 p3 lo_phase
xdrv0 vddlo 0 en p0 d0 lo_driver
xdrv1 vddlo 0 en p1 d1 lo_driver
xdrv2 vddlo 0 en p2 d2 lo_driver
xdrv3 vddlo 0 en p3 d3 lo_driver
xbias vdda 0 en d0 d1 d2 d3 g0 g1 g2 g3 sw_bias

* mixer switch pairs with drain and source at the baseband common mode
vbb bb 0 {v_bb}
xsw0a bb g0 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw0b bb g0 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw1a bb g1 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw1b bb g1 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw2a bb g2 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw2b bb g2 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw3a bb g3 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20
xsw3b bb g3 bb 0 sg13_lv_nmos w=100u l=0.13u ng=20

* a lone switch for its threshold, source at the common mode and drain 10 mV above
vgate gate 0 1.5
vsource source 0 {v_bb}
vdrain drain 0 {v_bb+0.01}
xswt drain gate source 0 sg13_lv_nmos w=100u l=0.13u ng=20

* one closed-loop tia at code 4 sets the common mode from its operating point. It is removed before the
* transient, which it would lengthen by a quarter, and it stays last so that the mismatch draws above it
* do not move.
.if (with_tia == 1)
xtia vdda 0 vdda 0 0 vdda inp inn outp outn outp outn tia
.endif

.control
* baseband common mode
op
let bb_cm_v = (v(inp) + v(inn))/2
print bb_cm_v
alterparam v_bb = $&bb_cm_v
alterparam with_tia = 0
reset

save v(en) v(i) v(q) v(p0) v(p1) v(p2) v(p3) v(g0) v(g1) v(g2) v(g3)
save v(xbias.vgb) v(xdiv.vdd_gated) v(xdiv.run) i(vddlo) i(vdda) v(gate) i(vdrain)

* en high
tran 2p $&t_end 0 4p
let t_start = t_end - 16*lo_period
let half = supply/2

* wake order
meas tran m_en when v(en)=$&half rise=1
let supply_level = 0.9*supply
meas tran m_div_supply when v(xdiv.vdd_gated)=$&supply_level rise=1
meas tran m_release when v(xdiv.run)=$&half rise=1
let div_supply_ns = (m_div_supply - m_en)*1e9
let reset_release_ns = (m_release - m_en)*1e9

* vgb level and settling to 10 mV
meas tran vgb_v avg v(xbias.vgb) from=$&t_start to=$&t_end
let band = vgb_v - 0.01
meas tran m_vgb_in when v(xbias.vgb)=$&band cross=last
meas tran vgb_peak_v max v(xbias.vgb) from=$&m_vgb_in to=$&t_end
let vgb_settle_ns = (m_vgb_in - m_en)*1e9

* gate levels and 20-80% edges
foreach k 0 1 2 3
  meas tran g{$k}_high_v max v(g$k) from=$&t_start to=$&t_end
  meas tran g{$k}_low_v min v(g$k) from=$&t_start to=$&t_end
  let low20 = g{$k}_low_v + 0.2*(g{$k}_high_v - g{$k}_low_v)
  let low80 = g{$k}_low_v + 0.8*(g{$k}_high_v - g{$k}_low_v)
  meas tran m_r20 when v(g$k)=$&low20 rise=1 td=$&t_start
  meas tran m_r80 when v(g$k)=$&low80 rise=1 td=$&m_r20
  meas tran m_f80 when v(g$k)=$&low80 fall=1 td=$&t_start
  meas tran m_f20 when v(g$k)=$&low20 fall=1 td=$&m_f80
  let g{$k}_rise_ps = (m_r80 - m_r20)*1e12
  let g{$k}_fall_ps = (m_f20 - m_f80)*1e12
end
let v_on = (g0_high_v + g1_high_v + g2_high_v + g3_high_v)/4
let lo_period_ps = lo_period*1e12

* phase generator overlap at half supply, negative for a gap
foreach k 0 1 2 3
  meas tran m_pup{$k} when v(p$k)=$&half rise=1 td=$&t_start
  let m_next = m_pup{$k} + 100p
  meas tran m_pdown{$k} when v(p$k)=$&half fall=1 td=$&m_next
end
let m_next = m_pdown0 - 100p
meas tran m_pnext1 when v(p1)=$&half rise=1 td=$&m_next
let m_next = m_pdown1 - 100p
meas tran m_pnext2 when v(p2)=$&half rise=1 td=$&m_next
let m_next = m_pdown2 - 100p
meas tran m_pnext3 when v(p3)=$&half rise=1 td=$&m_next
let m_next = m_pdown3 - 100p
meas tran m_pnext0 when v(p0)=$&half rise=1 td=$&m_next
let p01_overlap_ps = (m_pdown0 - m_pnext1)*1e12
let p12_overlap_ps = (m_pdown1 - m_pnext2)*1e12
let p23_overlap_ps = (m_pdown2 - m_pnext3)*1e12
let p30_overlap_ps = (m_pdown3 - m_pnext0)*1e12

* divider period and quadrature
meas tran m_i1 when v(i)=$&half rise=1 td=$&t_start
meas tran m_i2 when v(i)=$&half rise=2 td=$&t_start
meas tran m_q1 when v(q)=$&half rise=1 td=$&m_i1
meas tran m_if when v(i)=$&half fall=1 td=$&m_i1
meas tran m_qf when v(q)=$&half fall=1 td=$&m_if
let i_period_ps = (m_i2 - m_i1)*1e12
let iq_skew_rise_ps = (m_q1 - m_i1 - lo_period/4)*1e12
let iq_skew_fall_ps = (m_qf - m_if - lo_period/4)*1e12

* supply current
meas tran m_ilo avg i(vddlo) from=$&t_start to=$&t_end
meas tran m_ia avg i(vdda) from=$&t_start to=$&t_end
let ivddlo_ma = -m_ilo*1e3
let ivdda_ua = -m_ia*1e6
let power_mw = -(m_ilo + m_ia)*supply*1e3

echo
echo figures with en high
print div_supply_ns reset_release_ns vgb_v vgb_peak_v vgb_settle_ns
print g0_high_v g1_high_v g2_high_v g3_high_v g0_low_v g1_low_v g2_low_v g3_low_v v_on
print g0_rise_ps g1_rise_ps g2_rise_ps g3_rise_ps g0_fall_ps g1_fall_ps g2_fall_ps g3_fall_ps
print p01_overlap_ps p12_overlap_ps p23_overlap_ps p30_overlap_ps
print i_period_ps iq_skew_rise_ps iq_skew_fall_ps lo_period_ps
print ivddlo_ma ivdda_ua power_mw

* the gates of the sampled periods for the post script
set wr_singlescale
set wr_vecnames
wrdata lo_gates.txt v(g0) v(g1) v(g2) v(g3)

* switch threshold, extrapolated from the triode conductance at the on level and 0.25 V below it
let v_lower = v_on - 0.25
dc vgate $&v_lower $&v_on 0.25
let g_switch = -i(vdrain)/0.01
let v_gate = v(gate)
let vt_switch = v_gate[1] - (v_gate[1] - v_gate[0])*g_switch[1]/(g_switch[1] - g_switch[0])
print vt_switch
.endc
.end
