* juradm bias and common mode
.subckt juradm_bias VBP VBN VBPC VBNC VCM VDD VSS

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

* comparator bias
* The comparator takes its own current from VGS/R, where VGS belongs to a
* long NMOS in moderate inversion. Its VGS rises faster than the rppd from
* tt to the slow corner, so the comparator keeps its current at slow,
* where the PTAT current of the beta multiplier falls to 0.66. The OTA
* keeps VBP and VBN.
* 1 uA/um at L = 4 um: VGS 0.33 V at tt, 0.39 V at slow, 0.35 V at
* slow_hot (gmid_nmos_tt, gmid_nmos_slow, gmid_nmos_slow_hot)
xvgs follow vgs VSS VSS sg13_lv_nmos w=3.75u l=4u ng=1
xrvgs vgs VSS VSS rppd w=0.5u l=117u
* xrsupply feeds xrvgs from VDD, so the follower carries VGS/R less a
* share that grows with the supply. The comparator's own current rises
* with VDD through its tails' output conductance, and this partly evens
* it out between tt at 1.2 V and the slow corners at 1.08 V. A stronger
* share moves the current by more than 10 % from 1.08 to 1.32 V, which
* bias_start would read as a late start.
xrsupply VDD vgs VSS rppd w=0.5u l=1750u
* The follower holds VGS across xrvgs and works in weak inversion, so its
* VDS,sat fits between the low-density diode and xrvgs at slow.
xfollow cref follow vgs VSS sg13_lv_nmos w=10u l=0.5u ng=2

* low-density PMOS diode and its copies
* 0.2 uA/um at L = 1 um: VSG 0.47 V at slow (gmid_pmos_slow), which leaves
* the follower about 0.17 V of VDS.
xcref cref cref VDD VDD sg13_lv_pmos w=25u l=1u ng=2
xvgsfeed follow cref VDD VDD sg13_lv_pmos w=20u l=1u ng=2
xcsource VBNC cref VDD VDD sg13_lv_pmos w=25u l=1u ng=2

* comparator bias outputs
* VBNC feeds A3's tail and the bleeds at the VBN unit's density, 2.1 uA/um,
* and VBPC the low-density source at the VBP unit's, 1.0 uA/um
* (gmid_nmos_tt, gmid_pmos_tt, L = 1 um). The NMOS diode is 1.3 half
* units wide, because the PMOS copy's drain sits higher than its diode.
xcndiode VBNC VBNC VSS VSS sg13_lv_nmos w=3.2u l=1u ng=1
xcsink csink VBNC VSS VSS sg13_lv_nmos w=3.2u l=1u ng=1
* The cascode holds the sink's drain near VBNC, so VBPC does not follow the
* supply through the sink's output conductance.
xccascode VBPC follow csink VSS sg13_lv_nmos w=2u l=0.5u ng=1
xcdiode VBPC VBPC VDD VDD sg13_lv_pmos w=5u l=1u ng=1

* comparator bias start-up
* The VGS/R loop also rests with no current. While VBNC is low, the long
* PMOS holds cstart high and xcinject feeds the follower's gate. Once VBNC
* conducts, xcstartdown pulls cstart to ground and the injector turns off.
xcstartup cstart VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
xcstartdown cstart VBNC VSS VSS sg13_lv_nmos w=5u l=1u ng=1
xcinject VDD cstart follow VSS sg13_lv_nmos w=1u l=0.5u ng=1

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
xwvbpc VBPC VSS cparasitic c=5f
xwvbnc VBNC VSS cparasitic c=5f
xwfollow follow VSS cparasitic c=2f
xwvgs vgs VSS cparasitic c=3f
xwcref cref VSS cparasitic c=3f
xwcsink csink VSS cparasitic c=2f
xwcstart cstart VSS cparasitic c=2f
xwvcm VCM VSS cparasitic c=5f
.ends juradm_bias
