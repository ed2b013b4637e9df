juradm comparator trip points, step delay and ramp delay
.include ../spice/juradm_cmp.spice
.include ../spice/juradm_bias.spice
.include ../spice/juradm_drv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vdd_dig=1.2

* supplies, comparator metered apart
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vcmp_supply vdd vdd_cmp 0

* input through the source resistance
* The levels below are the slow ramp. The control block replaces them with
* the steps and the fast ramps once the trip points are known.
vsig source 0 pwl(0 {vdd/2-0.08} 20n {vdd/2-0.08} 1620n {vdd/2+0.08} 3220n {vdd/2-0.08})
rsource source inp 50

* comparator with its own bias and driver
xbias vbp vbn vbpc vbnc vcm vdd 0 juradm_bias
xdut inp vcm q qb vbpc vbnc vdd_cmp 0 juradm_cmp
xdrv q qb fb out vdd 0 juradm_drv
xload out_buffered out vdd_dig 0 sg13g2_buf_1

* feedback resistor into the virtual ground
* The OTA holds X at VDD/2 in the loop. Tying Rfb to VCM instead would pull
* the divider by 0.1 V with every toggle of FB.
vx x 0 {vdd/2}
xrfb1 fb rfb1 0 rppd w=1u l=28.92u
xrfb2 rfb1 rfb2 0 rppd w=1u l=28.92u
xrfb3 rfb2 rfb3 0 rppd w=1u l=28.92u
xrfb4 rfb3 rfb4 0 rppd w=1u l=28.92u
xrfb5 rfb4 rfb5 0 rppd w=1u l=28.92u
xrfb6 rfb5 rfb6 0 rppd w=1u l=28.92u
xrfb7 rfb6 rfb7 0 rppd w=1u l=28.92u
xrfb8 rfb7 x 0 rppd w=1u l=28.92u

* wire loads between blocks
xwinp inp 0 cparasitic c=8f
xwvcm vcm 0 cparasitic c=15f
xwvbp vbp 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=10f
xwvbpc vbpc 0 cparasitic c=10f
xwvbnc vbnc 0 cparasitic c=10f
xwq q 0 cparasitic c=3f
xwqb qb 0 cparasitic c=3f
xwfb fb 0 cparasitic c=8f
xwout out 0 cparasitic c=5f
xwbuffered out_buffered 0 cparasitic c=2f

* guess of the conducting bias and of the state with the input low
.nodeset v(vbn)=0.35 v(vbp)={vdd-0.5} v(vcm)={vdd/2} v(q)=0 v(qb)={vdd}

.control
* operating point, input below both trip points
echo "comp_step: operating point"
op
let half = v(vdd) / 2
let a1_cm = (v(xdut.a1p) + v(xdut.a1n)) / 2
set a1_cm_v = "$&a1_cm"
let vcm_dc = v(vcm)
set vhalf = "$&half"
set vcm_dc = "$&vcm_dc"
echo "comp_step: VCM $vcm_dc V, threshold for Q $vhalf V"

* trip points from the slow ramp
echo "comp_step: slow ramp at 0.1 mV/ns"
save v(inp) v(q) i(vcmp_supply)
* The slow ramp can stop with "timestep too small" at inp as Q falls, on
* about one draw in sixty, and each step limit, tolerance or solver stops a
* different draw. 1 ns runs every corner, crossing and the 30 draws at tt
* and slow_hot of this cell to the end. Rerun all of them after any change.
tran 1n 3220n 0 1n
let inp_hi = 1e30
let inp_lo = 1e30
meas tran inp_hi find v(inp) when v(q)=$vhalf rise=1
meas tran inp_lo find v(inp) when v(q)=$vhalf fall=1
set trips_found = 0
if inp_hi lt 1e29 and inp_lo lt 1e29
  set trips_found = 1
end

