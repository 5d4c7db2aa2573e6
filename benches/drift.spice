Laurel-Balance offset drift from -40 to 125 C
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0 stray=1 hold=0.5 logic_digital=1
vx x 0 {xval}

.control
set num_threads=1
set filetype=binary
set xtrtol=10

* x = 0 at each end of the range and at 27 C
* The temperature is set after reset, which would restore the deck's own.
foreach celsius -40 27 125
  reset
  option temp=$celsius
  tran 10n 26.1u uic
  write drift_{$celsius}.raw
  destroy all
end
shell mv drift_-40.raw drift_m40.raw
rusage time
.endc
.end
