Laurel-Balance loop at x = -0.8 and 0.8
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0.8 stray=1 hold={(1 + xval)/2}
vx x 0 {xval}

.control
set num_threads=1

* each end of the stretch range from its own preset
let point = 1
foreach position -0.8 0.8
  alterparam xval=$position
  reset
  tran 10n 26.1u uic

  * charge on each gap and Vout late in the last sub-phase i
  meas tran pad_a_i find v(pad_a) at=25.98u
  meas tran pad_b_i find v(pad_b) at=25.98u
  meas tran pad_c_i find v(pad_c) at=25.98u
  meas tran vout_i find v(vout) at=25.98u
  meas tran vs_i find v(vs) at=25.98u
  let charge_1 = (pad_a_i - pad_c_i)/(1 - $position)
  let charge_2 = (pad_c_i - pad_b_i)/(1 + $position)
  let charge_mismatch_pct = 100*(charge_1/charge_2 - 1)
  let vout_share = vout_i/vs_i
  echo "charge_mismatch_point{$&point}_pct = $&charge_mismatch_pct"
  echo "vout_share_point{$&point} = $&vout_share"
  destroy all
  let point = point + 1
end
.endc
.end
