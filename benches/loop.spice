Laurel-Balance loop at x = 0.4
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0.4 stray=1 hold={(1 + xval)/2}
vx x 0 {xval}

.control
set num_threads=1
set filetype=binary
tran 10n 26.1u uic
write loop.raw
rusage time
.endc
.end
