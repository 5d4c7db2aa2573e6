Laurel-Balance residue of the autozero kick on M
.include benches/fixture.spice
.include benches/clock.spice

* When za closes, the OTA output comes from H and kicks C3. The part of M at
* the end of a that moves with x is the residue that the autozero leaves.
.param xval=0 stray=1 hold={(1 + xval)/2}
vx x 0 {xval}

.control
set num_threads=1
let case = 1
foreach position 0 0.5
  alterparam xval=$position
  reset
  tran 10n 26.1u uic
  meas tran m_end find v(xdut.m) at=24.49u
  meas tran vr_end find v(xdut.vr) at=24.49u
  let m_offset = m_end - vr_end
  echo "m_case{$&case}_v = $&m_offset"
  destroy all
  let case = case + 1
end
.endc
.end
