juradm loop at zero input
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

* input at VDD/2 plus dc, a fraction of the VDD/2 full scale
.param dc=0
vin vin_source 0 {(1+dc)*vdd/2}
rsource vin_source vin 50

xdut vin out vcm vdd 0 juradm
xload out_buffered out vdd_dig 0 sg13g2_buf_1

* Start from rest with the loop nets at mid-supply. The loop has no stable
* operating point, and the search for one fails at some corners.
.ic v(vcm)={vdd/2} v(xdut.x)={vdd/2} v(xdut.vint)={vdd/2}
* Keep the 100 ps print step of the 4 us sign-off record, so the first 1.1 us
* follow the same trajectory. A 150 ps step shifted some samples' offsets by
* up to 0.041 mV. The loop is steady from 0.6 us at every corner, and the
* post script measures the whole periods from 0.7 us to the end.
.tran 100p 1.1u uic
.control
save v(out) i(vdd) v(xdut.x) v(xdut.fb)
run
write loop_idle.raw v(out) i(vdd) v(xdut.x) v(xdut.fb)
.endc
.end
