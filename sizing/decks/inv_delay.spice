inverter delay of one sg13_lv inverter
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
.param supply={vdd}

* shaping stage, then the inverter under test
vdd vdd 0 {{supply}}
vin in 0 pulse(0 {{supply}} 1n 100p 100p 4n 10n)
xpre_p mid in vdd vdd sg13_lv_pmos w={wp}u l=0.13u
xpre_n mid in 0 0 sg13_lv_nmos w={wn}u l=0.13u
xdut_p out mid vdd vdd sg13_lv_pmos w={wp}u l=0.13u
xdut_n out mid 0 0 sg13_lv_nmos w={wn}u l=0.13u
cload out 0 {load}f

.tran 2p 10n
.meas tran tphl trig v(mid) val={{supply/2}} rise=1 targ v(out) val={{supply/2}} fall=1
.meas tran tplh trig v(mid) val={{supply/2}} fall=1 targ v(out) val={{supply/2}} rise=1
.control
run
.endc
.end
