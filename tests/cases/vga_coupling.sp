VGA coupling from RS
*==============================================================================
* vga_coupling.sp   share of RS movement that reaches VGA
*==============================================================================

.param vdd=1.8

* supplies and bias cell, outputs into reference diodes
vdd  vdd 0 {vdd}
vss  vss 0 0
xbias vdd vss vref vref_f vref_f1 ib0 ib1 ib2 vga bias
x0   ib0 ib0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
x1   ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
x2   ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

* M_a and M_b with RA, RB and RS together at VREF, RS driven
ers  rs  0 vref 0 1
vrs  rs  ra dc 0 ac 1
xma  ra vga ra ra sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=25 mult=25

.control
op
ac lin 1 500k 500k
let vga_over_rs = mag(v(vga) / v(ra))
print vga_over_rs
.endc
.end
