* temrix_rx: four-phase passive-mixer-first receiver front end
.subckt temrix_rx rfp rfn lo2x en trim0 trim1 trim2 bbip bbin bbqp bbqn vdda vddlo vss

* lo path
xdiv vddlo vss en lo2x li lib lq lqb lo_div2
xphase vddlo vss en li lib lq lqb p0 p1 p2 p3 lo_phase
xdrv0 vddlo vss en p0 d0 lo_driver
xdrv1 vddlo vss en p1 d1 lo_driver
xdrv2 vddlo vss en p2 d2 lo_driver
xdrv3 vddlo vss en p3 d3 lo_driver
xbias vdda vss en d0 d1 d2 d3 g0 g1 g2 g3 sw_bias

* mixer and baseband
xmix rfp rfn g0 g1 g2 g3 ip in qp qn vss mixer
xbb ip in qp qn vss bb_cap

* loop-break pins joined here, opened by the stability testbench
xtiai vdda vss en trim0 trim1 trim2 ip in bbip bbin bbip bbin tia
xtiaq vdda vss en trim0 trim1 trim2 qp qn bbqp bbqn bbqp bbqn tia
.ends
