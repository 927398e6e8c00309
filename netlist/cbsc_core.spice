* CBSC core: comparator, control and sources

.subckt cbsc_core vdd vss iref vcm vx vout phi1 phi2 en1 late
xcomparator vdd vss vx vdd vth en1 en23 vbn outp outn cbsc_comparator
xcontrol vdd vss phi1 phi2 outp outn en1 en23 e1u e2u e1d e2d s late cbsc_control
xsources vdd vss iref vcm e1u e2u e1d e2d s vout vbn vth cbsc_sources

* WIRE ESTIMATES BETWEEN BLOCKS
xc1 outp vss cparasitic c=3f
xc2 outn vss cparasitic c=3f
xc3 en1 vss cparasitic c=4f
xc4 en23 vss cparasitic c=4f
xc5 e1u vss cparasitic c=4f
xc6 e2u vss cparasitic c=4f
xc7 e1d vss cparasitic c=4f
xc8 e2d vss cparasitic c=4f
xc9 s vss cparasitic c=6f
xc10 vbn vss cparasitic c=4f
xc11 vth vss cparasitic c=4f
.ends cbsc_core
