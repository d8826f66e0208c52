bias cell start-up
*==============================================================================
* bias_startup.sp   bias start-up after a 10 us supply ramp
*==============================================================================

.param vdd=1.8

* supplies
vdd  vdd  0 pwl(0 0 10u {vdd})
vss  vss  0 0

* IBIAS diodes of the amplifiers, each behind its own ammeter
va0  ib_a0  a0  0
vo1  ib_oa1 o1  0
vo2  ib_oa2 o2  0
xa0  a0 a0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo1  o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo2  o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

xbias vdd vss vref vref_f vref_f1 ib_a0 ib_oa1 ib_oa2 vga bias

.control
tran 0.1u 1m

* settled values at the end of the run, after the release of VREF_F
meas tran ia0_end  find i(va0) at=1m
meas tran ioa1_end find i(vo1) at=1m
meas tran ioa2_end find i(vo2) at=1m
meas tran vref_end find v(vref) at=1m
meas tran vga_end  find v(vga)  at=1m

* last entry into 1 % of each current
let error_a0  = abs(i(va0) / ia0_end - 1)
let error_oa1 = abs(i(vo1) / ioa1_end - 1)
let error_oa2 = abs(i(vo2) / ioa2_end - 1)
meas tran t_ia0  when error_a0=0.01  fall=last
meas tran t_ioa1 when error_oa1=0.01 fall=last
meas tran t_ioa2 when error_oa2=0.01 fall=last

* VREF_F settles on VREF, which the pseudo-resistor alone would take tens
* of ms to reach, so its last entry into 10 mV shows the power-on short.
* VREF_F still outside 10 mV at the end has not settled within the run,
* and its last entry is only looked for where it has one.
let error_f = abs(v(vref_f) - vref_end)
meas tran error_f_end find error_f at=1m
if error_f_end > 0.01
  echo "VREF_F is still outside 10 mV of VREF at the end of the run"
  let t_vref_f = 1m
else
  meas tran t_vref_f when error_f=0.01 fall=last
end
meas tran t_por when v(xbias.por)=0.9 fall=last

* VGA within 1 mV, about 3 % of R(M_a)
let error_g = abs(v(vga) - vga_end)
meas tran t_vga when error_g=1m fall=last

let t_ia0_us    = t_ia0 * 1e6
let t_ioa1_us   = t_ioa1 * 1e6
let t_ioa2_us   = t_ioa2 * 1e6
let t_vref_f_us = t_vref_f * 1e6
let t_por_us    = t_por * 1e6
let t_vga_us    = t_vga * 1e6
print t_ia0_us t_ioa1_us t_ioa2_us t_vref_f_us t_por_us t_vga_us
.endc
.end
