Laurel-Balance supply current
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0.4 stray=1 hold={(1 + xval)/2}
vx x 0 {xval}
.save i(vsupply) i(vlogic)

.control
set num_threads=1
set filetype=binary
tran 10n 16.1u uic
write supply.raw
rusage time

* average over the last four samples
meas tran i_vs avg i(vsupply) from=8u to=16u
meas tran i_logic avg i(vlogic) from=8u to=16u
let current_ua = -(i_vs + i_logic)*1e6
let logic_ua = -i_logic*1e6
print current_ua logic_ua
.endc
.end
