Channel input noise
*==============================================================================
* noise.sp   input-referred current noise of the channel
*==============================================================================

* C_E of 30 fF with the bank at code 1, and 300 fF with every group set,
* the largest load on VG
.param vdd=1.8 ileak=4n
.csparam supply={vdd}

* supplies and code
vdd   vdd   0 {vdd}
vss   vss   0 0
vc0   code0 0 {vdd}
vc1   code1 0 0
vc2   code2 0 0
vc3   code3 0 0

* electrode with its drive held, stray, leakage, load and the input
vcmp  cmp  0  dc 0
celec cmp  vg 30f
cstr  vg   0  1.6p
ileak 0    vg dc {ileak}
cload out  0  2p
iin   0    vg dc 0 ac 1

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

* ngspice's noise analysis runs on Sparse 1.3 only
.options sparse

.control
foreach case 1 2
  if $case = 2
    alter celec 300f
    alter vc1 dc = $&supply
    alter vc2 dc = $&supply
    alter vc3 dc = $&supply
  end
  destroy all
.include channel_op.inc
  noise v(out) iin lin 2 100k 500k 1

  * ngspice numbers the noise plots on from the ladder's op plots, so the
  * spectrum is taken as the plot before the integrated noise
  setplot previous
  set filetype=ascii
  write noise_{$case}.raw
  let in_100k_fa = inoise_spectrum[0] * 1e15
  let in_500k_fa = inoise_spectrum[1] * 1e15
  print in_100k_fa in_500k_fa
end
.endc
.end
