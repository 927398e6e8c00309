* Settled DC error of the CBSC lowpass filter, each level approached from both sides

.include ../netlist/cbsc_lpf.spice
.include fixture.spice

.param level=0 start=0
vinsource vin_source 0 {vcm+level}
rin vin_source vin 1k

* Each run starts 20 mV off the ideal output and runs 12 periods, which are fitted with the pole.
* Offset, gain error and a kick before the first transfer bring the start as close as 14 mV to
* the settled output at typical, so a 15 mV start would miss the 10 mV approach the measurement asks.
.ic v(vout)={vcm+level+start} v(xdut.vx)={vdd}
* The fine latch is the one latch that phi1 does not clear, so its state is given for the operating point.
.nodeset v(xdut.xcore.xcontrol.ff)=0 v(xdut.xcore.xcontrol.ffb)={vdd}

.control
shell rm -f dc_*.dat
save vin_source vout phi2 late
set wr_singlescale
set wr_vecnames
let levels = vector(5)*0.1 - 0.2
let starts = vector(2)*0.04 - 0.02
foreach run 0 1 2 3 4 5 6 7 8 9
  let level_now = levels[floor($run/2)]
  let start_now = starts[$run - 2*floor($run/2)]
  alterparam level = $&level_now
  alterparam start = $&start_now
  reset
  tran 0.1n 1200n
  let vin = v(vin_source)
  let vout = v(vout)
  let phi2 = v(phi2)
  let late = v(late)
  wrdata dc_{$run}.dat vin vout phi2 late
end
.endc
.end
