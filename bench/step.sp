* Step response of the CBSC lowpass filter

.include ../netlist/cbsc_core.spice
.include ../netlist/cbsc_lpf.spice
.include fixture.spice

* INPUT, 200 MV STEP IN THE THIRD PHI2, 200 MV REVERSAL 25 PERIODS LATER
vinsource vin_source 0 pwl(0 {vcm-0.1} 260n {vcm-0.1} 260.2n {vcm+0.1} 2760n {vcm+0.1} 2760.2n {vcm-0.1})
rin vin_source vin 1k

.ic v(vout)={vcm-0.1} v(xdut.vx)={vdd}
* The fine latch is the one latch that phi1 does not clear, so its state is given for the operating point.
.nodeset v(xdut.xcore.xcontrol.ff)=0 v(xdut.xcore.xcontrol.ffb)={vdd}

.control
shell rm -f step.dat
save vin_source vout phi2 late
tran 0.1n 3800n
set wr_singlescale
set wr_vecnames
let vin = v(vin_source)
let vout = v(vout)
let phi2 = v(phi2)
let late = v(late)
wrdata step.dat vin vout phi2 late
.endc
.end
