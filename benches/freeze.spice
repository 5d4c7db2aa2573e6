Laurel-Balance clock loss and logic-rail loss
.include benches/fixture.spice

* The clock runs from 1 us. It stops high at 7 us (sub-phase c) or low at
* 7.5 us (sub-phase i), or it runs on while vdd_logic falls away at 7.1 us
* (sub-phase c). rst_n stays high, so only the clock-loss timer can end s.
* ngspice stops at ff_cold at reltol 1e-3 as the timer latches
.option reltol=1e-4

.param xval=0.4 stray=1 hold={(1 + xval)/2} stop_high=0 clock_runs=0
vx x 0 {xval}
vclock clk_source 0 pulse(0 {vdd_logic} 1u 1n 1n 499n 1u {7 - stop_high + 100*clock_runs})
vhold clk_hold clk_source pwl(0 0 7.0u 0 7.001u {stop_high*vdd_logic})
rclock clk_hold clk 200
vreset rst_source 0 pwl(0 0 1.6u 0 1.601u {vdd_logic})
rreset rst_source rst_n 200

.control
set num_threads=1

* stopped high, stopped low, logic rail lost
foreach case 0 1 2
  if $case = 2
    alterparam stop_high=0
    alterparam clock_runs=1
    alterparam logic_off=7.1u
  else
    alterparam stop_high=$case
  end
  reset
  tran 10n 20u uic

  * time from the start of s (7 us) until z closes again, and the field left at the end
  meas tran z_back when v(xdut.xsw.z)=1.5 rise=1 from=7.1u
  meas tran s_open when v(xdut.xsw.s)=1.5 fall=1 from=7.1u
  meas tran pad_a_end find v(pad_a) at=19.9u
  meas tran pad_b_end find v(pad_b) at=19.9u
  meas tran pad_c_end find v(pad_c) at=19.9u
  meas tran vout_end find v(vout) at=19.9u
  let recover_us = (z_back - 7u)*1e6
  let field_a = pad_a_end - vout_end
  let field_b = pad_b_end - vout_end
  let field_c = pad_c_end - vout_end
  echo "recover_case{$case}_us = $&recover_us"
  echo "field_a_case{$case}_v = $&field_a"
  echo "field_b_case{$case}_v = $&field_b"
  echo "field_c_case{$case}_v = $&field_c"
  destroy all
end
.endc
.end
