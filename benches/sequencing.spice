Laurel-Balance power-up with vdd_logic, or vdd_logic and ibias, 50 us late
.include benches/fixture.spice

* clk and rst_n come from the logic rail too, so they stay low until it is up
.param xval=0.4 stray=1 hold={(1 + xval)/2} logic_on=50u
vx x 0 {xval}
vclock clk_source 0 pulse(0 {vdd_logic} 52u 1n 1n 499n 1u)
rclock clk_source clk 200
vreset rst_source 0 pwl(0 0 52.6u 0 52.601u {vdd_logic})
rreset rst_source rst_n 200
.save i(vsupply)

.control
set num_threads=1

* case 0 with ibias ramped with vs, case 1 with ibias 50 us late as well
foreach case 0 1
  if $case = 1
    alterparam bias_on=50u
  end
  reset
  tran 10n 78.1u uic

  * no pad switch pair conducts and no field reaches the gaps before vdd_logic
  let pads_a = v(xdut.xsw.z)*v(xdut.xsw.s)
  meas tran both_on_v2 max pads_a from=1.5u to=50u
  let gap_a = abs(v(pad_a) - v(pad_c))
  let gap_b = abs(v(pad_b) - v(pad_c))
  meas tran gap_a_v max gap_a from=1.5u to=50u
  meas tran gap_b_v max gap_b from=1.5u to=50u
  meas tran supply_peak_a min i(vsupply) from=1.5u to=50u
  let supply_peak_ua = -supply_peak_a*1e6

  * and the loop starts once vdd_logic is up
  meas tran vout_end find v(vout) at=77.99u
  meas tran vs_end find v(vs) at=77.99u
  let vout_error_mv = (vout_end - 1.4*vs_end/2)*1e3
  echo "both_on_v2_$case = $&both_on_v2"
  echo "gap_a_v_$case = $&gap_a_v"
  echo "gap_b_v_$case = $&gap_b_v"
  echo "supply_peak_ua_$case = $&supply_peak_ua"
  echo "vout_error_mv_$case = $&vout_error_mv"
  destroy all
end
.endc
.end
