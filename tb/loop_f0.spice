juradm idle limit cycle, frequency only
.include ../spice/juradm.spice
.include ../spice/juradm_bias.spice
.include ../spice/juradm_rc.spice
.include ../spice/juradm_ota.spice
.include ../spice/juradm_cmp.spice
.include ../spice/juradm_drv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vdd_dig=1.2

* supplies
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* input at VDD/2
vin vin_source 0 {vdd/2}
rsource vin_source vin 50

xdut vin out vcm vdd 0 juradm
xload out_buffered out vdd_dig 0 sg13g2_buf_1

* Start from rest with the loop nets at mid-supply. The loop has no stable
* operating point, and the search for one fails at some corners.
.ic v(vcm)={vdd/2} v(xdut.x)={vdd/2} v(xdut.vint)={vdd/2}
* f0 is steady to 0.01% from 0.5 us at every corner, and the duty from 0.7 us,
* where the post script starts to measure. The print step stays at 100 ps,
* because 200 ps moved f0 by 0.081 MHz at slow.
.tran 100p 1u uic
.control
save v(out)
run
write loop_f0.raw v(out)
.endc
.end
