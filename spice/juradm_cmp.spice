* juradm hysteretic comparator
.subckt juradm_cmp INP INN Q QB VBP VBN VDD VSS

* input pair
* 5 uA/um at L = 0.3 um with the tail shared: gm/ID 14.7, VGS 0.38 V, fT
* 9.2 GHz (gmid_nmos_tt); 3.2 uA/um and VGS 0.44 V at slow (gmid_nmos_slow).
* L = 0.3 um trades 40 mV of tail headroom at slow for a pair three times
* faster than at L = 1 um.
xinp left INP tail VSS sg13_lv_nmos w=20u l=0.3u ng=4
xinn right INN tail VSS sg13_lv_nmos w=20u l=0.3u ng=4

* tail, twenty units
xtail tail VBN VSS VSS sg13_lv_nmos w=100u l=1u ng=20

* diode and cross-coupled loads
* 50 uA/um at L = 0.13 um with the whole tail on one side: VSG 0.86 V, fT
* 58 GHz (gmid_pmos_tt). Minimum length keeps the node capacitance, and so
* the delay, low. The cross-coupled width is 2.3 times the diode's, which
* sets the hysteresis near 25 mV.
xdiodel left left VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xdioder right right VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xcrossl left right VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2
xcrossr right left VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2

* single-ended stage
* Each source copies 0.75 of its diode's current, 150 uA at most at tt.
* The NMOS mirror then runs at 100 uA/um, gm/ID 4.1 and fT 53 GHz at
* L = 0.2 um (gmid_nmos_tt).
xsourcel single left VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xsourcer mirror right VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmirrord mirror mirror VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=1
xmirrors single mirror VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=1

* inverter chain
* Table rows 1/2 um at 10 fF (39 ps, 35 ps) and 2/4 um at 20 fF (37 ps,
* 35 ps), inverter_tt. Q drives the output inverter and QB, QB drives the
* feedback inverter.
xinv1n middle single VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xinv1p middle single VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinv2n Q middle VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xinv2p Q middle VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xinv3n QB Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xinv3p QB Q VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* wire loads
xwinp INP VSS cparasitic c=4f
xwinn INN VSS cparasitic c=4f
xwtail tail VSS cparasitic c=4f
xwleft left VSS cparasitic c=4f
xwright right VSS cparasitic c=4f
xwmirror mirror VSS cparasitic c=2f
xwsingle single VSS cparasitic c=3f
xwmiddle middle VSS cparasitic c=2f
xwq Q VSS cparasitic c=3f
xwqb QB VSS cparasitic c=3f
xwvbn VBN VSS cparasitic c=4f
* VBP has no load in this cell. The port keeps the bias pins of the
* comparator and the OTA alike.
xwvbp VBP VSS cparasitic c=2f
.ends juradm_cmp
