* cbsc_comparator: output noise and gain at the third stage, biased at the trip point

* SUPPLIES
vdd vddc 0 {vdd}
vss vss 0 0
vinn innsrc 0 {vdd}
rinn innsrc inn 1k noisy=0

* BIAS STAND-IN
ibias vddc vbn 1u
xbias vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xbiascap vbn vss cap_cmim w=26u l=26u m=1

* ENABLES ON
ven1 en1src 0 {vdd}
ren1 en1src en1 500 noisy=0
ven23 en23src 0 {vdd}
ren23 en23src en23 500 noisy=0

* INPUT
* The source resistors are noiseless so that only the comparator's own noise is counted.
vofs inpofs 0 dc 0 ac 1
vbase inpsrc inpofs {vdd}
rinp inpsrc inp 1k noisy=0
xinpcap inp vss cap_cmim w=21.6u l=21.6u m=1

* The sources sink 1 uA from vth between transfers.
ivth vth 0 1u
xdut vddc vss inp inn vth en1 en23 vbn outp outn cbsc_comparator

* CONTROL LOAD
xlp1n lp1 outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlp1p lp1 outp vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlp2n lp2 outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlp2p lp2 outp vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlpw outp vss cparasitic C=3f
xln1n ln1 outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xln1p ln1 outn vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln2n ln2 outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xln2p ln2 outn vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlnw outn vss cparasitic C=3f

* POLY RESISTOR CHECK
irppd 0 rppdnode dc 0 ac 1
xrppd rppdnode vss vss rppd w=0.5u l=47.81u b=0 m=1

.control
* TRIP POINT
dc vofs -10m 10m 5u
let third = v(xdut.a3p) - v(xdut.a3n)
meas dc trip_v find v(inp) when third=0
let offset = trip_v - v(vddc)[0]
alter vofs dc = offset

* GAIN TO THE THIRD STAGE
op
ac lin 1 1k 1k
let gain_dc = mag(v(xdut.a3p) - v(xdut.a3n))
print gain_dc

* OUTPUT NOISE, 1 kHz TO 10 GHz
noise v(xdut.a3p, xdut.a3n) vofs dec 20 1k 10g
print onoise_total

* RPPD ALONE
ac lin 1 1meg 1meg
let rppd_ohm = mag(v(rppdnode))
print rppd_ohm
* white noise: the total over 1 MHz to 2 MHz squared is the density
noise v(rppdnode) irppd lin 2 1meg 2meg
let rppd_density = onoise_total * onoise_total / 1e6
print rppd_density
.endc
.end
