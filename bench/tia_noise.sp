TIA amplifier noise in the TIA configuration
*==============================================================================
* tia_noise.sp   A0 input current noise, VG closed through C_F
*==============================================================================

* C_VG outside A0 at its smallest and largest: stray, C_Z and wiring with
* C_E of 30 fF, or with C_E of 300 fF and the whole bank
.param vdd=1.8 cext=2.58p

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* bias cell, the OA outputs into reference diodes as in the amplifiers
xbias vdd vss vref vref_f vref_f1 ib_a0 ib_oa1 ib_oa2 vga bias
xo1  ib_oa1 ib_oa1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xo2  ib_oa2 ib_oa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

* A0 closed through its own C_F. The servo's DC path is a noiseless
* 100 GOhm, far above C_F's impedance at 100 kHz, because the channel's
* noise bench carries the pseudo-resistor's own noise.
xamp vg vref_f out ib_a0 vdd vss tia_amp
cext vg  0  {cext}
cl   out 0  2p
rdc  out vg 100g noisy=0
iin  0   vg dc 0 ac 1

.control
op
noise v(out) iin lin 2 100k 500k 1
setplot noise1

* every source's share, for the split by device
set filetype=ascii
write tia_noise.raw

let in_100k_fa = inoise_spectrum[0] * 1e15
let in_500k_fa = inoise_spectrum[1] * 1e15
print in_100k_fa in_500k_fa
.endc
.end
