juradm bias start-up on fast and slow supply ramps
.include ../spice/juradm_bias.spice
.param vdd=1.2
.param ramp=1u

* ramped supply, with the bias current metered apart
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbias_supply vdd vdd_bias 0

xbias vbp vbn vbpc vbnc vcm vdd_bias 0 juradm_bias

* gate loads of the OTA and comparator
xload_n vdd vbn 0 0 sg13_lv_nmos w=70u l=1u ng=14
xload_nc vdd vbnc 0 0 sg13_lv_nmos w=60u l=1u ng=12
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f
xwvbpc vbpc 0 cparasitic c=10f
xwvbnc vbnc 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=15f

* measured unit NMOS
* Its drain follows VBN, so it reads the current at VDS = VGS that defines
* VBN. A drain on VDD would add its own 10 % of DIBL over the supply range.
edrain vbn_buffer 0 vbn 0 1
vsense vbn_buffer drain 0
xunit drain vbn 0 0 sg13_lv_nmos w=5u l=1u ng=1

* comparator's low-density source into its diode
vsense_cmp vdd source_cmp 0
xsource_cmp low vbpc source_cmp source_cmp sg13_lv_pmos w=10u l=1u ng=1
xdiode_cmp low low 0 0 sg13_lv_nmos w=13u l=1u ng=1

* second copy released from its off state at full supply
* A supply ramp from rest pulls VBP below VDD through its capacitance to
* ground and can start the core without help. This copy starts with both
* bias loops off, so only their start-up devices can turn them on. It is
* released a second time from its zero-current operating point.
vdd_held vdd_held 0 {vdd}
xbias_held vbp_held vbn_held vbpc_held vbnc_held vcm_held vdd_held 0 juradm_bias
xload_n_held vdd_held vbn_held 0 0 sg13_lv_nmos w=70u l=1u ng=14
xload_nc_held vdd_held vbnc_held 0 0 sg13_lv_nmos w=60u l=1u ng=12
xwvbn_held vbn_held 0 cparasitic c=10f
xwvbp_held vbp_held 0 cparasitic c=10f
xwvbpc_held vbpc_held 0 cparasitic c=10f
xwvbnc_held vbnc_held 0 cparasitic c=10f
xwvcm_held vcm_held 0 cparasitic c=15f
edrain_held vbn_buffer_held 0 vbn_held 0 1
vsense_held vbn_buffer_held drain_held 0
xunit_held drain_held vbn_held 0 0 sg13_lv_nmos w=5u l=1u ng=1
vsense_cmp_held vdd_held source_cmp_held 0
xsource_cmp_held low_held vbpc_held source_cmp_held source_cmp_held sg13_lv_pmos w=10u l=1u ng=1
xdiode_cmp_held low_held low_held 0 0 sg13_lv_nmos w=13u l=1u ng=1

* zero-current state of both loops
.ic v(vbn_held)=0 v(vbp_held)={vdd} v(xbias_held.casc)=0 v(xbias_held.drain2)=0
.ic v(xbias_held.src)=0 v(vbnc_held)=0 v(vbpc_held)={vdd} v(xbias_held.follow)=0
.ic v(xbias_held.vgs)=0 v(xbias_held.cref)={vdd} v(xbias_held.csink)=0

* reference copy started in the conducting state
* Its current at the end of each run is the settled value. A reference
* taken from the ramped copy itself would be leakage if the core stayed off.
vdd_reference vdd_reference 0 {vdd}
xbias_reference vbp_reference vbn_reference vbpc_reference vbnc_reference vcm_reference vdd_reference 0 juradm_bias
xload_n_reference vdd_reference vbn_reference 0 0 sg13_lv_nmos w=70u l=1u ng=14
xload_nc_reference vdd_reference vbnc_reference 0 0 sg13_lv_nmos w=60u l=1u ng=12
xwvbn_reference vbn_reference 0 cparasitic c=10f
xwvbp_reference vbp_reference 0 cparasitic c=10f
xwvbpc_reference vbpc_reference 0 cparasitic c=10f
xwvbnc_reference vbnc_reference 0 cparasitic c=10f
xwvcm_reference vcm_reference 0 cparasitic c=15f
edrain_reference vbn_buffer_reference 0 vbn_reference 0 1
vsense_reference vbn_buffer_reference drain_reference 0
xunit_reference drain_reference vbn_reference 0 0 sg13_lv_nmos w=5u l=1u ng=1
vsense_cmp_reference vdd_reference source_cmp_reference 0
xsource_cmp_reference low_reference vbpc_reference source_cmp_reference source_cmp_reference sg13_lv_pmos w=10u l=1u ng=1
xdiode_cmp_reference low_reference low_reference 0 0 sg13_lv_nmos w=13u l=1u ng=1
.ic v(vbn_reference)=0.4 v(vbp_reference)={vdd-0.55} v(vcm_reference)={vdd/2}
.ic v(vbnc_reference)=0.4 v(vbpc_reference)={vdd-0.55} v(xbias_reference.cref)={vdd-0.45}
.ic v(xbias_reference.follow)=0.75 v(xbias_reference.vgs)=0.35

