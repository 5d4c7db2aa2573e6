Laurel-Balance start-up from either rail
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0.5 stray=0 hold=0 logic_digital=1
vx x 0 {xval}

.control
set num_threads=1
set filetype=binary
set xtrtol=10

* C4 starting at vss, then at vs
foreach rail 0 1
  alterparam hold=$rail
  reset
  tran 10n 100.1u uic
  write start_{$rail}.raw
  destroy all
end
rusage time
.endc
.end
