Supply detector of the bias cell
*==============================================================================
* detector.sp   threshold and delay of the bias cell's supply detector
*==============================================================================

* A ramp of 1 ms is slow enough for the low-current line to run, and so to
* hold the timing capacitor at VSS, before VDD reaches the threshold.
.param vdd=1.8

* supply and the amplifiers' IBIAS diodes
vdd  vdd  0 pwl(0 0 1m {vdd})
vss  vss  0 0
xa0  ib_a0  ib_a0  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo1  ib_oa1 ib_oa1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo2  ib_oa2 ib_oa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

xbias vdd vss vref vref_f vref_f1 ib_a0 ib_oa1 ib_oa2 vga bias

.control
tran 0.5u 2m

* threshold where DY falls, delay from there until POR falls
meas tran t_trip when v(xbias.dy)=0.5 fall=last
meas tran vdd_trip find v(vdd) at=t_trip
let v_det_v = vdd_trip
let half = v(vdd) / 2
let por_over = v(xbias.por) - half
meas tran t_release when por_over=0 fall=last
let t_delay_us = (t_release - t_trip) * 1e6

* thresholds of both diodes and the stack's current at the end
let vth_n_v = @m.xbias.xdn.msky130_fd_pr__nfet_01v8[vth]
let vth_p_v = abs(@m.xbias.xdp.msky130_fd_pr__pfet_01v8[vth])
let i_det_ua = @m.xbias.xdn.msky130_fd_pr__nfet_01v8[id] * 1e6
print v_det_v t_delay_us vth_n_v vth_p_v i_det_ua
.endc
.end