* ramped copy at rest in the release run
* The release run sets its supply to 0 V. These values equal its uic start,
* so the ramps do not change.
.ic v(vbn)=0 v(vbp)=0 v(vcm)=0 v(vbnc)=0 v(vbpc)=0
.ic v(xbias.cref)=0 v(xbias.follow)=0 v(xbias.vgs)=0

.control
set bias_up_ok = 1

* ramp runs from rest
set worst_start = 0
set worst_end_error = 0
set worst_vcm = 0
set restart = 0
save v(vdd) v(vcm) i(vsense) i(vsense_cmp) v(vcm_held) i(vsense_held) i(vsense_cmp_held)
save i(vsense_reference) i(vsense_cmp_reference) i(vbias_supply)
foreach ramp_now 1e-6 100e-6
  echo "bias_up: supply ramp of $ramp_now s from rest"
  alterparam ramp = $ramp_now
  reset
  let stop_now = $ramp_now + 3e-6
  let step_now = $ramp_now / 1000
  tran $&step_now $&stop_now 0 $&step_now uic

  * settled currents of the conducting copy
  let reference_now = i(vsense_reference)
  let reference_points = length(reference_now)
  let reference_end = reference_now[reference_points - 1]
  let reference_cmp_now = i(vsense_cmp_reference)
  let reference_cmp_end = reference_cmp_now[reference_points - 1]
  let supply_now = i(vbias_supply)
  let bias_supply_end = supply_now[reference_points - 1]
  let vdd_vector = v(vdd)
  let supply_end = vdd_vector[reference_points - 1]
  set reference = "$&reference_end"
  set reference_cmp = "$&reference_cmp_end"
  set bias_supply = "$&bias_supply_end"
  set supply = "$&supply_end"
  echo "bias_up: conducting copy settles at $reference A (OTA) and $reference_cmp A (comparator)"

  * A reference that never conducted would let a copy stuck at zero pass.
  if $reference lt 1e-6 or $reference_cmp lt 1e-6
    echo "bias_up: the conducting copy lost its current"
    set bias_up_ok = 0
  end

  * OTA and comparator currents of the ramped copy, then of the held copy
  let copies = 2
  if $ramp_now lt 2e-6
    let copies = 4
  end
  let copy = 0
  while copy lt copies
    if copy lt 2
      let vcm_now = v(vcm)
      let vdd_now = v(vdd)
      let t_cross = $ramp_now * 1.08 / $supply
    else
      let vcm_now = v(vcm_held)
      let vdd_now = $supply + 0 * vcm_now
      let t_cross = 0
    end
    if copy eq 0
      let i_ref = $reference
      let current = i(vsense)
      set copy_name = "OTA bias"
    end
    if copy eq 1
      let i_ref = $reference_cmp
      let current = i(vsense_cmp)
      set copy_name = "comparator bias"
    end
    if copy eq 2
      let i_ref = $reference
      let current = i(vsense_held)
      set copy_name = "held OTA bias"
    end
    if copy eq 3
      let i_ref = $reference_cmp
      let current = i(vsense_cmp_held)
      set copy_name = "held comparator bias"
    end

    * last sample outside the 10 % band, then the band entry after it
    let points = length(current)
    let outside = abs(current - i_ref) gt 0.1 * i_ref
    let index = vector(points)
    let last = vecmax(outside * index)
    if last ge points - 1
      echo "bias_up: the $copy_name current never settled inside the band"
      set bias_up_ok = 0
      let t_settled = time[points - 1]
    else
      let current_a = current[last]
      let current_b = current[last + 1]
      let edge = 0.9 * i_ref
      if current_a gt i_ref
        let edge = 1.1 * i_ref
      end
      let time_a = time[last]
      let time_b = time[last + 1]
      let t_settled = time_a + (edge - current_a) / (current_b - current_a) * (time_b - time_a)
    end
    let late = t_settled - t_cross
    if late lt 0
      let late = 0
    end
    if copy lt 2
      echo "bias_up: $copy_name settled at $&t_settled s, supply crossed 1.08 V at $&t_cross s"
    else
      echo "bias_up: $copy_name settled at $&t_settled s after release"
      if late gt $restart
        set restart = "$&late"
      end
    end

    * worst over every start and both currents
    let end_error = abs(current[points - 1] - i_ref) / i_ref * 100
    let vcm_error = vcm_now[points - 1] - vdd_now[points - 1] / 2
    if late gt $worst_start
      set worst_start = "$&late"
    end
    if end_error gt $worst_end_error
      set worst_end_error = "$&end_error"
    end
    if abs(vcm_error) gt abs($worst_vcm)
      set worst_vcm = "$&vcm_error"
    end
    let copy = copy + 1
  end
