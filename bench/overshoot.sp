* Coarse-end overshoot of the CBSC core with the threshold shifts on

.include ../netlist/cbsc_core.spice

* SUPPLY, VCM AND BIAS
vsupply vdd 0 {vdd}
vcmsource vcm_source 0 {vcm}
rcm vcm_source vcm 1k
xcvcm vcm 0 cap_cmim w=18.2u l=18.2u
iref vdd iref 2u
rref vdd iref 10meg

* CLOCKS, 10 MHZ, 3 NS GAPS
vphi1 phi1_source 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
rphi1 phi1_source phi1 500
vphi2 phi2_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
rphi2 phi2_source phi2 500

* NETWORK LOAD
* Cf, the 0.5 pF output load and Cs1 + Cs2 on vx, all kit capacitors. The
* drive steps under Cs1 + Cs2 at each phi2 rise move vx by 11 and 27 mV, up
* and down in turn, as the input and output steps of the filter do.
xcf vx vout cap_cmim w=18.2u l=18.2u
xcl vout 0 cap_cmim w=18.2u l=18.2u
xcs vx drive cap_cmim w=11.5u l=11.5u
vdrive drive_source 0 pwl(0 0 150.5n 0 150.7n 0.07 250.5n 0.07 250.7n 0 350.5n 0 350.7n 0.03 450.5n 0.03 450.7n 0 550.5n 0 550.7n -0.07 650.5n -0.07 650.7n 0)
rdrive drive_source drive 500
xlaten lateb late 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlatep lateb late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

xdut vdd 0 iref vcm vx vout phi1 phi2 en1 late cbsc_core

.ic v(vx)={vdd} v(vout)={vcm}
* The fine latch is the one latch that phi1 does not clear, so its state is given for the operating point.
.nodeset v(xdut.xcontrol.ff)=0 v(xdut.xcontrol.ffb)={vdd}

.control
shell rm -f overshoot.dat
save phi2 vx xdut.s xdut.e1u xdut.e1d xdut.e2u xdut.e2d
tran 0.1n 700n
set wr_singlescale
set wr_vecnames
let s = v(xdut.s)
let e1u = v(xdut.e1u)
let e1d = v(xdut.e1d)
let e2u = v(xdut.e2u)
let e2d = v(xdut.e2d)
let vx = v(vx)
let phi2 = v(phi2)
wrdata overshoot.dat phi2 s e1u e1d e2u e2d vx
.endc
.end
