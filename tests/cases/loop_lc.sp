Servo loop gain by an LC break
*==============================================================================
* loop_lc.sp   servo loop gain broken at VINT by an inductor and a capacitor
*==============================================================================

* leakage into VG, and C_VG outside A0, C_F and C_Z at its largest
.param vdd=1.8 idc=0 cvg=2.48p

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* the cells of the loop, joined here and named as in the channel, so that
* the channel benches' start serves
.subckt loop_cells vdd vss vg out vref
xbias  vdd vss vref vref_f vref_f1 ib_a0 ib_oa1 ib_oa2 vga bias
xamp   vg vref_f out ib_a0 vdd vss tia_amp
xservo out vint_s vref_f vref_f1 vga ib_oa1 ib_oa2 vdd vss servo
xpr    vint vg vdd vss pseudo_resistor

* The loop is closed at DC through 1 GH and opened above a few Hz, where
* 1 F drives the pseudo-resistor's side of VINT.
lbrk   vint_s vint 1g
cdrv   vdrv   vint 1
vdrv   vdrv   0    dc 0 ac 1
.ends loop_cells

xchannel vdd vss vg out vref loop_cells

* sensor side and load
cvg   vg  0 {cvg}
cl    out 0 2p
ileak 0   vg dc {idc}

.param ileak={idc}
.include ../../bench/channel_start.inc

.control
.include ../../bench/channel_op.inc
ac dec 40 100 10meg
let t = -v(xchannel.vint_s) / v(xchannel.vint)
let gain = mag(t)
let margin = 180 / pi * ph(-t)
meas ac f_c_hz when gain=1 fall=1
meas ac pm_deg find margin at=f_c_hz
.endc
.end
