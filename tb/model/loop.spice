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
* run 0.6 us to settle, then 1 us of limit cycles
* The loop settles within 0.5 us at slow_hot, where f0 over 0.5 to 1.5 us
* and over 2 to 4 us agree within 0.01%.
echo "loop: 1.6 us from rest"
save v(out)
tran 100p 1.6u uic
write loop.raw v(out)
.endc
.end
