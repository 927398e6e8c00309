* Charge transfer of the drawn core alone into the network's capacitors, lumped

.param delta = 0.03

* SUPPLY, VCM, CLOCKS AND BIAS
vsupply vdd 0 {vdd}
vcmsource vcm 0 {vcm}
vphi1 phi1 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
vphi2 phi2 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
iref vdd iref 2u

* NETWORK IN PHI2
* Cf, Cs1 and Cs2 as drawn in the network, with the 0.5 pF load. A 30 mV step on vx asks for
* about 27 fC, the largest transfer at slow with mismatch.
xcf vx vout cap_cmim w=8.11u l=8.11u m=5
xcs vx vcm cap_cmim w=8.11u l=8.11u m=2
xcl vout 0 cap_cmim w=18.2u l=18.2u m=1

* The comparator's reference is vdd, so vx settles there. The second transfer starts from a kick
* that takes vx about 30 mV below it in phi1.
ikick vx 0 pulse(0 0.5u 105n 0.5n 0.5n 26.7n 1000n)

xdut vdd 0 iref vcm vx vout phi1 phi2 en1 late cbsc_core

.ic v(vx)={vdd+delta} v(vout)={vcm}
* The fine latch is the one latch that phi1 does not clear, so its state is given for the operating point,
* by its flat name in the extracted core.
.nodeset v(xdut.xcontrol_ff)=0 v(xdut.xcontrol_ffb)={vdd}

.tran 0.05n 200n

* DOWN FROM ABOVE VCM, THEN UP FROM BELOW
.meas tran t_down TRIG v(phi2) VAL='vdd/2' RISE=1 TARG v(xdut.s) VAL='vdd/2' FALL=1 TD=50n
.meas tran t_up TRIG v(phi2) VAL='vdd/2' RISE=2 TARG v(xdut.s) VAL='vdd/2' FALL=1 TD=150n
.meas tran x_down FIND v(vx) WHEN v(xdut.s)='vdd/2' FALL=1 TD=50n
.meas tran x_up FIND v(vx) WHEN v(xdut.s)='vdd/2' FALL=1 TD=150n
.meas tran down_ns param='t_down*1e9'
.meas tran up_ns param='t_up*1e9'
.meas tran transfer_ns param='max(t_down, t_up)*1e9'
.meas tran error_down_mv param='(x_down-vdd)*1e3'
.meas tran error_up_mv param='(x_up-vdd)*1e3'
.end
