Servo loop gain by an LC break
*==============================================================================
* loop_lc.sp   servo loop gain broken at VINT by an inductor and a capacitor
*==============================================================================

* leakage into VG, and C_VG outside A0, C_F and C_Z at its largest
.param vdd=1.8 idc=0 cvg=2.48p

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* the cells of the loop, joined here so that the loop can be broken
xbias  vdd vss vref vref_f ib_a0 ib_oa1 ib_oa2 vga bias
xamp   vg vref_f out ib_a0 vdd vss tia_amp
xservo out vint_s vref_f vga ib_oa1 ib_oa2 vdd vss servo
xpr    vint vg vdd vss pseudo_resistor

* sensor side and load
cvg   vg  0 {cvg}
cl    out 0 2p
ileak 0   vg dc {idc}

* The loop's only DC path is the servo itself, and VREF_F is held at DC by
* a pseudo-resistor alone, so ngspice can land on false operating points.
* The start is set near the answer: OUT, VG, the servo's nodes and R1's
* inner nodes at VREF, and VINT below VG by about 75 mV per nA of leakage
* near 3.5 nA. Diodes of 1e-18 A and no capacitance keep the servo's nodes
* within the rails while ngspice iterates, and carry nothing at the answer.
.nodeset v(out)={vdd/2} v(vg)={vdd/2} v(vref)={vdd/2} v(vref_f)={vdd/2}
+ v(xservo.ra)={vdd/2} v(xservo.rb)={vdd/2} v(xservo.rs)={vdd/2}
+ v(xservo.rn1)={vdd/2} v(xservo.rn2)={vdd/2} v(xservo.rn3)={vdd/2}
+ v(xservo.xr11.t1)={vdd/2} v(xservo.xr11.t2)={vdd/2} v(xservo.xr12.t1)={vdd/2} v(xservo.xr12.t2)={vdd/2}
+ v(xservo.xr13.t1)={vdd/2} v(xservo.xr13.t2)={vdd/2} v(xservo.xr14.t1)={vdd/2} v(xservo.xr14.t2)={vdd/2}
+ v(vint)={vdd/2 - 0.075e9*idc} v(vint_s)={vdd/2 - 0.075e9*idc}
.model dclamp d is=1e-18 cjo=0
dhout out        vdd dclamp
dlout vss        out dclamp
dhra  xservo.ra  vdd dclamp
dlra  vss  xservo.ra dclamp
dhrb  xservo.rb  vdd dclamp
dlrb  vss  xservo.rb dclamp
dhrs  xservo.rs  vdd dclamp
dlrs  vss  xservo.rs dclamp
dhrn1 xservo.rn1 vdd dclamp
dlrn1 vss xservo.rn1 dclamp
dhrn2 xservo.rn2 vdd dclamp
dlrn2 vss xservo.rn2 dclamp
dhrn3 xservo.rn3 vdd dclamp
dlrn3 vss xservo.rn3 dclamp
dhint vint_s     vdd dclamp
dlint vss     vint_s dclamp

* The loop is closed at DC through 1 GH and opened above a few Hz, where
* 1 F drives the pseudo-resistor's side of VINT.
lbrk vint_s vint 1g
cdrv vdrv   vint 1
vdrv vdrv   0    dc 0 ac 1

.control
op
ac dec 40 100 10meg
let t = -v(vint_s) / v(vint)
let gain = mag(t)
let margin = 180 / pi * ph(-t)
meas ac f_c_hz when gain=1 fall=1
meas ac pm_deg find margin at=f_c_hz
.endc
.end
