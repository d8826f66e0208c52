Channel transfer function
*==============================================================================
* tf.sp   TIA transfer function through a test capacitor
*==============================================================================

* C_E of 30 fF with the bank at code 1, and 300 fF with every group set,
* the largest load on VG
.param vdd=1.8 ileak=0 ctest=0.3p
.csparam supply={vdd}

* C_F as drawn (amp.cf_side in netlist/sizes.tcl), at the corner's MIM
* density and edge, for the gain that the test capacitor should give
.param cf_side=7.60
.csparam cf_corner={sw_cap_mim_ca * pow(cf_side + sw_cap_mim_dw * 1e6, 2)}
.csparam c_test={ctest}

* supplies and code
vdd   vdd   0 {vdd}
vss   vss   0 0
vc0   code0 0 {vdd}
vc1   code1 0 0
vc2   code2 0 0
vc3   code3 0 0

* test capacitor, electrode, stray, leakage and load
vtest test 0  dc 0 ac 1
ctest test vg {ctest}
vcmp  cmp  0  dc 0
celec cmp  vg 30f
cstr  vg   0  1.6p
ileak 0    vg dc {ileak}
cload out  0  2p

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

.control
foreach case 1 2
  if $case = 2
    alter celec 300f
    alter vc1 dc = $&supply
    alter vc2 dc = $&supply
    alter vc3 dc = $&supply
  end
.include channel_op.inc
  ac dec 50 100k 300meg
  let gain = mag(v(out))
  meas ac mid find gain at=1meg
  meas ac top max gain
  let half = mid / sqrt(2)
  meas ac bw_hz when gain=$&half fall=last
  let peaking_db = 20 * log10(top / mid)

  * gain at 1 MHz against C_test / C_F, and VREF_F's share of OUT there
  let gain_error_pct = (mid * cf_corner / c_test - 1) * 100
  let share = mag(v(xchannel.vref_f)) / gain
  meas ac share_1m find share at=1meg
  let vref_f_share_pct = share_1m * 100
  let cf_ff = cf_corner * 1e15
  print peaking_db gain_error_pct vref_f_share_pct cf_ff
end
.endc
.end
