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

* start in the running state
* The operating point holds X at VCM, VINT 10 mV above it and Q low, so the
* loop starts as VINT ramps up to the upper trip point. Q is held because
* VINT lies inside the hysteresis. A start with VINT 40 mV beyond a trip
* point pulled VCM by 0.4 mV in the first period at tt, against 0.04 mV from
* this one. A uic start would leave the inner plate of every cap_cmim at 0 V,
* and the loop then took 0.6 us to settle.
.nodeset v(xdut.vbp)={vdd-0.5} v(xdut.vbn)=0.34 v(xdut.vbpc)={vdd-0.5} v(xdut.vbnc)=0.33
.ic v(xdut.x)={vdd/2} v(xdut.vint)={vdd/2+0.01} v(xdut.q)=0 v(xdut.qb)={vdd}

* X still follows the small pull on VCM for 0.25 us in some mismatch
* samples, so the post script measures the whole periods from there to the
* end, 11 periods at slow_hot. Keep the print step at 100 ps, because 150 ps
* moved some samples' offsets by up to 0.041 mV. KLU shortens a run by about
* a tenth.
.options klu
.tran 100p 0.68u
.control
save v(out) i(vdd) v(xdut.x) v(xdut.fb) v(xdut.q)
run
write loop_idle.raw v(out) i(vdd) v(xdut.x) v(xdut.fb) v(xdut.q)
.endc
.end
