Laurel-Balance Vout held from the end of a to the end of p
.include benches/fixture.spice
.include benches/clock.spice

* Cc samples Vout when SR opens at the end of p, so Vout must have recovered
* from the pad kick by the end of a already.
.param xval=0 stray=1 hold={(1 + xval)/2}
vx x 0 {xval}

.control
set num_threads=1

* pad A stray alone at x = 0, then both strays at x = -0.5 and 0.5
let case = 1
foreach position 0 -0.5 0.5
  alterparam xval=$position
  if $position = 0
    alterparam only_a=1
  else
    alterparam only_a=0
  end
  reset
  tran 10n 26.1u uic
  meas tran vout_a find v(vout) at=24.495u
  meas tran vout_p find v(vout) at=24.995u
  let difference_uv = (vout_p - vout_a)*1e6
  echo "hold_case{$&case}_uv = $&difference_uv"
  destroy all
  let case = case + 1
end
.endc
.end
