TIA output swing
*==============================================================================
* tia_swing.sp   output swing of the TIA at 10 MHz into 2 pF
*==============================================================================

* The stimulus asks for 0.7 V peak at OUT, 0.1 V more than the rated swing,
* so a clipped output reads below 0.7 V. The test capacitor is a MIM of
* 0.3 pF, so its ratio to C_F holds at every cap corner.
.param vdd=1.8 iref=10u fstim=10meg aout=0.7
.param astim={aout * 0.12 / 0.3}

* supplies, reference and bias
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vdd/2}
iref vdd  ibias dc {iref}

* stimulus, stray capacitance and DC path of VG
vstim stim 0   dc 0 sin(0 {astim} {fstim})
xtest stim vg  sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
cstr  vg   0   1.6p
rdc   out  vg  1g
cl    out  0   2p

xamp vg vref out ibias vdd vss tia_amp

.control
tran 0.5n 600n
meas tran out_max max v(out) from=300n to=600n
meas tran out_min min v(out) from=300n to=600n
meas tran out_ref avg v(vref) from=300n to=600n
let swing_v = out_max - out_ref
print swing_v
let swing_v = out_ref - out_min
print swing_v
.endc
.end