end

* release from the zero-current operating point
* A uic start leaves every node without an .ic at 0 V, and the currents of
* that inconsistent state can start a loop that has no start-up device.
* This run solves the operating point with the .ic nodes held, so the rest
* of each copy is consistent with the zero-current state, and releases them
* at t = 0. Gmin stepping, source stepping and the transient fallback each
* leave that state and print only a note, so they are turned off, and an
* operating point that plain Newton cannot reach fails the run.
echo "bias_up: held copy released from its zero-current operating point"
alter vdd dc = 0
optran 1 0 0 0 10u 0
tran 1n 1u
if $sim_status ne 0
  echo "bias_up: no operating point at the zero-current state"
  set bias_up_ok = 0
else
  let zero_current = i(vsense_held)
  let zero_current_cmp = i(vsense_cmp_held)
  let zero_points = length(zero_current)
  let zero_start = zero_current[0]
  let zero_start_cmp = zero_current_cmp[0]
  let zero_end = zero_current[zero_points - 1]
  let zero_end_cmp = zero_current_cmp[zero_points - 1]
  echo "bias_up: zero-current operating point draws $&zero_start A (OTA) and $&zero_start_cmp A (comparator)"
  echo "bias_up: 1 us after release, $&zero_end A (OTA) and $&zero_end_cmp A (comparator)"
  let i_zero_ua = zero_end * 1e6
  let i_zero_cmp_ua = zero_end_cmp * 1e6
  echo "i_zero_ua = $&i_zero_ua"
  echo "i_zero_cmp_ua = $&i_zero_cmp_ua"

  * A loop that rests there has no working start-up device.
  if zero_end lt 0.9 * $reference
    echo "bias_up: the OTA bias stays off after release from the zero-current state"
    set bias_up_ok = 0
  end
  if zero_end_cmp lt 0.9 * $reference_cmp
    echo "bias_up: the comparator bias stays off after release from the zero-current state"
    set bias_up_ok = 0
  end
end

* figures
let i_ref_ua = $reference * 1e6
let i_ref_cmp_ua = $reference_cmp * 1e6
let i_bias_ua = $bias_supply * 1e6
let t_start_us = $worst_start * 1e6
let t_restart_us = $restart * 1e6
let ramp_end_err_pct = $worst_end_error
let vcm_err_mv = $worst_vcm * 1e3
echo "i_ref_ua = $&i_ref_ua"
echo "i_ref_cmp_ua = $&i_ref_cmp_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "ramp_end_err_pct = $&ramp_end_err_pct"
echo "vcm_err_mv = $&vcm_err_mv"
if $bias_up_ok
  echo "t_restart_us = $&t_restart_us"
  echo "t_start_us = $&t_start_us"
end
.endc
.end
