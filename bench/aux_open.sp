OA_1 and OA_2 open loop
*==============================================================================
* aux_open.sp   OA_1 and OA_2 gain, unity-gain phase and noise
*==============================================================================

.param vdd=1.8 iref=10u

* supplies and references
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vdd/2}
ib1  vdd  ib1 dc {iref}
ib2  vdd  ib2 dc {iref}

* OA_1: DC unity feedback through 1 GOhm, AC drive through 1 F
rfb1  out1 inn1 1g
cbig1 vin  inn1 1
cl1   out1 0    0.8p
xoa1  vref inn1 out1 ib1 vdd vss aux_amp_oa1

* OA_2 likewise
rfb2  out2 inn2 1g
cbig2 vin  inn2 1
cl2   out2 0    1.2p
xoa2  vref inn2 out2 ib2 vdd vss aux_amp_oa2

vin  vin  0 dc 0 ac 1

* Stage-1 outputs, shorted to ground in a run of their own, where the
* current through the short is the pair's gm times the input. The shorting
* capacitors are 1e-21 F in the other runs.
cb1 xoa1.b sb1 1e-21
vb1 sb1    0   0
cb2 xoa2.b sb2 1e-21
vb2 sb2    0   0

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua

ac dec 20 1k 1g
let gain1 = mag(v(out1) / v(inn1))
let gain2 = mag(v(out2) / v(inn2))
let phase1 = 180 / pi * cph(-v(out1) / v(inn1))
let phase2 = 180 / pi * cph(-v(out2) / v(inn2))
meas ac a1_1meg find gain1 at=1meg
meas ac a2_1meg find gain2 at=1meg
meas ac f_u_oa1 when gain1=1 fall=1
meas ac f_u_oa2 when gain2=1 fall=1
meas ac ph_oa1 find phase1 at=$&f_u_oa1
meas ac ph_oa2 find phase2 at=$&f_u_oa2
let gbw_oa1 = a1_1meg * 1e6
let gbw_oa2 = a2_1meg * 1e6
let pm_oa1 = 180 + ph_oa1
let pm_oa2 = 180 + ph_oa2
print gbw_oa1 gbw_oa2 pm_oa1 pm_oa2

noise v(out2) vin lin 2 100k 500k
setplot noise1
let en_100k_oa2 = inoise_spectrum[0]
let en_500k_oa2 = inoise_spectrum[1]
print en_100k_oa2 en_500k_oa2

* gm of each pair from the current into its shorted stage-1 output
alter cb1 1
alter cb2 1
ac lin 1 1k 1k
let gm_pair_oa1 = mag(i(vb1) / v(inn1))
let gm_pair_oa2 = mag(i(vb2) / v(inn2))
print gm_pair_oa1 gm_pair_oa2
.endc
.end
