Channel offset under a carrier
*==============================================================================
* offset_carrier.sp   mean V(OUT) - V(VREF) with a sine on OUT
*==============================================================================

* The test capacitor's drive is set from the channel's own gain at fstim,
* so that OUT carries aout peak at every corner. The mean is taken over the
* last whole periods, after the servo has settled.
.param vdd=1.8 ileak=0 fstim=1meg aout=0.4 ctest=0.3p
.csparam freq={fstim}
.csparam peak={aout}

* supplies, code 0, electrode with its drive held, test capacitor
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
vtest test  0 dc 0 ac 1 sin(0 0 {fstim})
ctest test  vg {ctest}

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

.control
.include channel_op.inc
ac lin 1 $&freq $&freq
let drive = peak / mag(v(out))
alter @vtest[sin] = [ 0 $&drive $&freq ]
set drive_v = "$&drive"

* 20 us and two whole periods for the first run, then 60 us for the servo
* and whole periods: 20 at 100 kHz, at least 2 us. A tran makes its own plot,
* so the times are kept as variables.
let period = 1 / freq
let t_step = period / 40
let t_first = 20e-6 + 2 * max(period, 1e-6)
let t_start = 60e-6
let t_stop = t_start + max(20, ceil(2e-6 / period)) * period
set step = "$&t_step"
set first = "$&t_first"
set from = "$&t_start"
set to = "$&t_stop"

* The small-signal gain sets the drive only roughly, so the first run
* corrects it once from the peak reached.
tran $step $first 0 $step
meas tran first_high max v(out) from=20e-6 to=$first
meas tran first_low min v(out) from=20e-6 to=$first
let drive = $drive_v * 2 * peak / (first_high - first_low)
alter @vtest[sin] = [ 0 $&drive $&freq ]

tran $step $to 0 $step
meas tran out_mean avg v(out) from=$from to=$to
meas tran ref_mean avg v(vref) from=$from to=$to
meas tran out_high max v(out) from=$from to=$to
meas tran out_low min v(out) from=$from to=$to
let offset_mv = (out_mean - ref_mean) * 1e3
let out_peak_v = (out_high - out_low) / 2
print offset_mv out_peak_v
if abs(out_peak_v / peak - 1) gt 0.02
  echo "Error: OUT reached $&out_peak_v V peak, more than 2 % from the aim"
end
.endc
.end
