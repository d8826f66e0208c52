OA_1 and OA_2 offset
*==============================================================================
* aux_offset.sp   input offset of OA_1 and OA_2 as followers
*==============================================================================

.param vdd=1.8 iref=10u

* supplies, reference and bias
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vdd/2}
ib1  vdd  ib1 dc {iref}
ib2  vdd  ib2 dc {iref}

* unity-gain followers
xoa1 vref out1 out1 ib1 vdd vss aux_amp_oa1
xoa2 vref out2 out2 ib2 vdd vss aux_amp_oa2

.control
op
let offset_oa1_mv = (v(out1) - v(vref)) * 1e3
let offset_oa2_mv = (v(out2) - v(vref)) * 1e3
print offset_oa1_mv offset_oa2_mv
.endc
.end
