pseudo-resistor headroom, slope and noise
*==============================================================================
* pseudo_resistor.sp   pseudo-resistor headroom, slope and noise
*==============================================================================

.param vdd=1.8 ipr=4n

* supplies and virtual ground
vdd vdd 0 {vdd}
vss vss 0 0
vvg vg  0 {vdd/2}

* leakage, drawn from VINT so that it flows from VG to VINT
ipr vint 0 dc {ipr} ac 1

xdut vint vg vdd vss pseudo_resistor

.control

* Each noise run starts from no plots, because setplot noise1 would
* otherwise find the first run's spectrum again.

* headroom and noise at +4 and -4 nA
op
let v_p4 = v(vint) - v(vg)
print v_p4
noise v(vint) ipr lin 1 500k 500k
setplot noise1
let in_p4 = inoise_spectrum
print in_p4

destroy all
alterparam ipr=-4n
reset
op
let v_m4 = v(vint) - v(vg)
print v_m4
noise v(vint) ipr lin 1 500k 500k
setplot noise1
let in_m4 = inoise_spectrum
print in_m4

* small-signal resistance at +3.5 and -3.5 nA
alterparam ipr=3.5n
reset
op
let v_p35 = v(vint) - v(vg)
print v_p35
ac lin 1 10 10
let r_p35 = mag(v(vint))
print r_p35

alterparam ipr=-3.5n
reset
op
let v_m35 = v(vint) - v(vg)
print v_m35
ac lin 1 10 10
let r_m35 = mag(v(vint))
print r_m35

* a decade lower, for the subthreshold slope
alterparam ipr=0.35n
reset
op
let v_p035 = v(vint) - v(vg)
print v_p035

alterparam ipr=-0.35n
reset
op
let v_m035 = v(vint) - v(vg)
print v_m035

.endc
.end
