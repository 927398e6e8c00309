cbsc_sources: headroom, switching charge, vbn and the threshold shifts
* Each source is steered on alone while vout is swept. The control's edge
* order is then played with vout held at 0.4, 0.6 and 0.8 V, then a
* comparator tail is switched on vbn, and last vth is read with each E high.

.param tedge=200p

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd irefsrc 2u
Rref vdd irefsrc 10meg
Vimeter irefsrc iref 0
Vcm cmsrc 0 {vcm}
Rcm cmsrc vcm 1k

* CONTROL INPUTS
* Up case: e1u and s rise, handover to e2d at 40 ns, s falls at 70 ns, e2d
* falls at 100 ns. Down case from 130 ns, the same with the directions swapped.
Ve1u e1usrc 0 dc 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 40n {vdd} {40n+tedge} 0)
Ve2d e2dsrc 0 dc 0 pwl(0 0 40n 0 {40n+tedge} {vdd} 100n {vdd} {100n+tedge} 0)
Ve1d e1dsrc 0 dc 0 pwl(0 0 130n 0 {130n+tedge} {vdd} 160n {vdd} {160n+tedge} 0)
Ve2u e2usrc 0 dc 0 pwl(0 0 160n 0 {160n+tedge} {vdd} 220n {vdd} {220n+tedge} 0)
Vs ssrc 0 dc 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 70n {vdd} {70n+tedge} 0 130n 0 {130n+tedge} {vdd} 190n {vdd} {190n+tedge} 0)
Re1u e1usrc e1u 500
Re2u e2usrc e2u 500
Re1d e1dsrc e1d 500
Re2d e2dsrc e2d 500
Rs ssrc s 500

* OUTPUT
* The source holds vout and measures the current into it.
Vout vout 0 {vcm}

* COMPARATOR TAIL ON VBN
* 100 um of tail switched at its drain at 10 MHz. It starts after the charge
* transients end, so only the last run sees it.
Ven ensrc 0 dc 0 pulse(0 {vdd} 300n {tedge} {tedge} {50n-tedge} 100n)
Ren ensrc en 500
Vcommon common 0 0.45
Xtail tail vbn 0 0 sg13_lv_nmos w=100u l=1u ng=20
Xtailswitch common en tail 0 sg13_lv_nmos w=20u l=0.13u ng=4

* THRESHOLD RESISTOR
* A copy of the comparator's rppd from inn (vdd) to vth carries the shift currents.
Xthreshold vdd vth 0 rppd w=1u l=7.5u m=1 b=0

Xdut vdd 0 iref vcm e1u e2u e1d e2d s vout vbn vth cbsc_sources

.control
set wr_singlescale
set wr_vecnames
shell rm -f sources_headroom.txt sources_charge_400.txt sources_charge_600.txt sources_charge_800.txt sources_vbn.txt

* HEADROOM
op
let supply = v(vdd)
set high = "$&supply"
set low = 0
alter vs dc = $high

alter ve1u dc = $high
dc vout 0 $high 5m
let up_coarse = i(vout)
alter ve1u dc = $low

alter ve2u dc = $high
dc vout 0 $high 5m
let up_fine = i(vout)
alter ve2u dc = $low

alter ve1d dc = $high
dc vout 0 $high 5m
let down_coarse = i(vout)
alter ve1d dc = $low

alter ve2d dc = $high
dc vout 0 $high 5m
let down_fine = i(vout)
alter ve2d dc = $low

let iref = i(vimeter)
let up_coarse = dc1.up_coarse
let up_fine = dc2.up_fine
let down_coarse = dc3.down_coarse
* read_table wants its scale named time, so the vout sweep is renamed
let time = v(vout)
setscale time
wrdata sources_headroom.txt iref up_coarse up_fine down_coarse down_fine

* SWITCHING CHARGE
alter vs dc = $low
alter vout dc = 0.4
tran 5p 250n 0 20p
let iout = i(vout)
wrdata sources_charge_400.txt iout v(e1u) v(e2u) v(e1d) v(e2d) v(s)

alter vout dc = 0.6
tran 5p 250n 0 20p
let iout = i(vout)
wrdata sources_charge_600.txt iout v(e1u) v(e2u) v(e1d) v(e2d) v(s)

alter vout dc = 0.8
tran 5p 250n 0 20p
let iout = i(vout)
wrdata sources_charge_800.txt iout v(e1u) v(e2u) v(e1d) v(e2d) v(s)

* VBN KICK
alter vout dc = 0.6
tran 50p 800n 0 100p
wrdata sources_vbn.txt v(vbn) v(en)

* THRESHOLD SHIFTS
* vth below vdd in mV, with no E high and then with each E high alone
op
let vth_idle_mv = 1000 * (v(vdd) - v(vth))
print vth_idle_mv

alter ve1u dc = $high
op
let vth_e1u_mv = 1000 * (v(vdd) - v(vth))
print vth_e1u_mv
alter ve1u dc = $low

alter ve1d dc = $high
op
let vth_e1d_mv = 1000 * (v(vdd) - v(vth))
print vth_e1d_mv
alter ve1d dc = $low

alter ve2u dc = $high
op
let vth_e2u_mv = 1000 * (v(vdd) - v(vth))
print vth_e2u_mv
alter ve2u dc = $low

alter ve2d dc = $high
op
let vth_e2d_mv = 1000 * (v(vdd) - v(vth))
print vth_e2d_mv
alter ve2d dc = $low
.endc
.end
