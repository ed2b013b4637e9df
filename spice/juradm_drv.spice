* juradm feedback and output driver
.subckt juradm_drv Q QB FB OUT VDD VSS

* feedback inverter
* Wp/Wn = 2.75 equalizes the on-resistance at tt (700 and 1940 Ohm um at 10 uA),
* so the FB levels stay symmetric about VDD/2 and Rfb sees 350 Ohm each way.
* Table row 2/4 um at 20 fF: 37 ps fall, 35 ps rise (inverter_tt).
xfbn FB QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xfbp FB QB VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2

* output inverter
* OUT is taken from FB, so its duty is exactly the complement of the duty that
* the loop holds on FB, short of this inverter's own skew. Taken from Q, it
* missed every unequal rise and fall delay of QB and the feedback inverter,
* which put 0.41 mV on the input at tt. Table row 2/4 um at 10 fF: 29 ps
* fall, 26 ps rise (inverter_tt).
xoutn OUT FB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xoutp OUT FB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* wire loads
xwq Q VSS cparasitic c=3f
xwqb QB VSS cparasitic c=3f
xwfb FB VSS cparasitic c=5f
xwout OUT VSS cparasitic c=5f
.ends juradm_drv
