Laurel-Balance linearity over x = -0.5 to 0.5
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0 stray=1 hold={(1 + xval)/2} logic_digital=1
vx x 0 {xval}

.control
set num_threads=1
set filetype=binary
set xtrtol=10

* seven points, each from its own preset
let point = 1
foreach position -0.5 -0.3333333 -0.1666667 0 0.1666667 0.3333333 0.5
  alterparam xval=$position
  reset
  tran 10n 26.1u uic
  write point_{$&point}.raw
  destroy all
  let point = point + 1
end
rusage time
.endc
.end
