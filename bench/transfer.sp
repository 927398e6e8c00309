* Charge-transfer time of the CBSC lowpass filter at the steepest slope of a 100 kHz sine

.include ../netlist/cbsc_core.spice
.include ../netlist/cbsc_lpf.spice
.include fixture.spice

* INPUT, 150 MV PEAK, RISING ZERO CROSSING SAMPLED IN PERIOD 13
vinsource vin_source 0 sin({vcm} 0.15 100k 0 0 -48.5172)
rin vin_source vin 1k

* Preset to the ideal filter's steady state: y = 0.9456 x lagging by 17.3 degrees.
.ic v(vout)={vcm-0.131202} v(xdut.vx)={vdd}
* The fine latch is the one latch that phi1 does not clear, so its state is given for the operating point.
.nodeset v(xdut.xcore.xcontrol.ff)=0 v(xdut.xcore.xcontrol.ffb)={vdd}

.control
shell rm -f transfer.dat
save phi2 vdd late xdut.vx xdut.xcore.s xdut.xcore.e1u xdut.xcore.e1d xdut.xcore.e2u xdut.xcore.e2d
* The figure is a time in ns, so this run keeps reltol at ngspice's default of 1e-3 in place of the
* configuration's 1e-4, which the step and dc benches need for their millivolts. It halves the
* run's CPU time and moved worst_ns by -0.02 ns at -40 C and -0.31 ns at 85 C on sample 1 (design notes).
option reltol=1e-3
tran 0.1n 3200n
set wr_singlescale
set wr_vecnames
let phi2 = v(phi2)
let s = v(xdut.xcore.s)
let e1u = v(xdut.xcore.e1u)
let e1d = v(xdut.xcore.e1d)
let e2u = v(xdut.xcore.e2u)
let e2d = v(xdut.xcore.e2d)
let vx = v(xdut.vx)
let vdd = v(vdd)
let late = v(late)
wrdata transfer.dat phi2 s e1u e1d e2u e2d vx vdd late
.endc
.end
