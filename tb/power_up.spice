juradm loop start-up from rest
.include ../spice/juradm.spice
.include ../spice/juradm_bias.spice
.include ../spice/juradm_rc.spice
.include ../spice/juradm_ota.spice
.include ../spice/juradm_cmp.spice
.include ../spice/juradm_drv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vdd_dig=1.2

* supplies ramp from zero in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdig vdd_dig 0 pwl(0 0 1u {vdd_dig})

* input follows VDD/2
vin vin_source 0 pwl(0 0 1u {vdd/2})
rsource vin_source vin 50

xdut vin out vcm vdd 0 juradm
xload out_buffered out vdd_dig 0 sg13g2_buf_1

* VDD crosses 1.08 V by 1 us at every corner. The record runs 2 us past that
* and 0.5 us more, so a loop that starts at the limit still shows its steady
* period. Keep the 100 ps print step, because 200 ps moved t_osc_us by one
* limit-cycle period at fast.
.tran 100p 3.5u uic
.control
save v(out) v(vdd)
run
write power_up.raw v(out) v(vdd)
.endc
.end
