juradm loop with a 1 MHz tone at -6 dBFS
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

* tone peak as a fraction of the VDD/2 full scale
.param amplitude=0.5
vin vin_source 0 sin({vdd/2} {amplitude*vdd/2} 1meg)
rsource vin_source vin 50

xdut vin out vcm vdd 0 juradm
xload out_buffered out vdd_dig 0 sg13g2_buf_1

* Start from rest with the loop nets at mid-supply. The loop has no stable
* operating point, and the search for one fails at some corners.
.ic v(vcm)={vdd/2} v(xdut.x)={vdd/2} v(xdut.vint)={vdd/2}
* 1.5 us settles the loop and the filter, then 5 tone periods. Keep the print
* step at 100 ps, because at 200 ps the time step collapses at VIN.
.tran 100p 6.6u uic
.control
save v(out) i(vdd)
run
write loop_sine.raw v(out) i(vdd)
.endc
.end
