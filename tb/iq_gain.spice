juradm I/Q gain match from the summing currents
.include ../spice/juradm_rc.spice
.include ../spice/juradm_drv.spice
.param vdd=1.2

* supply and VCM
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* FB state (1 high, 0 low) and input as a fraction of full scale
vstate state 0 1
vlevel level 0 0
bq q 0 v = v(state) * v(vdd)
bqb qb 0 v = (1 - v(state)) * v(vdd)
bin vin_source 0 v = v(vdd) / 2 * (1 + v(level))

* I channel
* vx_i holds X at VCM and reads the current into it. Cint is open at DC, so
* VINT is tied to VCM to give its plate a solution.
vsense_in_i vin_source vin_series_i 0
rsource_i vin_series_i vin_i 50
xdrv_i q qb fb_drv_i out_i vdd 0 juradm_drv
vsense_fb_i fb_drv_i fb_i 0
xrc_i vin_i fb_i x_i vcm 0 juradm_rc
vx_i x_i vcm 0

* Q channel
vsense_in_q vin_source vin_series_q 0
rsource_q vin_series_q vin_q 50
xdrv_q q qb fb_drv_q out_q vdd 0 juradm_drv
vsense_fb_q fb_drv_q fb_q 0
xrc_q vin_q fb_q x_q vcm 0 juradm_rc
vx_q x_q vcm 0

.control
* four points on the same instances
* A second copy of a channel would be a second mismatch draw, so FB and the
* input are swept on these instances alone.
echo "iq_gain: FB high and low, input at -0.25 and +0.25 of full scale"
dc vstate 0 1 1 vlevel -0.25 0.25 0.5
let input_sign = v(level) / 0.25
let state_sign = 2 * v(state) - 1
let supply = vdd[0]
echo "iq_gain: VDD $&supply V"

* gain from the currents into X
* The input step is half of full scale, so the gain is 4 dI(VIN) / dI(FB).
* Each difference is the mean over the other variable's two points.
let step_i = 2 * mean(i(vx_i) * input_sign)
let step_q = 2 * mean(i(vx_q) * input_sign)
let swing_i = 2 * mean(i(vx_i) * state_sign)
let swing_q = 2 * mean(i(vx_q) * state_sign)
let gain_i = abs(4 * step_i / swing_i)
let gain_q = abs(4 * step_q / swing_q)
echo "iq_gain: input step $&step_i A and $&step_q A, feedback swing $&swing_i A and $&swing_q A into X"

* Rfb/Rin from each resistor's own voltage and current
* Rfb is taken between FB and X, so the driver's on-resistance stays out.
let rfb_i = mean((v(fb_i) - v(x_i)) * state_sign) / mean(i(vsense_fb_i) * state_sign)
let rfb_q = mean((v(fb_q) - v(x_q)) * state_sign) / mean(i(vsense_fb_q) * state_sign)
let rin_i = mean((v(vin_i) - v(x_i)) * input_sign) / mean(i(vsense_in_i) * input_sign)
let rin_q = mean((v(vin_q) - v(x_q)) * input_sign) / mean(i(vsense_in_q) * input_sign)
let ratio_i = rfb_i / rin_i
let ratio_q = rfb_q / rin_q
echo "iq_gain: Rin $&rin_i Ohm and $&rin_q Ohm, Rfb $&rfb_i Ohm and $&rfb_q Ohm"

* match between the channels
let iq_gain_diff_pct = 100 * (gain_i / gain_q - 1)
let iq_gain_err_pct = abs(iq_gain_diff_pct)
let ratio_split_ppm = 1e6 * abs(ratio_i / ratio_q - 1)

* figures
echo "gain_i = $&gain_i"
echo "gain_q = $&gain_q"
echo "ratio_i = $&ratio_i"
echo "ratio_q = $&ratio_q"
echo "iq_gain_diff_pct = $&iq_gain_diff_pct"
echo "iq_gain_err_pct = $&iq_gain_err_pct"
echo "ratio_split_ppm = $&ratio_split_ppm"
.endc
.end
