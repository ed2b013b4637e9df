* juradm asynchronous delta modulator
.subckt juradm VIN OUT VCM VDD VSS
xbias VBP VBN VBPC VBNC VCM VDD VSS juradm_bias
xrc VIN FB X VINT VSS juradm_rc
xota VCM X VINT VBP VBN VDD VSS juradm_ota
xcmp VINT VCM Q QB VBPC VBNC VDD VSS juradm_cmp
xdrv Q QB FB OUT VDD VSS juradm_drv

* wire loads between blocks
xwvbp VBP VSS cparasitic c=10f
xwvbn VBN VSS cparasitic c=10f
xwvbpc VBPC VSS cparasitic c=10f
xwvbnc VBNC VSS cparasitic c=10f
xwvcm VCM VSS cparasitic c=15f
xwx X VSS cparasitic c=5f
xwvint VINT VSS cparasitic c=8f
xwq Q VSS cparasitic c=3f
xwqb QB VSS cparasitic c=3f
xwfb FB VSS cparasitic c=8f
xwout OUT VSS cparasitic c=5f
.ends juradm
