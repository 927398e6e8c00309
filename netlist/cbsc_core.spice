* CBSC core: comparator, control and sources

.subckt cbsc_core vdd vss iref vcm vx vout phi1 phi2 late
xcomparator vdd vss vx vdd vth en1 en23 vbn outp outn cbsc_comparator
xcontrol vdd vss phi1 phi2 outp outn en1 en23 e1u e2u e1d e2d s late cbsc_control
xsources vdd vss iref vcm e1u e2u e1d e2d s vout vbn vth cbsc_sources

.ends cbsc_core
