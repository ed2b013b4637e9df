* juradm hysteretic comparator
.subckt juradm_cmp INP INN Q QB VBP VBN VDD VSS

* low-density bias
* One VBP unit (gmid_pmos_tt, L = 1 um, 1.0 uA/um) feeds a diode at
* 0.77 uA/um. Its copies keep VDS,sat at 0.13 V at tt and 0.15 V at
* slow_hot (gmid_nmos_tt, gmid_nmos_slow_hot, L = 1 um), which the first
* stage needs at the mid-supply common mode. The comparator's bias holds
* its current at the cold corner, so the diode and every copy are 1.3
* units wide to keep that density there.
xlowsource low VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
xlowdiode low low VSS VSS sg13_lv_nmos w=13u l=1u ng=1

* first preamplifier
* gmid_nmos_tt, L = 0.3 um, VDS = 0.6 V: 2.0 uA/um, gm/ID 19.6, VGS 0.31 V;
* 1.1 uA/um, VGS 0.38 V at slow (gmid_nmos_slow). The pair grew with its
* tail to stay at this density, so its VGS and the tail's headroom do not
* change with the current.
xa1p a1n INP a1tail VSS sg13_lv_nmos w=40u l=0.3u ng=4
xa1n a1p INN a1tail VSS sg13_lv_nmos w=40u l=0.3u ng=4
* sixteen low-density units of 13 um, 160 uA at tt
xa1tail a1tail low VSS VSS sg13_lv_nmos w=208u l=1u ng=16
* 2.8 kOhm loads, gm R of 4.4 from the table row above. The three stages'
* loads are 0.5 um wide at about half the length of a 1 um one, which
* quarters their area on the signal nodes. Each length gives the 1 um
* resistor's value within 0.2% at the fast corner and up to 0.9% less at
* the other corners, where the narrow rppd's end resistance weighs more.
xa1top VDD a1top VSS rppd w=1u l=2.3u
xa1loadp a1top a1p VSS rppd w=0.5u l=5.15u
xa1loadn a1top a1n VSS rppd w=0.5u l=5.15u

* hysteresis current
* Q and QB steer 30 uA (three low-density units, 0.77 uA/um) into one
* load of the first stage, so the trip points sit near +-I_h/gm1 and the
* current switches only after Q has. Each step starts from beyond the
* other trip point, so a smaller hysteresis shortens the delay, and f0
* rises with it at every corner.
xhystail hystail low VSS VSS sg13_lv_nmos w=39u l=1u ng=3
xhysp a1n Q hystail VSS sg13_lv_nmos w=1u l=0.13u ng=1
xhysn a1p QB hystail VSS sg13_lv_nmos w=1u l=0.13u ng=1

* second preamplifier
* gmid_nmos_tt, L = 0.13 um: 10 uA/um, gm/ID 13.4, fT 65 GHz. The 6 um
* pair loads A1 lightly, and its tail keeps about 30 mV of headroom at
* slow_hot.
xa2p a2n a1p a2tail VSS sg13_lv_nmos w=6u l=0.13u ng=2
xa2n a2p a1n a2tail VSS sg13_lv_nmos w=6u l=0.13u ng=2
* twelve low-density units of 13 um, 120 uA at tt
xa2tail a2tail low VSS VSS sg13_lv_nmos w=156u l=1u ng=12
* 3.9 kOhm loads, gm R of 3.2 from the table row above
xa2top VDD a2top VSS rppd w=1u l=4.5u
xa2loadp a2top a2p VSS rppd w=0.5u l=7.41u
xa2loadn a2top a2n VSS rppd w=0.5u l=7.41u

* third preamplifier
* gmid_nmos_tt, L = 0.13 um: 10 uA/um, gm/ID 13.1, fT 70 GHz. The narrow
* pair's larger VGS keeps it in saturation below the lowered outputs.
xa3p a3n a2p a3tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
xa3n a3p a2n a3tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
* eight VBN units (gmid_nmos_tt, L = 1 um, 2.1 uA/um), 80 uA at tt
xa3tail a3tail VBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8
* 4.7 kOhm loads, gm R of 2.5 from the table row above. The top resistor
* drops the most of the three, which lowers the last pair's sources and
* gives that pair its headroom at slow.
xa3top VDD a3top VSS rppd w=1u l=10u
xa3loadp a3top a3p VSS rppd w=0.5u l=8.94u
xa3loadn a3top a3n VSS rppd w=0.5u l=8.94u

* The top resistors drop each stage's whole tail current, 0.12 to 0.21 V
* at tt. A switched stage then leaves its off side that far below VDD,
* so the on device of the next pair stays in saturation. A bleed current
* would do the same but adds current and drain capacitance on the signal
* nodes.

* last stage
* gmid_nmos_tt, L = 0.13 um: 10 uA/um a side at balance, gm/ID 13.1
xlastp left a3p tail VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
xlastn right a3n tail VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
* seven low-density units of 13 um, 70 uA at tt
xtail tail low VSS VSS sg13_lv_nmos w=91u l=1u ng=7

* diode and cross-coupled loads
* The on side carries tail and bleed, near 15 uA/um at tt: VSG 0.62 V, and
* 0.66 V at slow_hot (gmid_pmos_tt, gmid_pmos_slow_hot, L = 0.13 um).
* The narrow diodes keep the capacitance of left and right low, which
* sets the speed of this stage.
* The cross-coupled devices run at the diode's density with 0.13 of its
* width. k is kept this small because a larger k raises the stage's gain
* only by lowering its pole.
xdiodel left left VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2
xdioder right right VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2
xcrossl left right VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=2
xcrossr right left VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=2
* Two VBN units a side (gmid_nmos_tt, L = 1 um, 2.1 uA/um, 20 uA) keep
* the off-side diode conducting. Without them the off side rises to VDD
* and must fall a whole VSG on the next edge.
xbleedl left VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2
xbleedr right VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* single-ended stage
* Each source copies its diode. The mirror runs near 36 uA/um at
* L = 0.2 um, gm/ID 7.5 and fT 42 GHz (gmid_nmos_tt). Its output device
* is 1.4 times the diode. The stronger pull-down speeds up the falling
* edge of Q, the slower one at slow_hot, at some cost to the rising one.
xsourcel single left VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2
xsourcer mirror right VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2
xmirrord mirror mirror VSS VSS sg13_lv_nmos w=2.5u l=0.2u ng=2
xmirrors single mirror VSS VSS sg13_lv_nmos w=3.5u l=0.2u ng=2

* inverter chain
* 1.5 times the table row 2/4 um, which gives 56 ps and 51 ps into 20 fF
* (inverter_slow). Q drives QB and one hysteresis switch, and QB drives
* the feedback inverter and the other.
xinv1n middle single VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xinv1p middle single VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* The 15.5 kOhm feedback resistor holds single within about 0.2 V of the
* first inverter's threshold at slow, so single no longer slews rail to
* rail near the trip point. The stage current flows through it, which
* keeps single far enough from the threshold that the inverter draws
* little crossover current once the stage has switched.
xfeedback middle single VSS rppd w=0.5u l=30u
* The second inverter is skewed to 6/5 um, 3 and 1.25 times the row 2/4 um
* of inverter_slow_hot, because the falling edge of Q is the slower one
* there. Its NMOS drain is shared between two fingers.
xinv2n Q middle VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xinv2p Q middle VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
xinv3n QB Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xinv3p QB Q VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends juradm_cmp
