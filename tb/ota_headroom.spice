juradm OTA headroom at the integrator operating point
.include ../spice/juradm_ota.spice
.include ../spice/juradm_bias.spice
.param vdd=1.2 vdd_dig=1.2

* supplies and bias
vdd vdd 0 {vdd}
xbias vbp vbn vbpc vbnc vcm vdd 0 juradm_bias
xwvbp vbp 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=10f
xwvbpc vbpc 0 cparasitic c=10f
xwvbnc vbnc 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=15f

* OTA as a follower
* At DC no current flows in Rin or Rfb and Cint is open, so the loaded
* integrator sits where a follower at VCM does.
xota vcm vint vint vbp vbn vdd 0 juradm_ota
xwvint vint 0 cparasitic c=8f

.nodeset v(vbn)=0.42 v(vbp)=0.55 v(vint)={vdd/2}

.control
op

* headroom of each device, VDS - VDS,sat
let inn = @n.xota.xinn.nsg13_lv_nmos[vds] - @n.xota.xinn.nsg13_lv_nmos[vdss]
let inp = @n.xota.xinp.nsg13_lv_nmos[vds] - @n.xota.xinp.nsg13_lv_nmos[vdss]
let tail = @n.xota.xtail.nsg13_lv_nmos[vds] - @n.xota.xtail.nsg13_lv_nmos[vdss]
let sink = @n.xota.xsink.nsg13_lv_nmos[vds] - @n.xota.xsink.nsg13_lv_nmos[vdss]
let mirror = abs(@n.xota.xmirror.nsg13_lv_pmos[vds]) - abs(@n.xota.xmirror.nsg13_lv_pmos[vdss])
let drive = abs(@n.xota.xdrive.nsg13_lv_pmos[vds]) - abs(@n.xota.xdrive.nsg13_lv_pmos[vdss])

* worst pair side
let pair = inn
if inp lt inn
  let pair = inp
end
let pair_headroom_mv = 1e3 * pair
let tail_headroom_mv = 1e3 * tail
let sink_headroom_mv = 1e3 * sink
let mirror_headroom_mv = 1e3 * mirror
let drive_headroom_mv = 1e3 * drive
let vint_err_mv = 1e3 * (v(vint) - v(vcm))

* worst of all
let least = pair
if tail lt least
  let least = tail
end
if sink lt least
  let least = sink
end
if mirror lt least
  let least = mirror
end
if drive lt least
  let least = drive
end
let min_headroom_mv = 1e3 * least

echo "pair_headroom_mv = $&pair_headroom_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "mirror_headroom_mv = $&mirror_headroom_mv"
echo "drive_headroom_mv = $&drive_headroom_mv"
echo "sink_headroom_mv = $&sink_headroom_mv"
echo "min_headroom_mv = $&min_headroom_mv"
echo "follower_err_mv = $&vint_err_mv"
.endc
.end
