juradm model: passives and OTA in the loaded integrator

* supplies and bias
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
xbias vbp vbn vbpc vbnc vcm vdd 0 juradm_bias
xwvbp vbp 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=15f

* passives with X and VINT held at VDD/2
* The control block swaps the two sources between the rails, so each
* resistor is read over the same VDD/2 either way that it sees in the loop.
vpin pin 0 {vdd}
vpfb pfb 0 0
vpx px 0 dc {vdd/2} ac 1
vpvint pvint 0 {vdd/2}
xrcp pin pfb px pvint 0 juradm_rc

* open-loop OTA in the integrator, VIN and FB held at VCM
* cplate holds the X plate of Cint at AC ground, as the virtual ground does
* in the closed loop, so the OTA drives all of Cint and the test signal on
* INN cannot feed through Cint to VINT. The inductors set the operating
* point and are open above 1 kHz, and cfeed passes the test signal above 1 Hz.
ehold hold 0 vcm 0 1
rvin hold vin 50
rfb hold fb 50
xrc vin fb xplate vint 0 juradm_rc
cplate xplate 0 1
lplate xplate x 1e6
xota vcm x vint vbp vbn vdd 0 juradm_ota
lhold vint x 1e6
cfeed drive x 1
vdrive drive 0 dc 0 ac 0
xwx x 0 cparasitic c=5f
xwvint vint 0 cparasitic c=8f

* the same with the X plate on its own node
* Cint then loads VINT only in series with the resistors, as in the
* ota_loop bench. Its GBW is printed for comparison and not used.
xrc_light vin fb xplate_light vint_light 0 juradm_rc
xota_light vcm x_light vint_light vbp vbn vdd 0 juradm_ota
lhold_light vint_light x_light 1e6
cfeed_light drive x_light 1
xwx_light x_light 0 cparasitic c=5f
xwvint_light vint_light 0 cparasitic c=8f
xcmp_light vint_light vcm q_light qb_light vbpc vbnc vdd 0 juradm_cmp
xdrv_light q_light qb_light fbd_light out_light vdd 0 juradm_drv
xbuf_light out_light_buffered out_light vdd_dig 0 sg13g2_buf_1
xwq_light q_light 0 cparasitic c=3f
xwqb_light qb_light 0 cparasitic c=3f
xwfbd_light fbd_light 0 cparasitic c=8f
xwout_light out_light 0 cparasitic c=5f

* comparator with its loop loads
xcmp vint vcm q qb vbpc vbnc vdd 0 juradm_cmp
xdrv q qb fbd out vdd 0 juradm_drv
xbuf out_buffered out vdd_dig 0 sg13g2_buf_1
xwq q 0 cparasitic c=3f
xwqb qb 0 cparasitic c=3f
xwfbd fbd 0 cparasitic c=8f
xwout out 0 cparasitic c=5f

* Start the comparator latched low, and its driver to match, so the
* operating point never settles on its metastable balance.
.nodeset v(q)=0 v(q_light)=0 v(qb)={vdd} v(qb_light)={vdd} v(fbd)=0 v(fbd_light)=0 v(out)={vdd} v(out_light)={vdd}

* Guide the operating point at the slow corner, where gmin and source
* stepping both fail without it.
.nodeset v(vbn)=0.42 v(vbp)=0.55 v(vint)={vdd/2} v(x)={vdd/2}
.nodeset v(vint_light)={vdd/2} v(x_light)={vdd/2}

.control
* read the resistors from two operating points
echo "integrator: passives"
op
let supply = v(vdd)
let in_high = i(vpin)
let fb_low = i(vpfb)
set supply = "$&supply"
set in_high = "$&in_high"
set fb_low = "$&fb_low"
set vcm_v = "$&v(vcm)"
set x_v = "$&v(x)"
alter vpin dc = 0
alter vpfb dc = $supply
op
let r_in_kohm = 1e-3 * $supply / (i(vpin) - $in_high)
let r_fb_kohm = 1e-3 * $supply / ($fb_low - i(vpfb))
echo "r_in_kohm = $&r_in_kohm"
echo "r_fb_kohm = $&r_fb_kohm"
echo "vcm_v = $vcm_v"
echo "x_v = $x_v"

* read Cint from the admittance between X and VINT
ac lin 1 1meg 1meg
let c_int_pf = 1e12 * abs(imag(i(vpvint))) / (2 * pi * 1e6)
echo "c_int_pf = $&c_int_pf"

* measure the open-loop gain of both copies
echo "integrator: open-loop gain"
alter vdrive ac = 1
alter vpx ac = 0
ac dec 50 10 10g
let open_gain = -v(vint) / v(x)
let open_db = db(open_gain)
let ota_a0_db = open_db[0]
meas ac f_open when open_db=0 fall=last
let ota_gbw_mhz = f_open / 1e6
echo "ota_a0_db = $&ota_a0_db"
echo "ota_gbw_mhz = $&ota_gbw_mhz"
let light_db = db(-v(vint_light) / v(x_light))
meas ac f_light when light_db=0 fall=last
let ota_gbw_light_mhz = f_light / 1e6
echo "ota_gbw_light_mhz = $&ota_gbw_light_mhz"
.endc
.end
