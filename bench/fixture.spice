* Filter fixture: supply, vcm, clocks, bias and loads around the IP

vsupply vdd 0 {vdd}
vcmsource vcm_source 0 {vcm}
rcm vcm_source vcm 1k

* CLOCKS, 10 MHZ, 3 NS GAPS
* phi1 starts high, so the control latches are cleared in the operating point.
vphi1 phi1_source 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
rphi1 phi1_source phi1 500
vphi2 phi2_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
rphi2 phi2_source phi2 500

* BIAS
iref vdd iref 2u
rref vdd iref 10meg

* LOADS
xload vout 0 cap_cmim w=18.2u l=18.2u
xlaten lateb late 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlatep lateb late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

xdut vdd 0 vin vcm iref phi1 phi2 vout late cbsc_lpf
