Laurel-Balance bench sensor, gap charges
* Each gap in turn takes a 1 V step while pad C sits on a 1 F capacitor, so
* the charge that the gap passes to pad C reads as volts on it. The gaps have
* unequal C0, so a swapped gap or a charge that depends on cshunt shows.
.include benches/sensor.spice

.param xval=0.5 c0a=1p c0b=1.5p
vx x 0 {xval}
va pad_a 0 pwl(0 0 10n 0 20n 1 120n 1 130n 0)
vb pad_b 0 pwl(0 0 200n 0 210n 1 310n 1 320n 0)
cc pad_c 0 1
xsensor pad_a pad_b pad_c x sensor stray=0 c0a={c0a} c0b={c0b}

* the same simulator options as the loop benches
.option method=gear reltol=1e-3 trtol=10 cshunt=3e-14

.control
set num_threads=1
set worst = 0
foreach x 0.5 -0.5
  alterparam xval=$x
  reset
  tran 1n 400n
  * charge on pad C after each step
  meas tran q1 find v(pad_c) at=100n
  meas tran q0 find v(pad_c) at=180n
  meas tran q2 find v(pad_c) at=300n
  let c1_pf = q1*1e12
  let c2_pf = (q2 - q0)*1e12
  let c1_expected = 1/(1 - $x)
  let c2_expected = 1.5/(1 + $x)
  let error1 = 100*(c1_pf/c1_expected - 1)
  let error2 = 100*(c2_pf/c2_expected - 1)
  echo "sensor_charge: x = $x, C1 $&c1_pf pF against $&c1_expected, C2 $&c2_pf pF against $&c2_expected"
  if abs(error1) > $worst
    let worst1 = abs(error1)
    set worst = "$&worst1"
  end
  if abs(error2) > $worst
    let worst2 = abs(error2)
    set worst = "$&worst2"
  end
  destroy all
end
echo "charge_error_pct = $worst"
.endc
.end
