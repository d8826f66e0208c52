Channel output offset
*==============================================================================
* offset.sp   V(OUT) - V(VREF) with leakage and no stimulus
*==============================================================================

.param vdd=1.8 ileak=0

* supplies, code 0, electrode with its drive held
vdd   vdd   0 {vdd}
vss   vss   0 0
vc0   code0 0 0
vc1   code1 0 0
vc2   code2 0 0
vc3   code3 0 0
vcmp  cmp   0 0
celec cmp   vg 120f
cstr  vg    0 1.6p
ileak 0     vg dc {ileak}
cload out   0 2p

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

.control
.include channel_op.inc
let offset_mv = (v(out) - v(vref)) * 1e3
print offset_mv
.endc
.end
