juradm comparator headroom in both output states
.include ../spice/juradm_cmp.spice
.include ../spice/juradm_bias.spice
.include ../spice/juradm_drv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vdd_dig=1.2

* supplies and bias
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
xbias vbp vbn vbpc vbnc vcm vdd 0 juradm_bias

* input 80 mV below VCM, beyond the low trip point
vsig source 0 pwl(0 {vdd/2-0.08} 1 {vdd/2-0.08})
rsource source inp 50

* comparator with its driver and output cell
xdut inp vcm q qb vbpc vbnc vdd 0 juradm_cmp
xdrv q qb fb out vdd 0 juradm_drv
xload out_buffered out vdd_dig 0 sg13g2_buf_1
vx x 0 {vdd/2}
xrfb fb x 0 rppd w=1u l=231.2u

* wire loads between blocks
xwinp inp 0 cparasitic c=8f
xwvcm vcm 0 cparasitic c=15f
xwvbp vbp 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=10f
xwvbpc vbpc 0 cparasitic c=10f
xwvbnc vbnc 0 cparasitic c=10f

.nodeset v(vbn)=0.35 v(vbp)={vdd-0.5} v(vcm)={vdd/2}

.control
set least = 1e3
set least_name = none

* input below the low trip point, Q low
op
echo "cmp_headroom: Q low at $&v(q) V"
let least = $least
let a1_cm = (v(xdut.a1p) + v(xdut.a1n)) / 2
set a1_cm_q_low_v = "$&a1_cm"

* VDS - VDS,sat of every pair device and tail
let margin = 1e3 * (@n.xdut.xa1p.nsg13_lv_nmos[vds] - @n.xdut.xa1p.nsg13_lv_nmos[vdss])
set a1p_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a1p_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa1n.nsg13_lv_nmos[vds] - @n.xdut.xa1n.nsg13_lv_nmos[vdss])
set a1n_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a1n_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa2p.nsg13_lv_nmos[vds] - @n.xdut.xa2p.nsg13_lv_nmos[vdss])
set a2p_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a2p_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa2n.nsg13_lv_nmos[vds] - @n.xdut.xa2n.nsg13_lv_nmos[vdss])
set a2n_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a2n_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa3p.nsg13_lv_nmos[vds] - @n.xdut.xa3p.nsg13_lv_nmos[vdss])
set a3p_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a3p_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa3n.nsg13_lv_nmos[vds] - @n.xdut.xa3n.nsg13_lv_nmos[vdss])
set a3n_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a3n_q_low_mv
end
let margin = 1e3 * (@n.xdut.xlastp.nsg13_lv_nmos[vds] - @n.xdut.xlastp.nsg13_lv_nmos[vdss])
set lastp_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = lastp_q_low_mv
end
let margin = 1e3 * (@n.xdut.xlastn.nsg13_lv_nmos[vds] - @n.xdut.xlastn.nsg13_lv_nmos[vdss])
set lastn_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = lastn_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa1tail.nsg13_lv_nmos[vds] - @n.xdut.xa1tail.nsg13_lv_nmos[vdss])
set a1tail_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a1tail_q_low_mv
end
let margin = 1e3 * (@n.xdut.xhystail.nsg13_lv_nmos[vds] - @n.xdut.xhystail.nsg13_lv_nmos[vdss])
set hystail_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = hystail_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa2tail.nsg13_lv_nmos[vds] - @n.xdut.xa2tail.nsg13_lv_nmos[vdss])
set a2tail_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a2tail_q_low_mv
end
let margin = 1e3 * (@n.xdut.xa3tail.nsg13_lv_nmos[vds] - @n.xdut.xa3tail.nsg13_lv_nmos[vdss])
set a3tail_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a3tail_q_low_mv
end
let margin = 1e3 * (@n.xdut.xtail.nsg13_lv_nmos[vds] - @n.xdut.xtail.nsg13_lv_nmos[vdss])
set tail_q_low_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = tail_q_low_mv
end
set least = "$&least"

* input above the high trip point, Q high
* The input steps up in a transient that starts from the first operating
* point, and the figures are read at its end. A second operating point
* search with the input high failed at the slow corner.
let level = v(vcm) + 0.08
let low = v(source)
alter @vsig[pwl] = [ 0 $&low 10n $&low 11n $&level 1 $&level ]
tran 1n 300n 0 1n
let last = length(v(q)) - 1
let q_end = v(q)[last]
echo "cmp_headroom: Q high at $&q_end V"
let least = $least
let a1_cm = (v(xdut.a1p)[last] + v(xdut.a1n)[last]) / 2
set a1_cm_q_high_v = "$&a1_cm"

