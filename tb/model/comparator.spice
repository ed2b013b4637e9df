juradm model: comparator trip points, ramp delays, driver and noise

* supplies
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* input through the source resistance
* The control block replaces the slow ramp with the fast ramps and then
* with a level near the upper trip point for the noise analysis.
vsig source 0 ac 1 pwl(0 {vdd/2-0.06} 20n {vdd/2-0.06} 1220n {vdd/2+0.06} 2420n {vdd/2-0.06})
rsource source inp 50

* comparator with its bias, driver and output cell
xbias vbp vbn vbpc vbnc vcm vdd 0 juradm_bias
xdut inp vcm q qb vbpc vbnc vdd 0 juradm_cmp
xdrv q qb fb out vdd 0 juradm_drv
xload out_buffered out vdd_dig 0 sg13g2_buf_1

* feedback resistor into a held virtual ground
* Rfb is the netlist's own, so FB carries its loop current. VIN and VINT of
* this copy sit on X and draw nothing.
vx x 0 {vdd/2}
xrc x fb x x 0 juradm_rc

* wire loads between blocks
xwinp inp 0 cparasitic c=8f
xwvcm vcm 0 cparasitic c=15f
xwvbp vbp 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=10f
xwq q 0 cparasitic c=3f
xwqb qb 0 cparasitic c=3f
xwfb fb 0 cparasitic c=8f
xwout out 0 cparasitic c=5f

* KLU gives wrong results in .noise, so keep the sparse solver.
* Near the upper trip point gmin stepping fails at some corners, and source
* stepping then lands on the state with Q high. A longer first Newton run
* reaches the state that the nodesets guess instead.
.options sparse itl1=1000

* Give the driver nets too, because OUT follows FB and at slow the ramp
* stopped on "timestep too small" as Q fell without them.
.nodeset v(vbn)=0.35 v(vbp)={vdd-0.5} v(vcm)={vdd/2} v(q)=0 v(qb)={vdd} v(fb)=0 v(out)={vdd}

.control
* solve the operating point with the input low
* At some corners gmin and source stepping fail and ngspice takes its
* transient fallback, which can leave a latch metastable. Q is printed
* after each operating point, and the bench refuses it unless it is low.
op
let half = v(vdd) / 2
let vcm_dc = v(vcm)
let rest = v(vdd) / 2 - 0.06
set half = "$&half"
set rest = "$&rest"
set vcm_dc = "$&vcm_dc"
let q_op_v = v(q)
echo "comparator: VCM $vcm_dc V, Q threshold $half V"
echo "q_op_v = $&q_op_v"

* find trip points on a slow ramp
* Limit the step to 0.5 ns, because longer steps stopped on "timestep too
* small" as Q flipped.
echo "comparator: slow ramp at 0.1 mV/ns"
tran 1n 2420n 0 0.5n
let q_slow_v = v(q)[0]
echo "q_slow_v = $&q_slow_v"
meas tran inp_high find v(inp) when v(q)=$half rise=1
meas tran inp_low find v(inp) when v(q)=$half fall=1
let trip_high_mv = 1e3 * (inp_high - $vcm_dc)
let trip_low_mv = 1e3 * (inp_low - $vcm_dc)
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "vcm_v = $vcm_dc"

* ramp up and down at 2, 5 and 12 mV/ns
* Each ramp starts 30 mV short of one trip point and ends 30 mV beyond the
* other, then holds 20 ns so Q, FB and OUT settle before the next edge. The
* run starts at the level of the first operating point, because at slow
* the operating point at the lower start needed the transient fallback.
let bottom = inp_low - 0.03
let top = inp_high + 0.03
let span = top - bottom
let hold = 20e-9
let up1 = 40e-9
let down1 = up1 + span / 2e6 + hold
let up2 = down1 + span / 2e6 + hold
let down2 = up2 + span / 5e6 + hold
let up3 = down2 + span / 5e6 + hold
let down3 = up3 + span / 12e6 + hold
let finish = down3 + span / 12e6 + hold
let high1 = down1 - hold
let low1 = up2 - hold
let high2 = down2 - hold
let low2 = up3 - hold
let high3 = down3 - hold
let low3 = finish - hold
let settled_high = down2 - 10e-9
let settled_low = up3 - 10e-9
set inp_high = "$&inp_high"
set inp_low = "$&inp_low"
set up1 = "$&up1"
set up2 = "$&up2"
set up3 = "$&up3"
set down1 = "$&down1"
set down2 = "$&down2"
set down3 = "$&down3"
set settled_high = "$&settled_high"
set settled_low = "$&settled_low"
alter @vsig[pwl] = [ 0 $rest 10e-9 $rest 20e-9 $&bottom $&up1 $&bottom $&high1 $&top $&down1 $&top $&low1 $&bottom $&up2 $&bottom $&high2 $&top $&down2 $&top $&low2 $&bottom $&up3 $&bottom $&high3 $&top $&down3 $&top $&low3 $&bottom $&finish $&bottom ]
echo "comparator: ramps at 2, 5 and 12 mV/ns"
tran 2p $&finish 0 20p
let q_ramp_v = v(q)[0]
echo "q_ramp_v = $&q_ramp_v"

