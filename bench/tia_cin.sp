TIA amplifier input capacitance
*==============================================================================
* tia_cin.sp   capacitance at VG with OUT held, C_F included
*==============================================================================

.param vdd=1.8 iref=10u

* supplies, reference and bias
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vdd/2}
iref vdd  ibias dc {iref}

* VG driven, OUT held at the reference
vvg  vg   0 dc {vdd/2} ac 1
vout out  0 dc {vdd/2}

xamp vg vref out ibias vdd vss tia_amp

.control
ac lin 1 1meg 1meg
let c_vg_pf = abs(imag(i(vvg))) / (2 * pi * 1e6) * 1e12
print c_vg_pf
.endc
.end
