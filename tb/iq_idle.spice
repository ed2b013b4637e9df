juradm I/Q pair at idle with a step on I
.include ../spice/juradm_iq.spice
.include ../spice/juradm.spice
.include ../spice/juradm_bias.spice
.include ../spice/juradm_rc.spice
.include ../spice/juradm_ota.spice
.include ../spice/juradm_cmp.spice
.include ../spice/juradm_drv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vdd_dig=1.2

* feed VDD through the damped package
vdd vdd_source 0 {vdd}
rpackage vdd_source package 0.5
lpackage package vdd 1n
rdamp package vdd 20
vdig vdd_dig 0 {vdd_dig}

* hold Q at VDD/2 and step I to +0.2 of full scale
* The step lowers f0 of I by about 4%, so the two limit cycles beat near
* 1.5 MHz and three beat periods fit in 2 us.
.param step_time=0.4u
vini vini_source 0 pwl(0 {vdd/2} {step_time} {vdd/2} {step_time+100p} {1.2*vdd/2})
rsourcei vini_source vini 50
vinq vinq_source 0 {vdd/2}
rsourceq vinq_source vinq 50

* place the pair and load each output with one standard cell
xdut vini vinq outi outq vcmi vcmq vdd 0 juradm_iq
xloadi outi_buffered outi vdd_dig 0 sg13g2_buf_1
xloadq outq_buffered outq vdd_dig 0 sg13g2_buf_1

* start in the running state, the channels half a period apart
* As in iq_tone, X sits at VCM and VINT beyond a trip point. VINT starts
* above the trip point on I and below it on Q, so the two identical loops do
* not begin in step.
.nodeset v(xdut.xi.vbp)={vdd-0.5} v(xdut.xi.vbn)=0.34 v(xdut.xi.vbpc)={vdd-0.5} v(xdut.xi.vbnc)=0.33
.nodeset v(xdut.xq.vbp)={vdd-0.5} v(xdut.xq.vbn)=0.34 v(xdut.xq.vbpc)={vdd-0.5} v(xdut.xq.vbnc)=0.33
.ic v(xdut.xi.x)={vdd/2} v(xdut.xi.vint)={vdd/2+0.04}
.ic v(xdut.xq.x)={vdd/2} v(xdut.xq.vint)={vdd/2-0.04}

* 0.2 us of settling after the step, then three beat periods of 1.5 MHz or
* more (1.64 MHz at tt)
.options klu
.tran 100p 2.6u
.control
save v(outi) v(outq) v(vini) i(vdd)
run
write iq_idle.raw v(outi) v(outq) v(vini) i(vdd)
.endc
.end