* VDS - VDS,sat of every pair device and tail
let margin = 1e3 * (@n.xdut.xa1p.nsg13_lv_nmos[vds] - @n.xdut.xa1p.nsg13_lv_nmos[vdss])
set a1p_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a1p_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa1n.nsg13_lv_nmos[vds] - @n.xdut.xa1n.nsg13_lv_nmos[vdss])
set a1n_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a1n_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa2p.nsg13_lv_nmos[vds] - @n.xdut.xa2p.nsg13_lv_nmos[vdss])
set a2p_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a2p_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa2n.nsg13_lv_nmos[vds] - @n.xdut.xa2n.nsg13_lv_nmos[vdss])
set a2n_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a2n_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa3p.nsg13_lv_nmos[vds] - @n.xdut.xa3p.nsg13_lv_nmos[vdss])
set a3p_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a3p_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa3n.nsg13_lv_nmos[vds] - @n.xdut.xa3n.nsg13_lv_nmos[vdss])
set a3n_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a3n_q_high_mv
end
let margin = 1e3 * (@n.xdut.xlastp.nsg13_lv_nmos[vds] - @n.xdut.xlastp.nsg13_lv_nmos[vdss])
set lastp_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = lastp_q_high_mv
end
let margin = 1e3 * (@n.xdut.xlastn.nsg13_lv_nmos[vds] - @n.xdut.xlastn.nsg13_lv_nmos[vdss])
set lastn_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = lastn_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa1tail.nsg13_lv_nmos[vds] - @n.xdut.xa1tail.nsg13_lv_nmos[vdss])
set a1tail_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a1tail_q_high_mv
end
let margin = 1e3 * (@n.xdut.xhystail.nsg13_lv_nmos[vds] - @n.xdut.xhystail.nsg13_lv_nmos[vdss])
set hystail_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = hystail_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa2tail.nsg13_lv_nmos[vds] - @n.xdut.xa2tail.nsg13_lv_nmos[vdss])
set a2tail_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a2tail_q_high_mv
end
let margin = 1e3 * (@n.xdut.xa3tail.nsg13_lv_nmos[vds] - @n.xdut.xa3tail.nsg13_lv_nmos[vdss])
set a3tail_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = a3tail_q_high_mv
end
let margin = 1e3 * (@n.xdut.xtail.nsg13_lv_nmos[vds] - @n.xdut.xtail.nsg13_lv_nmos[vdss])
set tail_q_high_mv = "$&margin"
if margin lt least
  let least = margin
  set least_name = tail_q_high_mv
end
set least = "$&least"

* figures
echo "a1_cm_q_low_v = $a1_cm_q_low_v"
echo "a1p_q_low_mv = $a1p_q_low_mv"
echo "a1n_q_low_mv = $a1n_q_low_mv"
echo "a2p_q_low_mv = $a2p_q_low_mv"
echo "a2n_q_low_mv = $a2n_q_low_mv"
echo "a3p_q_low_mv = $a3p_q_low_mv"
echo "a3n_q_low_mv = $a3n_q_low_mv"
echo "lastp_q_low_mv = $lastp_q_low_mv"
echo "lastn_q_low_mv = $lastn_q_low_mv"
echo "a1tail_q_low_mv = $a1tail_q_low_mv"
echo "hystail_q_low_mv = $hystail_q_low_mv"
echo "a2tail_q_low_mv = $a2tail_q_low_mv"
echo "a3tail_q_low_mv = $a3tail_q_low_mv"
echo "tail_q_low_mv = $tail_q_low_mv"
echo "a1_cm_q_high_v = $a1_cm_q_high_v"
echo "a1p_q_high_mv = $a1p_q_high_mv"
echo "a1n_q_high_mv = $a1n_q_high_mv"
echo "a2p_q_high_mv = $a2p_q_high_mv"
echo "a2n_q_high_mv = $a2n_q_high_mv"
echo "a3p_q_high_mv = $a3p_q_high_mv"
echo "a3n_q_high_mv = $a3n_q_high_mv"
echo "lastp_q_high_mv = $lastp_q_high_mv"
echo "lastn_q_high_mv = $lastn_q_high_mv"
echo "a1tail_q_high_mv = $a1tail_q_high_mv"
echo "hystail_q_high_mv = $hystail_q_high_mv"
echo "a2tail_q_high_mv = $a2tail_q_high_mv"
echo "a3tail_q_high_mv = $a3tail_q_high_mv"
echo "tail_q_high_mv = $tail_q_high_mv"
echo "cmp_headroom: least headroom in $least_name"
echo "min_headroom_mv = $least"
.endc
.end
