Channel start-up
*==============================================================================
* startup.sp   OUT settling after the supply ramps up
*==============================================================================

* The settled value is the operating point at the final supply, not the
* end of the run, so a slow tail after the run still counts. The run goes
* on 1 ms past the ramp, beyond the release of VREF_F at every corner.
.param vdd=1.8 ileak=4n tramp=10u tstop={tramp + 1m}
.csparam ramp={tramp}
.csparam stop={tstop}

* supply ramped from zero, code 0, electrode with its drive held
vdd   vdd   0 dc {vdd} pwl(0 0 {tramp} {vdd})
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
let settled = v(out)
print settled
set settled_v = "$&settled"
* A step of at most 0.25 us keeps settle_us within 0.1 us and
* error_end_mv within 0.02 mV of a run at 0.05 us at the fast corner.
tran 0.1u $&stop 0 0.25u
let error_mv = abs(v(out) - $settled_v) * 1e3
meas tran error_end_mv find error_mv at=$&stop
let vref_f_mv = (v(xchannel.vref_f) - v(vref)) * 1e3
meas tran vref_f_end_mv find vref_f_mv at=$&stop

* OUT still out of the band at the end has not settled within the run, and
* its last entry into the band is only looked for where it has one
if error_end_mv > 10
  echo "OUT is still outside 10 mV of its settled value at the end of the run"
  let settle_us = (stop - ramp) * 1e6
else
  meas tran t_last when error_mv=10 cross=last
  let settle_us = (t_last - ramp) * 1e6
end
print settle_us
.endc
.end
