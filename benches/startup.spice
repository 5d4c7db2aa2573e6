Laurel-Balance start-up from either rail
.include benches/sensor.spice
.include spice/switches.spice
.include spice/laurel.spice
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0.5 stray=0 t_release=2.1u hold=0
vx x 0 {xval}
.ic v(xdut.h)={hold*vdd}
.option reltol=1e-3
.nodeset v(ibias)={vdd - 1.2}

.control
set num_threads=1

* C4 starting at vss, then at vs
foreach rail 0 1
  alterparam hold=$rail
  reset
  save v(vout) v(vs) v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(pad_a) v(pad_b) v(pad_c) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p) i(vsupply) i(vlogic)
  tran 10n 80u
  wrdata start_{$rail}.txt v(vout) v(vs)
end
rusage time
wrdata gates.txt v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(vs) v(pad_a) v(pad_b) v(pad_c) v(vout) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p)
.endc
.end
