Laurel-Balance step of x from 0 to 0.4
.include benches/sensor.spice
.include spice/switches.spice
.include spice/laurel.spice
.include benches/fixture.spice
.include benches/clock.spice

* the step lands in mid z, where the gaps hold no field
.param stray=1 t_release=100n
vx x 0 pwl(0 0 10.25u 0 10.26u 0.4)
.ic v(xdut.h)={vdd/2}
.option reltol=1e-3
.nodeset v(ibias)={vdd - 1.2}

.control
set num_threads=1

* strays at maximum, then none
foreach strays 1 0
  alterparam stray=$strays
  reset
  save v(vout) v(vs) v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(pad_a) v(pad_b) v(pad_c) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p) i(vsupply) i(vlogic)
  tran 10n 130u
  wrdata step_{$strays}.txt v(vout) v(vs)
end
rusage time
wrdata gates.txt v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(vs) v(pad_a) v(pad_b) v(pad_c) v(vout) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p)
.endc
.end
