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
* The sink sits at VDS = 0.6 V against the tail's 0.3 V, so it carries 2.9
* tail currents (114 uA at tt) instead of 2.5. The drive must carry that at
* the diode's VSG of 0.53 V, where it gives 2.46 uA/um at VSD = 0.6 V
* (gmid_pmos_tt, L = 0.5 um). Five mirror widths (40 um) would leave the
* first stage 15 mV below the diode and X 0.72 mV below VCM.
xdrive OUT first VDD VDD sg13_lv_pmos w=46u l=0.5u ng=10
* ten units sink 60 uA at 0.6 of the typical bias
xsink OUT VBN VSS VSS sg13_lv_nmos w=50u l=1u ng=10

* Miller compensation
* 0.35 pF puts gm1/(2 pi Cc) near 180 MHz with the pair at 0.39 mS. The
* 3.4 kOhm nulling resistor lies above 1/gm2 = 0.8 kOhm, so the zero sits in
* the left half plane. Both were set on the extracted OTA at fast, which
* kept 8 deg less phase margin than the schematic with 0.29 pF and 2.9 kOhm.
* Cc is 15.2 um square, not 15 um, to hold the phase margin with the wider
* drive's gate on the first stage.
xcc OUT zero cap_cmim w=15.2u l=15.2u
xrz zero first VSS rppd w=1u l=13u
.ends juradm_ota
