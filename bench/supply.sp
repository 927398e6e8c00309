* Average supply current of the CBSC lowpass filter on the test sine

.include ../netlist/cbsc_core.spice
.include ../netlist/cbsc_lpf.spice
.include fixture.spice

vinsource vin_source 0 sin({vcm} 0.15 100k 0 0 -48.5172)
rin vin_source vin 1k
.ic v(vout)={vcm-0.131202} v(xdut.vx)={vdd}
* The fine latch is the one latch that phi1 does not clear, so its state is given for the operating point.
.nodeset v(xdut.xcore.xcontrol.ff)=0 v(xdut.xcore.xcontrol.ffb)={vdd}

* The 2 uA into iref is drawn from vdd in the fixture, so the vdd current holds it.
.control
save vsupply#branch
tran 0.1n 1500n
meas tran supply_a avg i(vsupply) from=100n to=1500n
let average_ua = -supply_a*1e6
print average_ua
.endc
.end
