Code register and I/Q divider co-simulated with the channel
*==============================================================================
* cosim.sp   code register and I/Q divider with the channel
*==============================================================================

.param vdd=1.8 fstim=10meg ileak=0 ce=120f cstray=1.6p
.csparam half={vdd/2}
.csparam fclk={4*fstim}

* times in s, the serial frames of bench/cosim_serial.tcl load CODE at
* t_step and from t_window on
.csparam t_print=10n
.csparam t_before=0.9u
.csparam t_step=1u
.csparam t_window=100u
.csparam t_stop=107u

* supplies
vdd  vdd  0 {vdd}
vss  vss  0 0

* Electrode, stray and leakage. The stimulus and CMP are held, so OUT
* carries the charge step of the bank alone.
vstim  stim 0   {vdd/2}
c_e    stim vg  {ce}
cstray vg   0   {cstray}
ileak  0    vg  dc {ileak}
vcmp   cmp  0   {vdd/2}
cout   out  0   2p

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

*------------------------------------------------------------------------------
* Digital control
*------------------------------------------------------------------------------

.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* serial frames and power-on reset
aserial [sclk_d sdata_d load_d reset_d] serial
.model serial d_source(input_file="$ROOT/bench/cosim_serial.txt")

* Divider clock at four times the stimulus frequency. It is a digital
* oscillator, because an analog clock through an adc_bridge moves its edges
* by up to a time step (0.8 ns, 3 degrees at 10 MHz).
aclk vss clk_d oscillator
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[{4*fstim} {4*fstim}])

* Verilator puts the edge inputs first, and the build checks that order.
* Each instance takes its own irreversible place, because ngspice crashes
* when two d_cosim instances share one.
acode [sclk_d load_d reset_d sdata_d] [code3_d code2_d code1_d code0_d] code_register
adiv  [clk_d reset_d] [i_d ib_d q_d qb_d] iq_divider
.model code_register d_cosim(simulation="$ROOT/build/digital/code_register.so" irreversible=1)
.model iq_divider    d_cosim(simulation="$ROOT/build/digital/iq_divider.so" irreversible=2)

acode_out [code3_d code2_d code1_d code0_d] [code3 code2 code1 code0] to_analog
aclk_out  [i_d ib_d q_d qb_d] [i ib q qb] to_analog

.control
.include channel_op.inc
tran $&t_print $&t_stop

*------------------------------------------------------------------------------
* Recovery of OUT
*------------------------------------------------------------------------------

* OUT about VREF before the step is the servo's own settled offset, and the
* step sets every bank group from VSS to VG
let out_offset = v(out) - v(vref)
meas tran offset_before find out_offset at=$&t_before
let settle_error = abs(out_offset - offset_before)
meas tran out_peak max v(out) from=$&t_step to=$&t_window
meas tran t_settled when settle_error=0.01 fall=last from=$&t_step to=$&t_window
meas tran error_end find settle_error at=$&t_window
let recovery_us = (t_settled - $&t_step) * 1e6
let error_end_mv = error_end * 1e3
print recovery_us error_end_mv

*------------------------------------------------------------------------------
* I/Q phase
*------------------------------------------------------------------------------

* Q's first rise after a rise of I, over the mean period of 400 cycles
meas tran t_i     when v(i)=$&half rise=20
meas tran t_i_end when v(i)=$&half rise=420
meas tran t_q     when v(q)=$&half rise=1 from=$&t_i
let period = (t_i_end - t_i) / 400
let divide_ratio = period * $&fclk
let iq_phase_deg = 360 * (t_q - t_i) / period
let iq_error_deg = abs(iq_phase_deg - 90)
print divide_ratio iq_phase_deg iq_error_deg

*------------------------------------------------------------------------------
* Code followed
*------------------------------------------------------------------------------

* CODE 50 ns before each LOAD must still hold the previous code, and 400 ns
* after it the new one. The lists follow bench/cosim_serial.tcl.
linearize code3 code2 code1 code0
compose loads values 1u 101u 102u 103u 104u 105u 106u
compose codes values 15 5 10 0 9 6 11
let code_value = 8 * (code3 gt $&half) + 4 * (code2 gt $&half) + 2 * (code1 gt $&half) + (code0 gt $&half)
let code_errors = 0
let previous = 0
let k = 0
while k lt length(codes)
    let before = code_value[floor((loads[k] - 50n) / $&t_print + 0.5)]
    let after  = code_value[floor((loads[k] + 400n) / $&t_print + 0.5)]
    let code_errors = code_errors + (before ne previous) + (after ne codes[k])
    let previous = codes[k]
    let k = k + 1
end
print code_errors
.endc

.end
