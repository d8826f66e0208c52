TIA amplifier open loop
*==============================================================================
* tia_open.sp   A0 open-loop gain, GBW and input noise
*==============================================================================

* C_VG without C_F at the smallest and largest electrode and bank, with the
* input capacitance of A0 included, for the TIA loop crossover
.param vdd=1.8 iref=10u cvg_min=3.95p cvg_max=4.6p cf=0.12p
.csparam gain_min={(cvg_min + cf) / cf}
.csparam gain_max={(cvg_max + cf) / cf}

* supplies, reference and bias
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vdd/2}
iref vdd  ibias dc {iref}

* DC unity feedback through 1 GOhm, AC drive through 1 F
rfb  out  vg  1g
cbig vin  vg  1
vin  vin  0   dc 0 ac 1
cl   out  0   2p

xamp vg vref out ibias vdd vss tia_amp

* test current into D1, driven in a run of its own
iinj 0 xamp.d1 dc 0 ac 0

.control
op
let idd_ma = -i(vdd) * 1e3
print idd_ma


ac dec 20 1k 3g
let d1_gain = mag(v(xamp.d1) / v(vg))
meas ac d1_per_vg find d1_gain at=1k
set d1_per_vg_v = "$&d1_per_vg"
let gain = mag(v(out) / v(vg))
let stage1 = mag((v(xamp.d2) - v(xamp.d1)) / v(vg))
meas ac a0_db find vdb(out) at=1k
meas ac a_10meg find gain at=10meg
meas ac a1 find stage1 at=1k
meas ac f_unity when gain=1
let gbw_hz = a_10meg * 10e6
print gbw_hz

* TIA loop: |A0| = 1 / beta, phase margin from the phase of -A0
let phase = 180 / pi * cph(v(out) / v(vg))
meas ac f_c_cvg_min when gain=$&gain_min fall=1
meas ac f_c_cvg_max when gain=$&gain_max fall=1
meas ac pm_cvg_min find phase at=$&f_c_cvg_min
meas ac pm_cvg_max find phase at=$&f_c_cvg_max

noise v(out) vin lin 2 100k 500k
setplot noise1
let en_100k = inoise_spectrum[0]
let en_500k = inoise_spectrum[1]
print en_100k en_500k

* gm of the pair from node voltages alone: VG moves D1 by gm/2 times the
* impedance at D1, which a test current into D1 reads with VG held
alter vin ac = 0
alter iinj ac = 1
ac lin 1 1k 1k
let gm_pair = 2 * $d1_per_vg_v / mag(v(xamp.d1))
print gm_pair
.endc
.end
