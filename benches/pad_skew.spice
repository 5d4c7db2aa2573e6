Laurel-Balance loop with 2 ns of pad-driver skew

* include the copies in the folder that scripts/pad_skew.sh builds
* The deck runs only there, because cells.spice and spice/switches.spice are the patched copies.
.include header.spice
.include cells.spice
.include benches/fixture.spice
.include benches/clock.spice

.param xval=0.4 stray=1 hold={(1 + xval)/2} skew_on=0
vx x 0 {xval}
.save v(xdut.xsw.sbg) v(xdut.xsw.sbgb) v(xdut.xsw.s_late)

.control
set num_threads=1

* keep the unskewed figures in the const plot, which outlives destroy
let error_reference = 0
let quiet_reference = 0
let skew_reference = 0

* run SBG with SAV, then 2 ns late
foreach on 0 1
  alterparam skew_on=$on
  reset
  tran 10n 26.1u uic
  if $on = 0
    set case = unskewed
  else
    set case = skewed
  end

  * read Vout against 1.4 vs/2 at the end of the 12th sample
  * The sample is where si starts to fall, as in the loop benches, and the quiet
  * reading is 5 ns before that clock edge. Each error is one vector, because
  * meas rounds what it finds to 7 digits.
  let vout_error = v(vout) - 1.4*v(vs)/2
  meas tran vs_end find v(vs) at=25.995u
  let high = 0.9*vs_end
  meas tran error_end find vout_error when v(xdut.xsw.si)=high fall=1 from=25.9u
  meas tran error_quiet find vout_error at=25.995u
  meas tran vs_sample find v(vs) when v(xdut.xsw.si)=high fall=1 from=25.9u
  let vm_error = error_end*1e3
  let vm_error_quiet = error_quiet*1e3
  let supply_dip = (vs_end - vs_sample)*1e3
  echo "vm_error_{$case}_mv = $&vm_error"
  echo "vm_error_quiet_{$case}_mv = $&vm_error_quiet"
  echo "supply_dip_{$case}_mv = $&supply_dip"

  * time the SAV PMOS against the SBG NMOS at vs/2, where the 12th sample enters c
  let half = vs_end/2
  meas tran skew_s trig v(xdut.xsw.sb) val=$&half fall=1 td=25u targ v(xdut.xsw.sbg) val=$&half rise=1 td=25u
  let skew = skew_s*1e9
  echo "gate_skew_{$case}_ns = $&skew"

  * time SBG off to z on at 10 % of vs, where the 12th sample enters a
  let low = 0.1*vs_end
  meas tran gap_s trig v(xdut.xsw.sbg) val=$&low fall=1 td=24u targ v(xdut.xsw.z) val=$&low rise=1 td=24u
  let gap = gap_s*1e9
  echo "sbg_z_gap_{$case}_ns = $&gap"

  if $on = 0
    let const.error_reference = error_end
    let const.quiet_reference = error_quiet
    let const.skew_reference = skew
  else
    let added = skew - const.skew_reference
    let shift = (error_end - const.error_reference)*1e6
    let shift_quiet = (error_quiet - const.quiet_reference)*1e6
    echo "added_skew_ns = $&added"
    echo "vout_shift_uv = $&shift"
    echo "vout_shift_quiet_uv = $&shift_quiet"
  end
  destroy all
end
rusage time
.endc
.end
