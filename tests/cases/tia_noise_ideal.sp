TIA noise with ideal bias and an ideal servo
*==============================================================================
* tia_noise_ideal.sp   failing case of the tail-bias noise path
*==============================================================================

* The set-up that found the tail path: ideal IBIAS and VREF_F, so VREF_F
* balances none of the common-source movement, and a noiseless integrator
* in place of the servo.
.param vdd=1.8 ileak=4n

* supplies and ideal bias
vdd   vdd    0 {vdd}
vss   vss    0 0
vref  vref_f 0 {vdd/2}
ibias vdd    ib dc 10u

* sensor side: stray and C_E of 300 fF, leakage into VG
cstr  vg  0 1.6p
ce    vg  0 300f
ileak 0   vg dc {ileak}
iin   0   vg dc 0 ac 1

* TIA with its own C_F, and the pseudo-resistor with C_Z to VINT
xamp vg vref_f out ib vdd vss tia_amp
cl   out 0 2p
xpr  vint vg vdd vss pseudo_resistor

* Noiseless integrator, 1 mS into 20 nF, which crosses over near 40 kHz
* through C_Z and C_F. VINT falls while OUT sits below VREF_F.
gint 0    vint out vref_f 1m
cint vint 0    20n
rint vint 0    1t noisy=0

.control
op
noise v(out) iin lin 2 100k 500k 1
setplot noise1
set filetype=ascii
write tia_noise.raw
let in_100k_fa = inoise_spectrum[0] * 1e15
let in_500k_fa = inoise_spectrum[1] * 1e15
print in_100k_fa in_500k_fa
.endc
.end
