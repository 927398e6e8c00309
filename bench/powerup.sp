* Power-up of the CBSC lowpass filter from a zero supply

.include ../netlist/cbsc_core.spice
.include ../netlist/cbsc_lpf.spice

* SUPPLY AND BIAS, 1 US RAMP FROM ZERO
* iref ramps with vdd, as a bias generator on the same supply would.
vsupply vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 2u)
rref vdd iref 10meg

* CLOCKS, 10 MHZ, 3 NS GAPS
* The clocks run from t = 0 and swing to the supply as it ramps, as a driver on the same vdd would.
vphi1unit phi1_unit 0 pulse(1 0 47n 0.2n 0.2n 52.8n 100n)
vphi2unit phi2_unit 0 pulse(0 1 50n 0.2n 0.2n 46.8n 100n)
bphi1 phi1_source 0 v = v(vdd) * v(phi1_unit)
bphi2 phi2_source 0 v = v(vdd) * v(phi2_unit)
rphi1 phi1_source phi1 500
rphi2 phi2_source phi2 500

* INPUT AND VCM, STEADY FROM T = 0
vcmsource vcm_source 0 {vcm}
rcm vcm_source vcm 1k
vinsource vin_source 0 {vcm+0.1}
rin vin_source vin 1k

* LOADS
xload vout 0 cap_cmim w=18.2u l=18.2u
xlaten lateb late 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlatep lateb late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

xdut vdd 0 vin vcm iref phi1 phi2 vout late cbsc_lpf

* No .ic and no .nodeset: every node starts from the operating point at zero supply.
.control
shell rm -f powerup.dat
save vdd vin_source vout phi2 late xdut.vx xdut.xcore.vbn xdut.xcore.s
tran 0.1n 4000n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let vin = v(vin_source)
let vout = v(vout)
let phi2 = v(phi2)
let late = v(late)
let vx = v(xdut.vx)
let vbn = v(xdut.xcore.vbn)
let s = v(xdut.xcore.s)
wrdata powerup.dat vdd vin vout phi2 late vx vbn s
.endc
.end
