* CBSC first-order lowpass filter

* The core is cbsc_core.spice beside this file, or the extracted layout of the same name.

.subckt cbsc_lpf vdd vss vin vcm iref phi1 phi2 vout late
xnetwork vdd vss phi1 phi2 vin vcm vx vout en1 cbsc_network
xcore vdd vss iref vcm vx vout phi1 phi2 en1 late cbsc_core

* WIRE ESTIMATES BETWEEN BLOCKS
xc1 vx vss cparasitic c=6f
xc2 vout vss cparasitic c=8f
xc3 phi1 vss cparasitic c=5f
xc4 phi2 vss cparasitic c=5f
xc5 en1 vss cparasitic c=4f
.ends cbsc_lpf
