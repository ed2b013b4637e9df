juradm I/Q pair with cos and sin of 1 MHz at -6 dBFS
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

* drive I with cos and Q with sin, peak as a fraction of the VDD/2 full scale
.param amplitude=0.5
vini vini_source 0 sin({vdd/2} {amplitude*vdd/2} 1meg 0 0 90)
rsourcei vini_source vini 50
vinq vinq_source 0 sin({vdd/2} {amplitude*vdd/2} 1meg 0 0 0)
rsourceq vinq_source vinq 50

* place the pair and load each output with one standard cell
xdut vini vinq outi outq vcmi vcmq vdd 0 juradm_iq
xloadi outi_buffered outi vdd_dig 0 sg13g2_buf_1
xloadq outq_buffered outq vdd_dig 0 sg13g2_buf_1

* start in the running state
* The operating point holds X at VCM and VINT 40 mV beyond a trip point, so
* each comparator starts decided and each loop from the first edge of a
* limit cycle. A uic start would leave the inner plate of every cap_cmim at
* 0 V (the kit puts 55 mOhm ahead of it), and the pair then took 120 ns to
* recover from the rails.
.nodeset v(xdut.xi.vbp)={vdd-0.5} v(xdut.xi.vbn)=0.34 v(xdut.xi.vbpc)={vdd-0.5} v(xdut.xi.vbnc)=0.33
.nodeset v(xdut.xq.vbp)={vdd-0.5} v(xdut.xq.vbn)=0.34 v(xdut.xq.vbpc)={vdd-0.5} v(xdut.xq.vbnc)=0.33
.ic v(xdut.xi.x)={vdd/2} v(xdut.xi.vint)={vdd/2+0.04}
.ic v(xdut.xq.x)={vdd/2} v(xdut.xq.vint)={vdd/2-0.04}

* The loops run steady from the first edge, so the record holds 1 us for the
* reconstruction filter to settle and then three tone periods, with a margin
* for the last edge. Five periods, as loop_sine reads, cost 10.7 CPU-minutes
* at tt and moved each SNDR by less than 1.6 dB. KLU factors the pair's matrix in a fourteenth of the
* time of the default solver. Keep the print step at 100 ps, because at 200
* ps the time step collapses at the package node.
.options klu
.tran 100p 4.05u
.control
save v(outi) v(outq) i(vdd)
run
write iq_tone.raw v(outi) v(outq) i(vdd)
.endc
.end
