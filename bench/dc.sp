* Settled DC error of the CBSC lowpass filter: one run at one level from one side
* bench/dc.py runs this deck ten times side by side, five levels across +/-200 mV, each from
* below and from above. It gives each run its .param level and start, the models, the cells and
* the .nodeset of the fine latch, and measure.dcfit fits the ten runs together.

.include fixture.spice

vinsource vin_source 0 {vcm+level}
rin vin_source vin 1k

* Each run starts 20 mV off the ideal output and runs 12 periods, which are fitted with the pole.
* Offset, gain error and a kick before the first transfer bring the start as close as 14 mV to
* the settled output at typical, so a 15 mV start would miss the 10 mV approach the measurement asks.
.ic v(vout)={vcm+level+start} v(xdut.vx)={vdd}

.control
shell rm -f dc.dat
save vin_source vout phi2 late
tran 0.1n 1200n
set wr_singlescale
set wr_vecnames
let vin = v(vin_source)
let vout = v(vout)
let phi2 = v(phi2)
let late = v(late)
wrdata dc.dat vin vout phi2 late
.endc
.end
