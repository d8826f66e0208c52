Compensation residual
*==============================================================================
* residual.sp   compensation residual over codes and stimulus band
*==============================================================================

* The test capacitor is driven alone in a second run at each code, and the
* residual is its value times the ratio of the two outputs, so the channel's
* own transfer, C_F included, cancels.
.param vdd=1.8 ce=120f ctest=0.3p ileak=0
.csparam ctest={ctest}
.csparam supply={vdd}

* supplies and code
vdd   vdd   0 {vdd}
vss   vss   0 0
vc0   code0 0 0
vc1   code1 0 0
vc2   code2 0 0
vc3   code3 0 0

* electrode, bank drive in counter-phase, test capacitor
vstim  stim 0  dc 0 ac 1
celec  stim vg {ce}
vcmp   cmp  0  dc 0 ac 1 180
vtest  test 0  dc 0 ac 0
ctest  test vg {ctest}

* stray and load
cstray vg   0  1.6p
cload  out  0  2p

xchannel vdd vss vg out cmp code0 code1 code2 code3 vref channel
.include channel_start.inc

.control

* Each code prints 'bank_residual code frequency re im' in fF at 100 kHz,
* 500 kHz and 10 MHz, which are points 0, 4 and 99 of the sweep.
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        destroy all
        let code = 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
        let level = $b0 * supply
        alter vc0 dc = $&level
        let level = $b1 * supply
        alter vc1 dc = $&level
        let level = $b2 * supply
        alter vc2 dc = $&level
        let level = $b3 * supply
        alter vc3 dc = $&level

        * electrode and bank, then the test capacitor alone
        alter @vstim[acmag] = 1
        alter @vcmp[acmag] = 1
        alter @vtest[acmag] = 0
.include channel_op.inc
        ac lin 100 100k 10meg
        alter @vstim[acmag] = 0
        alter @vcmp[acmag] = 0
        alter @vtest[acmag] = 1
        ac lin 100 100k 10meg

        let residual = 1e15 * ctest * ac1.v(out) / ac2.v(out)
        foreach point 0 4 99
          let f = real(frequency[$point])
          let re = real(residual[$point])
          let im = imag(residual[$point])
          echo "bank_residual $&code $&f $&re $&im"
        end
      end
    end
  end
end

.endc
.end
