Laurel-Balance reset without a running clock
.include benches/fixture.spice

* The clock runs from 1 us and stops high at 7 us (sub-phase c) or low at 7.5 us
* (sub-phase i), after six or seven periods. rst_n is released at 1.6 us and asserted again at 8 us, well
* before the clock-loss timer would act. In the power-up case rst_n stays low
* and the clock never starts.
.param xval=0.4 stray=1 hold={(1 + xval)/2} stop_high=0 powerup=0
vx x 0 {xval}
vclock clk_source 0 pulse(0 {vdd_logic*(1 - powerup)} 1u 1n 1n 499n 1u {7 - stop_high})
vhold clk_hold clk_source pwl(0 0 7.0u 0 7.001u {stop_high*vdd_logic*(1 - powerup)})
rclock clk_hold clk 200
vreset rst_source 0 pwl(0 0 1.6u 0 1.601u {vdd_logic*(1 - powerup)} 8u {vdd_logic*(1 - powerup)} 8.001u 0)
rreset rst_source rst_n 200

.control
set num_threads=1
shell rm -f fields.txt

* clock stopped low, stopped high, then power-up with no clock
foreach case 0 1 2
  if $case = 2
    alterparam stop_high=0
    alterparam powerup=1
  else
    alterparam stop_high=$case
  end
  reset
  tran 10n 9.5u uic
  meas tran pad_a_end find v(pad_a) at=9.4u
  meas tran pad_b_end find v(pad_b) at=9.4u
  meas tran vout_end find v(vout) at=9.4u
  let field_a = pad_a_end - vout_end
  let field_b = pad_b_end - vout_end
  echo "$case $&field_a $&field_b" >> fields.txt
  destroy all
end
.endc
.end