if $trips_found
  * Refer the trip points to the DC level of VCM, because kickback moves
  * VCM by about 2 mV just as Q switches.
  let vth_hi = 1e3 * (inp_hi - $vcm_dc)
  let vth_lo = 1e3 * (inp_lo - $vcm_dc)
  let hyst = (vth_hi - vth_lo) / 2
  set vth_hi_mv = "$&vth_hi"
  set vth_lo_mv = "$&vth_lo"
  set hyst_mv = "$&hyst"
  echo "comp_step: trip points $&inp_hi V and $&inp_lo V"

  * steps to 10 mV beyond each trip point, then ramps at 5 mV/ns
  let low = inp_lo - 0.01
  let high = inp_hi + 0.01
  let middle = (low + high) / 2
  let ramp_low = inp_lo - 0.04
  let ramp_high = inp_hi + 0.04
  let ramp_up_end = 140e-9 + (ramp_high - low) / 5e6
  let ramp_down_start = ramp_up_end + 15e-9
  let ramp_down_end = ramp_down_start + (ramp_high - ramp_low) / 5e6
  let stop = ramp_down_end + 15e-9
  set middle = "$&middle"
  set inp_hi = "$&inp_hi"
  set inp_lo = "$&inp_lo"
  set ramp_down_start = "$&ramp_down_start"

  * Start from the level of the first operating point and move to the low
  * step after 3 ns. At 10 mV below the trip point the operating point
  * search failed at the slow corner and fell back on a transient, which can
  * leave the hysteretic stages undefined. The first step comes 95 ns later,
  * because the comparator's kickback settles on VCM with a time constant
  * near 40 ns.
  let start = $vhalf - 0.08
  alter @vsig[pwl] = [ 0 $&start 3n $&start 5n $&low 100n $&low 100.1n $&high 120n $&high 120.1n $&low 140n $&low $&ramp_up_end $&ramp_high $&ramp_down_start $&ramp_high $&ramp_down_end $&ramp_low ]
  echo "comp_step: steps between $&low V and $&high V, ramps at 5 mV/ns"
  tran 2p $&stop 0 20p

  * delays and supply current
  let step_rise = 1e30
  let step_fall = 1e30
  let ramp_rise = 1e30
  let ramp_fall = 1e30
  let current_low = 1e30
  let current_high = 1e30
  meas tran step_rise trig v(inp) val=$middle rise=1 td=99n targ v(q) val=$vhalf rise=1 td=99n
  meas tran step_fall trig v(inp) val=$middle fall=1 td=119n targ v(q) val=$vhalf fall=1 td=119n
  meas tran ramp_rise trig v(inp) val=$inp_hi rise=1 td=139n targ v(q) val=$vhalf rise=1 td=139n
  meas tran ramp_fall trig v(inp) val=$inp_lo fall=1 td=$ramp_down_start targ v(q) val=$vhalf fall=1 td=$ramp_down_start
  meas tran current_low avg i(vcmp_supply) from=90n to=99n
  meas tran current_high avg i(vcmp_supply) from=110n to=119n
  echo "comp_step: supply current $&current_low A with Q low, $&current_high A with Q high"

  * worse edges
  if step_rise lt 1e29 and step_fall lt 1e29
    let delay = 1e9 * step_rise
    if step_fall gt step_rise
      let delay = 1e9 * step_fall
    end
    set delay_ns = "$&delay"
  end
  if ramp_rise lt 1e29 and ramp_fall lt 1e29
    let ramp_delay = 1e9 * ramp_rise
    if ramp_fall gt ramp_rise
      let ramp_delay = 1e9 * ramp_fall
    end
    set ramp_delay_ns = "$&ramp_delay"
  end
  if current_low lt 1e29 and current_high lt 1e29
    let current = 1e6 * (current_low + current_high) / 2
    set i_cmp_ua = "$&current"
  end
else
  echo "comp_step: Q did not switch on the slow ramp"
end

* figures
echo "a1_cm_v = $a1_cm_v"
if $?vth_hi_mv
  echo "vth_hi_mv = $vth_hi_mv"
  echo "vth_lo_mv = $vth_lo_mv"
  echo "hyst_mv = $hyst_mv"
end
if $?delay_ns
  echo "delay_ns = $delay_ns"
end
if $?ramp_delay_ns
  echo "ramp_delay_ns = $ramp_delay_ns"
end
if $?i_cmp_ua
  echo "i_cmp_ua = $i_cmp_ua"
end
.endc
.end
