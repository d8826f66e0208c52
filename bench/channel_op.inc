*==============================================================================
* channel_op.inc   checked operating point of the channel benches
*==============================================================================

* Included in a .control block, before each analysis. The analysis that
* follows computes its own operating point with the same options, and so
* lands on the same state.

* ngspice's transient fallback ends a step whose operating point failed
* without an error, so that the next step can run. Its state is 10 us into
* a power-up, where the supply detector still shorts VREF_F, and the check
* below refuses any state with POR up, so no figure rests on it.
optran 1 1 1 100n 10u 0

* ngspice's 1e-12 S across each junction pulls VREF_F, which only a
* pseudo-resistor holds, by up to 1.3 mV at the cold corner, and a reltol
* of 1e-3 leaves it up to 0.32 mV off at tt. At gmin 1e-15 and reltol 1e-4
* it lies within 10 uV of its value at reltol 1e-6, but for a scatter of
* about 10 uV at the cold corner. The first step solves with the deck's
* solver, KLU in the channel benches, which fails outright on some mismatch
* samples of the extracted loop where Sparse 1.3 converges (tt, -3.5 nA,
* sample 14). The second step repeats it on Sparse. Where a start lands on
* a false state, the next steps take other paths of gmin stepping, at gmin
* 1e-14 and 1e-13, and then source stepping alone, which can fail outright.

* A bench that sets start_ac (points a decade, first and last frequency)
* takes the operating point of that AC sweep, kept by keepopinfo, so that
* the sweep does not solve it a second time. A mismatch sample needs gmin
* stepping from the start on D1 and D2, which costs seconds on an
* extracted A0.

* A bench whose figures rest on small signals alone sets start_loose, and a
* sixth step then takes node voltages to 100 uV and currents to 0.1 nA. On
* the extracted servo, some mismatch samples find no operating point at
* 1 uV on any path above, and converge there.
set start_steps = ( 1 2 3 4 5 )
if $?start_loose
  set start_steps = ( 1 2 3 4 5 6 )
end
let start_false = 1
foreach step $start_steps
  if $step = 1
    option gmin=1e-15 reltol=1e-4 gminsteps=1 srcsteps=1
  end
  if $step = 2
    option sparse
  end
  if $step = 3
    option gmin=1e-14
  end
  if $step = 4
    option gmin=1e-13
  end
  if $step = 5
    option gmin=1e-15 gminsteps=0
  end
  if $step = 6
    option gmin=1e-15 gminsteps=1 srcsteps=1 vntol=1e-4 abstol=1e-10
  end
  set start_before = $curplot
  if $?start_ac
    ac dec $start_ac
    set start_sweep = $curplot
    setplot previous
  else
    op
  end
  strcmp start_same $curplot $start_before

  * A true operating point has VREF_F on VREF, the pseudo-resistor within
  * its headroom, no current in M_b, whose drain RB has no other DC path,
  * no clamp conducting, and the supply detector's delay run out.
  let start_vref_f_mv = (v(xchannel.vref_f) - v(vref)) * 1e3
  let start_headroom_v = abs(v(xchannel.vint) - v(vg))
  let start_rb_rs_mv = (v(xchannel.xservo.rb) - v(xchannel.xservo.rs)) * 1e3
  let start_clamps = vector(16)
  let start_clamps[0] = @dhout[id]
  let start_clamps[1] = @dlout[id]
  let start_clamps[2] = @dhra[id]
  let start_clamps[3] = @dlra[id]
  let start_clamps[4] = @dhrb[id]
  let start_clamps[5] = @dlrb[id]
  let start_clamps[6] = @dhrs[id]
  let start_clamps[7] = @dlrs[id]
  let start_clamps[8] = @dhrn1[id]
  let start_clamps[9] = @dlrn1[id]
  let start_clamps[10] = @dhrn2[id]
  let start_clamps[11] = @dlrn2[id]
  let start_clamps[12] = @dhrn3[id]
  let start_clamps[13] = @dlrn3[id]
  let start_clamps[14] = @dhint[id]
  let start_clamps[15] = @dlint[id]
  let start_clamp_pa = vecmax(start_clamps) * 1e12
  let start_por_v = v(xchannel.xbias.por)
  let start_false = abs(start_vref_f_mv) gt 1 or start_headroom_v gt 0.45 or abs(start_rb_rs_mv) gt 0.1 or start_clamp_pa gt 1 or start_por_v gt 0.1 or $start_same eq 0
  if start_false = 0
    break
  end
end

let start_step = $step
print start_step start_vref_f_mv start_headroom_v start_rb_rs_mv start_clamp_pa start_por_v
if start_false
  echo "Error: no start of the channel's own: VREF_F, VINT, RB, a clamp or POR is off"
end
if $?start_ac
  setplot $start_sweep
end
