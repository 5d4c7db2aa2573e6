Laurel-Balance supply current
.include benches/sensor.spice
.include spice/switches.spice
.include spice/laurel.spice
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0.4 stray=1 t_release=100n
vx x 0 {xval}
.ic v(xdut.h)={(1 + xval)*vdd/2}
.option method=gear maxord=1 reltol=1e-3
.nodeset v(ibias)={vdd - 1.2}

.control
set num_threads=1
save v(vout) v(vs) v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(pad_a) v(pad_b) v(pad_c) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p) i(vsupply) i(vlogic)
tran 10n 15u
rusage time
wrdata gates.txt v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(vs) v(pad_a) v(pad_b) v(pad_c) v(vout) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p)

* average over the last five whole cycles
meas tran i_vs avg i(vsupply) from=10u to=15u
meas tran i_logic avg i(vlogic) from=10u to=15u
let current_ua = -(i_vs + i_logic)*1e6
let logic_ua = -i_logic*1e6
print current_ua logic_ua
.endc
.end
