Channel supply current
*==============================================================================
* supply.sp   supply current of A0, OA_1, OA_2 and the bias cell
*==============================================================================

.param vdd=1.8

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

xbias vdd vss vref vref_f vref_f1 ib0 ib1 ib2 vga bias

* A0 with DC feedback through 1 GOhm and its 2 pF load
rfb  out vg 1g
cl   out 0  2p
xa0  vg vref_f out ib0 vdd vss tia_amp

* OA_1 and OA_2 as followers of VREF and VREF_F
xoa1 vref   ra ra ib1 vdd vss aux_amp_oa1
xoa2 vref_f rb rb ib2 vdd vss aux_amp_oa2

.control
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
.endc
.end
