Laurel-Balance offset drift from -40 to 125 C
.include benches/sensor.spice
.include spice/switches.spice
.include spice/laurel.spice
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0 stray=1 t_release=100n
vx x 0 {xval}
.ic v(xdut.h)={vdd/2}
.option method=gear maxord=1 reltol=1e-3
.nodeset v(ibias)={vdd - 1.2}

.control
set num_threads=1
save v(vout) v(vs) v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(pad_a) v(pad_b) v(pad_c) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p) i(vsupply) i(vlogic)
shell rm -f offsets.txt

* run x = 0 at each end of the range and at 27 C
foreach celsius -40 27 125
  option temp=$celsius
  tran 10n 25u
  meas tran vout_1 find v(vout) at=23.995u
  meas tran vout_2 find v(vout) at=24.995u
  meas tran vs_1 find v(vs) at=23.995u
  meas tran vs_2 find v(vs) at=24.995u
  let offset = (vout_1 + vout_2)/2 - (vs_1 + vs_2)/4
  echo "$celsius $&offset" >> offsets.txt
end
rusage time
wrdata gates.txt v(xdut.xsw.z) v(xdut.xsw.zc) v(xdut.xsw.za) v(xdut.xsw.zp) v(xdut.xsw.s) v(xdut.xsw.si) v(vs) v(pad_a) v(pad_b) v(pad_c) v(vout) v(xdut.o) v(xdut.h) v(xdut.m) v(xdut.p)
.endc
.end
