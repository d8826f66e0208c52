Servo loop gain
*==============================================================================
* loop.sp   servo loop gain and phase margin, broken at VINT
*==============================================================================

* leakage into VG, and C_VG outside A0, C_F and C_Z at its largest
.param vdd=1.8 idc=0 cvg=2.48p

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* The cells of the loop, joined here so that the loop can be broken at
* VINT by the probe: a series source from OA_2's output to the
* pseudo-resistor and a current into the pseudo-resistor's side, each
* driven in its own run. The instance and its nets are named as in the
* channel, so that the channel's start serves.
.subckt loop_cells vdd vss vg out vref
xbias  vdd vss vref vref_f vref_f1 ib_a0 ib_oa1 ib_oa2 vga bias
xamp   vg vref_f out ib_a0 vdd vss tia_amp
xservo out vint_s vref_f vref_f1 vga ib_oa1 ib_oa2 vdd vss servo
xpr    vint vg vdd vss pseudo_resistor
vp     vint vint_s dc 0 ac 0
ip     0    vint   dc 0 ac 0
.ends loop_cells

xchannel vdd vss vg out vref loop_cells

* sensor side and load
cvg   vg  0 {cvg}
cl    out 0 2p
ileak 0   vg dc {idc}

.param ileak={idc}
.include channel_start.inc
.option keepopinfo

.control
* The margin rests on small signals only, so the start may end on a step
* with wider tolerances.
set start_loose
alter v.xchannel.vp ac = 1
set start_ac = ( 40 100 10meg )
.include channel_op.inc

* voltage injection, T_v = -v(driver) / v(load), swept by the start
let tv = -v(xchannel.vint_s) / v(xchannel.vint)
set injected = $curplot

* current injection, T_i = -I(driver) / I(load), with i(vp) flowing from
* the load side to the driver
alter v.xchannel.vp ac = 0
alter i.xchannel.ip ac = 1
ac dec 40 100 10meg
let ti = i(v.xchannel.vp) / (1 - i(v.xchannel.vp))

* Middlebrook's combination, and the margin as the phase of -T
let t = ({$injected}.tv * ti - 1) / ({$injected}.tv + ti + 2)
let gain = mag(t)
let margin = 180 / pi * ph(-t)
meas ac f_c_hz when gain=1 fall=1
meas ac pm_at_fc find margin at=f_c_hz

let pm_deg = pm_at_fc
print pm_deg
.endc
.end
