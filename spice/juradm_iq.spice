* juradm I/Q pair
.subckt juradm_iq VINI VINQ OUTI OUTQ VCMI VCMQ VDD VSS

* channels
* Each channel has its own bias and VCM divider, so the two meet only at VDD
* and VSS.
xi VINI OUTI VCMI VDD VSS juradm
xq VINQ OUTQ VCMQ VDD VSS juradm

* decoupling, 10.1 pF
* A falling edge of OUT draws up to 45 fC above the mean supply current, with
* a peak of 0.74 mA above it (loop_idle at tt, extracted). On 10 pF that is a
* dip of about 4.5 mV at each edge of either channel, while the damped
* package inductance is still open. Four 41 um squares at 1.5 fF/um2.
xdecap1 VDD VSS cap_cmim w=41u l=41u
xdecap2 VDD VSS cap_cmim w=41u l=41u
xdecap3 VDD VSS cap_cmim w=41u l=41u
xdecap4 VDD VSS cap_cmim w=41u l=41u

.ends juradm_iq
