* mirror bench: ratio error of mirror_n4 and mirror_p4, output at its compliance voltage
.param vdd=1.8
.param iref=1u ratio=4 compliance=0.3

* nfet mirror: 1 uA into IN, OUT held 0.3 V above S
iin_n 0 in_n {iref}
vout_n out_n 0 {compliance}
xn in_n out_n 0 0 mirror_n4

* pfet mirror from vdd: 1 uA out of IN, OUT held 0.3 V below S
vsupply supply 0 {vdd}
iin_p in_p 0 {iref}
vout_p out_p 0 {vdd-compliance}
xp in_p out_p supply supply mirror_p4

* each output current as a voltage
hout_n sense_n 0 vout_n 1
hout_p sense_p 0 vout_p 1

* A measure needs an analysis with a scale, so a source that nothing uses is stepped.
vscale scale 0 0
.save all
.dc vscale 0 2 1
.meas dc ratio_error_n_pct find par('100*(-v(sense_n)/(ratio*iref)-1)') at=1
.meas dc ratio_error_p_pct find par('100*(v(sense_p)/(ratio*iref)-1)') at=1
.meas dc in_n_v find v(in_n) at=1
.meas dc in_p_v find par('vdd-v(in_p)') at=1
.end
