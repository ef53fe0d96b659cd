* pair bench: input offset of pair_n32 and pair_p192, one mismatch sample a run
.param vdd=1.8

* the front end's rail at its two ends, and the pair's tail current
.param rail_low=0.47 rail_high=0.66
.param tail=200n

* nfet pair on the low rail: gates and drains at the rail, tail to ground
vdn1 dn1 0 {rail_low}
vdn2 dn2 0 {rail_low}
vgn2 gn2 0 {rail_low}
ediff_n gn1 gn2 sweep 0 1
itail_n sn 0 {tail}
xn dn1 dn2 gn1 gn2 sn 0 pair_n32

* pfet pair on the high rail: gates and drains at ground, tail and well from the rail
vrail rail 0 {rail_high}
vdp1 dp1 0 0
vdp2 dp2 0 0
vgp2 gp2 0 0
ediff_p gp1 gp2 sweep 0 1
itail_p rail sp {tail}
xp dp1 dp2 gp1 gp2 sp rail pair_p192

* each drain current as a voltage
hdn1 sense_n1 0 vdn1 1
hdn2 sense_n2 0 vdn2 1
hdp1 sense_p1 0 vdp1 1
hdp2 sense_p2 0 vdp2 1

* Step G1 - G2 over more than 10 sigma of either pair, and read it where the drain currents are equal.
vsweep sweep 0 0
.save all
.dc vsweep -25m 25m 0.25m
.meas dc offset_n_mv find par('1000*v(sweep)') when v(sense_n1)=v(sense_n2)
.meas dc offset_p_mv find par('1000*v(sweep)') when v(sense_p1)=v(sense_p2)

* the tails' headroom with the gates equal
.meas dc tail_n_v find v(sn) at=0
.meas dc tail_p_v find par('rail_high-v(sp)') at=0
.end
