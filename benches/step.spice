Laurel-Balance step of x from 0 to 0.4
.include benches/fixture.spice
.include benches/clock.spice

* the step lands in mid a, where the gaps hold no field
.param stray=1 hold=0.5 logic_digital=1
vx x 0 pwl(0 0 12.25u 0 12.26u 0.4)

.control
set num_threads=1
set filetype=binary
set xtrtol=10

* strays at maximum, then none, each 120 us past the step
foreach strays 1 0
  alterparam stray=$strays
  reset
  tran 10n 132.3u uic
  write step_{$strays}.raw
  destroy all
end
rusage time
.endc
.end
