* juradm integrator OTA
.subckt juradm_ota INP INN OUT VBP VBN VDD VSS

* input pair
* gm/ID 19.6 at tt, L = 1 um: 0.76 uA/um (gmid_nmos_tt); 24 um2 a device for the offset budget
xinn diode INN tail VSS sg13_lv_nmos w=24u l=1u ng=4
xinp first INP tail VSS sg13_lv_nmos w=24u l=1u ng=4

* tail, four units
xtail tail VBN VSS VSS sg13_lv_nmos w=20u l=1u ng=4

* mirror load
* 1.25 uA/um at tt, L = 0.5 um: gm/ID 12.8, fT 0.84 GHz (gmid_pmos_tt)
xdiode diode diode VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
xmirror first diode VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2

* second stage
* five mirror devices at the mirror's density, so its VSG matches the diode's
xdrive OUT first VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10
* ten units sink 60 uA at 0.6 of the typical bias
xsink OUT VBN VSS VSS sg13_lv_nmos w=50u l=1u ng=10

* Miller compensation
* 0.33 pF puts gm1/(2 pi Cc) near 190 MHz with the pair at 0.39 mS. The
* 3.4 kOhm nulling resistor lies above 1/gm2 = 0.8 kOhm, so the zero sits in
* the left half plane. Both were set on the extracted OTA at fast, which
* kept 8 deg less phase margin than the schematic with 0.29 pF and 2.9 kOhm.
xcc OUT zero cap_cmim w=15u l=15u
xrz zero first VSS rppd w=1u l=13u
.ends juradm_ota
