res_xhigh_po body noise
*==============================================================================
* res_xhigh_po_noise.sp   divider noise of res_xhigh_po in ngspice
*==============================================================================

.param vdd=1.8

* two 30 um res_xhigh_po_0p35 as a divider, and the bias cell's VREF
vdd  vdd 0 dc {vdd} ac 1
vss  vss 0 0
vm   vdd top 0
xr1  top tap vss sky130_fd_pr__res_xhigh_po_0p35 l=30
xr2  tap vss vss sky130_fd_pr__res_xhigh_po_0p35 l=30
xbias vdd vss vref vref_f vref_f1 ib_a0 ib_oa1 ib_oa2 vga bias
xo0  ib_a0  ib_a0  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo1  ib_oa1 ib_oa1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo2  ib_oa2 ib_oa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

.control
op
let r_each = (v(top) - v(tap)) / i(vm)
print r_each
noise v(tap) vdd lin 1 500k 500k
setplot noise1
let en_tap = onoise_spectrum
print en_tap
destroy all
noise v(vref) vdd lin 1 500k 500k
setplot noise1
let en_vref = onoise_spectrum
print en_vref
.endc
.end
