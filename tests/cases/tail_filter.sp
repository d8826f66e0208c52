Tail-gate filter of A0
*==============================================================================
* tail_filter.sp   corner of the tail-gate filter in the cell
*==============================================================================

.param vdd=1.8

* supplies, bias current with an AC part, inputs and output held
vdd   vdd  0 {vdd}
vss   vss  0 0
vref  vref 0 {vdd/2}
ibias vdd  ib dc 10u ac 1u
vvg   vg   0 {vdd/2}
vout  out  0 {vdd/2}

xamp vg vref out ib vdd vss tia_amp

.control
op
ac dec 50 100 10meg
let through = mag(v(xamp.tg) / v(ib))
meas ac f_tail when through=0.7071 fall=1
.endc
.end
