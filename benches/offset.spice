Laurel-Balance output offset at x = 0
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0 stray=1 hold=0.5 logic_digital=1
vx x 0 {xval}

.control
set num_threads=1
set filetype=binary
set xtrtol=10
tran 10n 26.1u uic
write offset.raw
rusage time
.endc
.end
