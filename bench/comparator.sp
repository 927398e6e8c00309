* cbsc_comparator: delay after the trip point, four input ramps with enables toggling at 10 MHz

.param period=100n enable=47n edge=0.2n width1=50.5n width23=23n

* SUPPLIES
vdd vddc 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0
vinn innsrc 0 {vdd}
rinn innsrc inn 1k

* BIAS STAND-IN
ibias vddl vbn 1u
xbias vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xbiascap vbn vss cap_cmim w=26u l=26u m=1

* ENABLES
ven1 en1src 0 dc {vdd} pulse(0 {vdd} {enable} {edge} {edge} {width1} {period})
ren1 en1src en1 500
ven23 en23src 0 dc {vdd} pulse(0 {vdd} {enable} {edge} {edge} {width23} {period})
ren23 en23src en23 500

* INPUT
* inp = vdd + offset (swept for the trip point) + ramp. Each ramp crosses vdd
* 6.5 ns after enable, plus the 0.7 ns lag of the source resistor and cap.
vofs inpofs 0 dc 0
vbase inpbase inpofs {vdd}
vramp inpsrc inpbase dc 0 pwl(0 -20m
+ 243.5n -20m 290n 73m 290.1n 20m
+ 343.5n 20m 390n -73m 390.1n -5m
+ 436.8n -5m 490n 11m 490.1n 5m
+ 536.8n 5m 590n -11m 600n -11m)
rinp inpsrc inp 1k
xinpcap inp vss cap_cmim w=21.6u l=21.6u m=1

* The sources sink 1 uA from vth between transfers.
ivth vth 0 1u
xdut vddc vss inp inn vth en1 en23 vbn outp outn cbsc_comparator

* CONTROL LOAD
xlp1n lp1 outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlp1p lp1 outp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlp2n lp2 outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlp2p lp2 outp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlpw outp vss cparasitic C=3f
xln1n ln1 outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xln1p ln1 outn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln2n ln2 outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xln2p ln2 outn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlnw outn vss cparasitic C=3f

.control
shell rm -f comparator_tran.txt

* TRIP POINT
dc vofs -10m 10m 5u
let half = v(vddc)[0] / 2
meas dc trip_outp find v(inp) when v(outp)=half
meas dc trip_outn find v(inp) when v(outn)=half
let supply_v = v(vddc)[0]
print supply_v

* RAMPS
* The ramps are centred on the trip point, which sits below vdd by the drop of
* the shift current in the threshold resistor.
let centre = (trip_outp + trip_outn) / 2 - supply_v
alter vofs dc = centre
save v(inp) v(outp) v(outn) v(en1) v(en23) i(vdd)
tran 20p 600n
set wr_singlescale
set wr_vecnames
set wr_precision=9
wrdata comparator_tran.txt v(inp) v(outp) v(outn) v(en1) v(en23) i(vdd)
.endc
.end
