Channel through supply events
*==============================================================================
* supply_events.sp   OUT after a slow ramp and after brown-outs
*==============================================================================

* VDD steps through v_start until t_fall, falls to v_low by t_low, holds it
* until t_rise and is back at VDD by t_back. A ramp from 0 V sets v_start
* and v_low to 0, and a brown-out starts from VDD. Settling is timed from
* t_back against the operating point at VDD, and the run ends 2 ms later.
.param vdd=1.8 ileak=4n v_start=0 v_low=0 t_fall=1n t_low=2n t_rise=3n t_back=10m
.csparam back={t_back}
.csparam stop={t_back + 2m}

* supply, code 0, electrode with its drive held
vdd   vdd   0 dc {vdd} pwl(0 {v_start} {t_fall} {v_start} {t_low} {v_low} {t_rise} {v_low} {t_back} {vdd})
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
set settled_v = "$&settled"
tran 0.5u $&stop
let error_mv = abs(v(out) - $settled_v) * 1e3
meas tran error_end find error_mv at=$&stop
let error_end_mv = error_end
let vref_f_mv = (v(xchannel.vref_f) - v(vref)) * 1e3
meas tran vref_f_end find vref_f_mv at=$&stop
let vref_f_end_mv = vref_f_end

* OUT outside the band at the end has not settled within the run, and OUT
* that never left it has settled at once
meas tran worst max error_mv
if error_end > 10
  let settle_us = (stop - back) * 1e6
else
  if worst < 10
    let settle_us = 0
  else
    meas tran t_last when error_mv=10 cross=last
    let settle_us = (t_last - back) * 1e6
  end
end
let worst_mv = worst
print settle_us worst_mv error_end_mv vref_f_end_mv
.endc
.end
