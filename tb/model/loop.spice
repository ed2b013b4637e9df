juradm model: transistor loop at zero input

* supplies
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* input at VDD/2 through the source resistance
vin vin_source 0 {vdd/2}
rsource vin_source vin 50

xdut vin out vcm vdd 0 juradm
xload out_buffered out vdd_dig 0 sg13g2_buf_1

* Start from rest with the loop nets at mid-supply. The loop has no stable
* operating point, and the search for one fails at some corners.
.ic v(vcm)={vdd/2} v(xdut.x)={vdd/2} v(xdut.vint)={vdd/2}

.control
* run 0.6 us to settle, then 0.4 us of limit cycles
* Against f0 over 0.6 to 1.6 us, the shorter window moved f0 by at most
* 0.004 MHz (at fast), a tenth of the change from a 50 ps print step.
echo "loop: 1 us from rest"
save v(out)
tran 100p 1u uic
write loop.raw v(out)
.endc
.end