* measure the delay at each slope
meas tran rise1 trig v(inp) val=$inp_high rise=1 td=$up1 targ v(q) val=$half rise=1 td=$up1
meas tran fall1 trig v(inp) val=$inp_low fall=1 td=$down1 targ v(q) val=$half fall=1 td=$down1
meas tran rise2 trig v(inp) val=$inp_high rise=1 td=$up2 targ v(q) val=$half rise=1 td=$up2
meas tran fall2 trig v(inp) val=$inp_low fall=1 td=$down2 targ v(q) val=$half fall=1 td=$down2
meas tran rise3 trig v(inp) val=$inp_high rise=1 td=$up3 targ v(q) val=$half rise=1 td=$up3
meas tran fall3 trig v(inp) val=$inp_low fall=1 td=$down3 targ v(q) val=$half fall=1 td=$down3
let delay_rise_2_ns = 1e9 * rise1
let delay_fall_2_ns = 1e9 * fall1
let delay_rise_5_ns = 1e9 * rise2
let delay_fall_5_ns = 1e9 * fall2
let delay_rise_12_ns = 1e9 * rise3
let delay_fall_12_ns = 1e9 * fall3
echo "delay_rise_2_ns = $&delay_rise_2_ns"
echo "delay_fall_2_ns = $&delay_fall_2_ns"
echo "delay_rise_5_ns = $&delay_rise_5_ns"
echo "delay_fall_5_ns = $&delay_fall_5_ns"
echo "delay_rise_12_ns = $&delay_rise_12_ns"
echo "delay_fall_12_ns = $&delay_fall_12_ns"

* measure the driver on the 5 mV/ns pair
meas tran fb_rise trig v(q) val=$half rise=1 td=$up2 targ v(fb) val=$half rise=1 td=$up2
meas tran fb_fall trig v(q) val=$half fall=1 td=$down2 targ v(fb) val=$half fall=1 td=$down2
meas tran out_fall trig v(q) val=$half rise=1 td=$up2 targ v(out) val=$half fall=1 td=$up2
meas tran out_rise trig v(q) val=$half fall=1 td=$down2 targ v(out) val=$half rise=1 td=$down2
let fb_rise_ns = 1e9 * fb_rise
let fb_fall_ns = 1e9 * fb_fall
let out_rise_ns = 1e9 * out_rise
let out_fall_ns = 1e9 * out_fall
echo "fb_rise_ns = $&fb_rise_ns"
echo "fb_fall_ns = $&fb_fall_ns"
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"

* average FB over the last 10 ns of each hold
meas tran fb_high avg v(fb) from=$settled_high to=$down2
meas tran fb_low avg v(fb) from=$settled_low to=$up3
let fb_high_mv = 1e3 * fb_high
let fb_low_mv = 1e3 * fb_low
echo "fb_high_mv = $&fb_high_mv"
echo "fb_low_mv = $&fb_low_mv"

* hold the input 2 mV below the upper trip point
let level = $inp_high - 2e-3
alter @vsig[pwl] = [ 0 $&level 1 $&level ]
op
let held_mv = 1e3 * (v(inp) - $vcm_dc)
let q_noise_v = v(q)
echo "comparator: noise point $&held_mv mV above VCM"
echo "q_noise_v = $&q_noise_v"

* read the preamplifiers' gain there
ac lin 1 1k 1k
let preamp_gain = mag(v(xdut.a3p) - v(xdut.a3n))
echo "preamp_gain = $&preamp_gain"
set preamp_gain = "$&preamp_gain"

* integrate their output noise
* The integral runs to 20 GHz, far above the preamplifiers' poles, and is
* divided by their low-frequency gain to give an rms threshold error.
noise v(xdut.a3p, xdut.a3n) vsig dec 20 1k 20g
let comparator_noise_uv = 1e6 * onoise_total / $preamp_gain
echo "comparator_noise_uv = $&comparator_noise_uv"
.endc
.end
