juradm model: input-referred noise of the integrator

* KLU gives wrong results in .noise, so keep the sparse solver.
.options sparse

* supplies and bias
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
xbias vbp vbn vbpc vbnc vcm vdd 0 juradm_bias
xwvbp vbp 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=15f

* input and feedback through the source resistance
vin in_source 0 dc {vdd/2} ac 1
rsource in_source vin 50
vfb fb_source 0 {vdd/2}
rfb fb_source fb 50

* integrator with the comparator as its load
* The inductor across Cint sets the operating point and makes no noise.
xrc vin fb x vint 0 juradm_rc
xota vcm x vint vbp vbn vdd 0 juradm_ota
lhold vint x 1e6
xwx x 0 cparasitic c=5f
xwvint vint 0 cparasitic c=8f
xcmp vint vcm q qb vbpc vbnc vdd 0 juradm_cmp
xdrv q qb fbd out vdd 0 juradm_drv
xbuf out_buffered out vdd_dig 0 sg13g2_buf_1
xwq q 0 cparasitic c=3f
xwqb qb 0 cparasitic c=3f
xwfbd fbd 0 cparasitic c=8f
xwout out 0 cparasitic c=5f

* summing resistors alone, X held by a noiseless inductor
* Referred to VIN, their noise is 8kT R over the band whatever the
* capacitance, which checks that the rppd model makes noise at all.
vcheck check_source 0 dc {vdd/2} ac 1
rcheck check_source check_in 50
vcheck_fb check_fb 0 {vdd/2}
vcheck_x check_hold 0 {vdd/2}
vcheck_vint check_vint 0 {vdd/2}
xrc_check check_in check_fb check_x check_vint 0 juradm_rc
lcheck check_x check_hold 1e6

* comparator latched low, driver to match
.nodeset v(q)=0 v(qb)={vdd} v(fbd)=0 v(out)={vdd}
.nodeset v(vbn)=0.42 v(vbp)=0.55 v(vint)={vdd/2} v(x)={vdd/2}

.control
* refer the integrator's noise to VIN, 1 kHz to 4 MHz
echo "noise: integrator referred to VIN"
noise v(vint) vin dec 20 1k 4meg
let noise_input_uv = 1e6 * inoise_total
echo "noise_input_uv = $&noise_input_uv"

* check the summing resistors alone
echo "noise: summing resistors alone"
noise v(check_x) vcheck dec 20 1k 4meg
let noise_resistors_uv = 1e6 * inoise_total
echo "noise_resistors_uv = $&noise_resistors_uv"
.endc
.end
