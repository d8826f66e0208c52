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

* The first run measures the peak over 2 periods, at least 2 us, from
* 10 us or 2 periods on. The second waits 60 us for the servo and then
* averages whole periods, 20 at 100 kHz and at least 2 us, because the
* mean of a single period at 100 kHz still swings by 0.3 mV at the cold
* corner. A tran makes its own plot, so the times are kept as variables.
let period = 1 / freq
let t_step = period / 40
let t_peak = max(10e-6, 2 * period)
let t_first = t_peak + 2 * max(period, 1e-6)
let t_start = 60e-6
let t_stop = t_start + max(20, ceil(2e-6 / period)) * period
let start_index = floor(t_start / t_step + 0.5)
let stop_index = floor(t_stop / t_step + 0.5) - 1
set step = "$&t_step"
set peak_from = "$&t_peak"
set first = "$&t_first"
set from = "$&t_start"
set to = "$&t_stop"
set from_index = "$&start_index"
set to_index = "$&stop_index"

* The small-signal gain sets the drive only roughly, so the first run
* corrects it once from the peak reached.
tran $step $first 0 $step
meas tran first_high max v(out) from=$peak_from to=$first
meas tran first_low min v(out) from=$peak_from to=$first
let drive = $drive_v * 2 * peak / (first_high - first_low)
alter @vtest[sin] = [ 0 $&drive $&freq ]

tran $step $to 0 $step
meas tran out_high max v(out) from=$from to=$to
meas tran out_low min v(out) from=$from to=$to
let out_peak_v = (out_high - out_low) / 2
set peak_v = "$&out_peak_v"

* meas avg starts at the first time point past its from and drops the
* part step before it, which moves the mean by up to 0.5 mV with 0.4 V
* on OUT. The mean is taken over uniform points of whole periods instead,
* where the plain mean of the points is exact.
linearize v(out) v(vref)
let out_mean = mean(v(out)[$from_index,$to_index])
let ref_mean = mean(v(vref)[$from_index,$to_index])
let offset_mv = (out_mean - ref_mean) * 1e3
let out_peak_v = $peak_v
print offset_mv out_peak_v
if abs(out_peak_v / peak - 1) gt 0.02
  echo "Error: OUT reached $&out_peak_v V peak, more than 2 % from the aim"
end
.endc
.end
