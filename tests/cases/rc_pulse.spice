RC step for the raw-file reader
* 1 kOhm and 1 nF: v(out) reaches 1 - exp(-5) of the step after 5 us
vin in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 5u
write rc_pulse.raw v(out) v(in)
.endc
.end
