* juradm bias and common mode
.subckt juradm_bias VBP VBN VCM VDD VSS

* beta multiplier, NMOS side
* The NMOS diode is the unit device, so VBN is the gate voltage of a unit
* NMOS at the core current. 2.1 uA/um at L = 1 um: VGS 0.31 V, gm/ID 14
* (gmid_nmos_tt).
xn1 VBN VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1
* four units at 0.5 uA/um: VGS 0.23 V, gm/ID 22 (gmid_nmos_tt)
xn2 drain2 VBN src VSS sg13_lv_nmos w=20u l=1u ng=4
* 7.5 kOhm sets 10 uA at tt and about 6 uA at slow, where UT falls
xrs src VSS VSS rppd w=2u l=58u

* cascodes
* An lv NMOS at L = 1 um has gm/gds near 34 (gmid_nmos_tt), so xn2 left at
* VDS = VDD - VSG moves the current 50 %/V with the supply. The matched pair
* xn1c and xn2c holds the drain of xn2 at VBN, as xn1 sees, and leaves
* xn2c 0.14 V of VDS at slow.
xn1c casc casc VBN VSS sg13_lv_nmos w=20u l=1u ng=4
xn2c VBP casc drain2 VSS sg13_lv_nmos w=20u l=1u ng=4

* beta multiplier, PMOS side
* The PMOS diode is the unit device, so VBP is the gate voltage of a unit
* PMOS at the core current. 1.0 uA/um at L = 1 um: VSG 0.50 V, gm/ID 11
* (gmid_pmos_tt).
xp3 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
* L = 2 um raises gm/gds from 60 to 91 at VDS = 0.3 V (gmid_pmos_tt), because
* its VSD follows the supply; 0.54 uA/um at VSG 0.50 V
xp4 casc VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=2

* start-up
* The long PMOS holds start high while VBN is low, so xsinj feeds the top of
* the NMOS diode stack from VDD. Current enters casc, not VBN, because the
* cascode xn2c stays off until its gate rises. Once VBN conducts, xsdn pulls
* start to ground and the injector is reverse biased. The pull-up costs
* about 1 uA.
xsup start VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
xsdn start VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1
xsinj VDD start casc VSS sg13_lv_nmos w=1u l=0.5u ng=1

* common-mode divider
* Two equal 30 kOhm halves keep VCM ratiometric to VDD, and w = 2 um keeps
* their mismatch well inside the offset budget. The capacitors hold VCM at
* VDD/2 above the divider's corner and absorb comparator kickback.
xrtop VDD VCM VSS rppd w=2u l=231.2u
xrbot VCM VSS VSS rppd w=2u l=231.2u
xctop VDD VCM cap_cmim w=36.5u l=36.5u
xcbot VCM VSS cap_cmim w=36.5u l=36.5u

* wire loads
xwvbn VBN VSS cparasitic c=5f
xwvbp VBP VSS cparasitic c=5f
xwcasc casc VSS cparasitic c=3f
xwdrain2 drain2 VSS cparasitic c=2f
xwsrc src VSS cparasitic c=3f
xwstart start VSS cparasitic c=2f
xwvcm VCM VSS cparasitic c=5f
.ends juradm_bias
