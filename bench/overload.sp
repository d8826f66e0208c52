Channel recovery from an overload of VG
*==============================================================================
* overload.sp   OUT after VG is held at a rail for 10 us
*==============================================================================

* VG is pulled to VSS (rail 0) or VDD (rail 1) through 100 Ohm from 10 us to
* 20 us, and OUT must come back to its operating point by itself. It is
* still about 3 mV off 200 us after the release at the slow and fast
* corners, so the figure is taken 1 ms after it.
.param vdd=1.8 ileak=0 rail=0
.csparam stop=1.02e-3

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

* the pull
vrail rail  0 {rail*vdd}
vpull pull  0 pwl(0 0 9.99u 0 10u 1 19.99u 1 20u 0)
spull vg    rail pull 0 pull_switch
.model pull_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

.control
.include channel_op.inc
let settled = v(out)
set settled_v = "$&settled"
* A step of at most 0.25 us keeps error_end_mv within 0.02 mV of a
* run at 0.05 us at tt and cold, as close as a step of 0.1 us comes.
tran 0.1u $&stop 0 0.25u
let error_mv = (v(out) - $settled_v) * 1e3
meas tran vg_held find v(vg) at=19u
meas tran out_held find v(out) at=19u
meas tran error_200u_mv find error_mv at=220u
meas tran error_end_mv find error_mv at=$&stop
print vg_held out_held error_200u_mv error_end_mv
.endc
.end
