Channel supply current
*==============================================================================
* op.sp   supply current of the channel
*==============================================================================

* every bank group set, so the inverters' gates sit at a rail too
.param vdd=1.8 ileak=0

* supplies, code 15, electrode with its drive held
vdd   vdd   0 {vdd}
vss   vss   0 0
vc0   code0 0 {vdd}
vc1   code1 0 {vdd}
vc2   code2 0 {vdd}
vc3   code3 0 {vdd}
vcmp  cmp   0 {vdd/2}
celec cmp   vg 300f
cstr  vg    0 1.6p
ileak 0     vg dc {ileak}
cload out   0 2p

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

.control
.include channel_op.inc
let idd_ma = -i(vdd) * 1e3
print idd_ma
.endc
.end
