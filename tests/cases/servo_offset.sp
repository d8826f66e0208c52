Servo output offset
*==============================================================================
* servo_offset.sp   DC offset of OUT and of both OA inputs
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
xservo out vint vref_f vref_f1 vga ib_oa1 ib_oa2 vdd vss servo
xpr    vint vg vdd vss pseudo_resistor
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
let out_mv = (v(out) - v(xchannel.vref_f)) * 1e3
let os1_mv = (v(xchannel.xservo.ra) - v(xchannel.vref_f)) * 1e3
let os2_mv = (v(xchannel.xservo.rb) - v(xchannel.vref_f)) * 1e3
print out_mv os1_mv os2_mv
.endc
.end
