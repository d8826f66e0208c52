bias cell operating point
*==============================================================================
* bias_op.sp   bias currents, references and R(M_a)/R1
*==============================================================================

.param vdd=1.8

* supplies
vdd  vdd  0 {vdd}
vss  vss  0 0

* IBIAS diodes of the amplifiers, each behind its own ammeter
va0  ib_a0  a0  0
vo1  ib_oa1 o1  0
vo2  ib_oa2 o2  0
xa0  a0 a0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo1  o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo2  o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

xbias vdd vss vref vref_f vref_f1 ib_a0 ib_oa1 ib_oa2 vga bias

* M_a as in the servo, source and p-well on RS held at VREF, and R1 beside
* it in its segments. The unit and R1 must match bias.ma_w, bias.ma_l,
* bias.l_r1 and bias.n_r1.
ers  rs  0  vref 0 1
vds  ra  rs 0
vma  ra  ma 0
vr1  ra  r1 0
xma  ma  vga rs rs sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=24
xr1a r1  n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
xr1b n1  n2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
xr1c n2  n3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=18.23
xr1d n3  rs vss sky130_fd_pr__res_xhigh_po w=0.69 l=18.23

* A copy of the reference resistor on the same voltage carries the
* reference current. It must match bias.w_res and bias.l_rref.
eref rcopy 0  xbias.nr 0 1
vrr  rcopy rc 0
xrr  rc    0  vss sky130_fd_pr__res_xhigh_po w=0.69 l=6.36

.control
op
let ia0_ua     = i(va0) * 1e6
let ioa1_ua    = i(vo1) * 1e6
let ioa2_ua    = i(vo2) * 1e6
let iref_ua    = i(vrr) * 1e6
let idd_ua     = -i(vdd) * 1e6
let idd_own_ua = idd_ua - ia0_ua - ioa1_ua - ioa2_ua
let vref       = v(vref)
let vref_f     = v(vref_f)
let vga        = v(vga)
print ia0_ua ioa1_ua ioa2_ua iref_ua idd_ua idd_own_ua vref vref_f vga

* resistances from a step of -1 to +1 mV about RS
dc vds -1m 1m 2m
let g_ma = (i(vma)[1] - i(vma)[0]) / 2m
let g_r1 = (i(vr1)[1] - i(vr1)[0]) / 2m
let ma_ratio = g_r1 / g_ma
print ma_ratio
.endc
.end
