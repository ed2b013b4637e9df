juradm OTA loop gain in the loaded integrator
.include ../spice/juradm_ota.spice
.include ../spice/juradm_rc.spice
.include ../spice/juradm_cmp.spice
.include ../spice/juradm_drv.spice
.include ../spice/juradm_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vdd_dig=1.2

* supplies and bias
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
xbias vbp vbn vbpc vbnc vcm vdd 0 juradm_bias
xwvbp vbp 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=10f
xwvbpc vbpc 0 cparasitic c=10f
xwvbnc vbnc 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=15f

* hold VIN and FB at VCM through the source resistance
ehold hold 0 vcm 0 1
rvin hold vin 50
rfb hold fb 50

* integrator, broken at the OTA output by the Tian probe
xrc vin fb x vint 0 juradm_rc
xota vcm x vota vbp vbn vdd 0 juradm_ota
vprobe vota vint dc 0 ac 1
iprobe 0 vint dc 0 ac 0
xwx x 0 cparasitic c=5f
xwvint vint 0 cparasitic c=8f

* Set the operating point through a DC path across Cint. Its resonance with
* Cint is near 120 Hz, so it is open wherever the loop gain is read.
ldc vint x 1e6

* comparator with its loop loads
xcmp vint vcm q qb vbpc vbnc vdd 0 juradm_cmp
xdrv q qb fbd out vdd 0 juradm_drv
xbuf out_buffered out vdd_dig 0 sg13g2_buf_1
xwq q 0 cparasitic c=3f
xwqb qb 0 cparasitic c=3f
xwfbd fbd 0 cparasitic c=8f
xwout out 0 cparasitic c=5f

* open-loop copy with the same loads
* The inductor holds its DC operating point and the capacitor feeds the test
* signal to INN above 1 Hz.
xrco vin fb xrc_open vint_open 0 juradm_rc
xotao vcm x_open vint_open vbp vbn vdd 0 juradm_ota
lhold vint_open x_open 1e6
cfeed drive x_open 1
vdrive drive 0 dc 0 ac 0
xwxo x_open 0 cparasitic c=5f
xwvinto vint_open 0 cparasitic c=8f
xcmpo vint_open vcm qo qbo vbpc vbnc vdd 0 juradm_cmp
xdrvo qo qbo fbdo outo vdd 0 juradm_drv
xbufo outo_buffered outo vdd_dig 0 sg13g2_buf_1
xwqo qo 0 cparasitic c=3f
xwqbo qbo 0 cparasitic c=3f
xwfbdo fbdo 0 cparasitic c=8f
xwouto outo 0 cparasitic c=5f

* Start both comparators latched low, and their drivers to match, so the
* operating point never settles on their metastable balance. Without the
* driver nets the slow corner failed once OUT was taken from FB.
.nodeset v(q)=0 v(qo)=0 v(qb)={vdd} v(qbo)={vdd} v(fbd)=0 v(fbdo)=0 v(out)={vdd} v(outo)={vdd}

* Guide the operating point at the slow corner, where gmin and source
* stepping both fail without it and VINT settles 46 mV off.
.nodeset v(vbn)=0.42 v(vbp)=0.55 v(vint)={vdd/2} v(vint_open)={vdd/2} v(x)={vdd/2} v(x_open)={vdd/2}

.control
save vint vcm vota vint_open x_open vprobe#branch

* operating point
* Headroom reads devices, which the extraction renumbers, so it is printed
* by the schematic bench ota_headroom instead.
op
let vint_err_mv = 1e3*(v(vint) - v(vcm))
echo "vint_err_mv = $&vint_err_mv"

* loop gain, voltage then current injection
ac dec 50 10 10g
let vint_voltage = v(vint)
let iprobe_voltage = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10 10g
let vint_voltage = ac1.vint_voltage
let iprobe_voltage = ac1.iprobe_voltage
let iprobe_current = i(vprobe)
let voltage_gain = -(vint_voltage + 1)/vint_voltage
let current_gain = -iprobe_current/(iprobe_current + 1)
let loop_gain = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_db = db(loop_gain)

* Wrap the phase into (-360, 0] degrees, so a loop with no phase margin
* reads negative instead of folding back near +180.
let loop_phase = 180/pi*ph(loop_gain)
let loop_phase = loop_phase - 360*(loop_phase gt 0)
meas ac f_unity when loop_db=0 fall=last
meas ac phase_unity find loop_phase at=f_unity
let pm_deg = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
echo "pm_deg = $&pm_deg"
echo "f_unity_mhz = $&f_unity_mhz"

* open-loop gain of the copy
alter iprobe ac = 0
alter vdrive ac = 1
ac dec 50 10 10g
let open_gain = -v(vint_open)/v(x_open)
let open_db = db(open_gain)
let a0_db = open_db[0]
meas ac f_open when open_db=0 fall=last
let gbw_mhz = f_open/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
