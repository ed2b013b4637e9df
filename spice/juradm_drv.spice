* juradm feedback and output driver
.subckt juradm_drv Q QB FB OUT VDD VSS

* feedback inverter
* Wp/Wn = 2.75 equalizes the on-resistance at tt (700 and 1940 Ohm um at 10 uA),
* so the FB levels stay symmetric about VDD/2 and Rfb sees 350 Ohm each way.
* Table row 2/4 um at 20 fF: 37 ps fall, 35 ps rise (inverter_tt).
xfbn FB QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xfbp FB QB VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2

* output inverter
* A copy of the feedback inverter, so Q and QB carry equal loads and OUT
* keeps the same rise and fall delays as FB.
xoutn OUT Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xoutp OUT Q VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2

* wire loads
xwq Q VSS cparasitic c=3f
xwqb QB VSS cparasitic c=3f
xwfb FB VSS cparasitic c=5f
xwout OUT VSS cparasitic c=5f
.ends juradm_drv
