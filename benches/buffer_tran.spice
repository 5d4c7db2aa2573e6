buffer kick recovery and slew
* A 4 pC pad kick (2 mA for 2 ns) lands on out at 1 us with 40 pF load.
* settle_ns is the last time after the kick that out is more than 0.1 mV
* from its value at 3.9 us, worst over both signs and three input levels.

.param frac=0.5 kick=2m step=0

* supplies and bias
vsupply vs 0 {vdd}
vss vss 0 0
vreference vsref 0 {vdd}
xdiode ibias ibias vsref vsref sg13_hv_pmos w=4u l=2u ng=1 m=1
ibias ibias 0 10u
rbias ibias 0 10meg

* follower with the heavy load
vin level 0 {frac*vdd}
vstep inp level pwl(0 0 3u 0 3.01u {step*0.3*vdd} 5u {step*0.3*vdd} 5.01u {-step*0.3*vdd})
xdut vs vss ibias inp out out buffer
cl out 0 40p
ikick 0 out pulse(0 {kick} 1u 0.2n 0.2n 1.8n 1)

.option method=gear reltol=1e-4

.control
set num_threads=1
set worst = 0

* kick both ways at the edges and middle of the range
foreach sign 1 2
foreach cm 10 50 90
  let current = (3 - 2*$sign)*2e-3
  alterparam kick=$&current
  set case = cm{$cm}
  if current < 0
    set case = cm{$cm}_negative
  end
  alterparam frac={$cm}e-2
  reset
  save v(out)
  tran 1n 4u
  meas tran final find v(out) at=3.9u
  meas tran peak max v(out) from=1u to=1.1u
  meas tran trough min v(out) from=1u to=1.1u
  let error = abs(v(out) - final)
  meas tran last when error=1e-4 cross=last from=1u to=3.9u
  let settle = (last - 1u)*1e9
  let jump_mv = (peak - trough)*1e3
  echo "kick_mv_$case = $&jump_mv"
  echo "settle_ns_$case = $&settle"
  if settle > $worst
    set worst = $&settle
  end
  destroy all
end
end
echo "settle_ns = $worst"

* step the input for slew, 0.5 to 0.8 and then 0.2 of vs
alterparam kick=0
alterparam frac=0.5
alterparam step=1
reset
save v(out) v(vs)
tran 1n 7u
let supply = v(vs)[0]
let rise_low = 0.55*supply
let rise_high = 0.7*supply
let fall_high = 0.7*supply
let fall_low = 0.3*supply
meas tran rise_start when v(out)=$&rise_low rise=1 from=3u
meas tran rise_end when v(out)=$&rise_high rise=1 from=3u
meas tran fall_start when v(out)=$&fall_high fall=1 from=5u
meas tran fall_end when v(out)=$&fall_low fall=1 from=5u
let slew_rise = (rise_high - rise_low)/(rise_end - rise_start)/1e6
let slew_fall = (fall_high - fall_low)/(fall_end - fall_start)/1e6
echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"
.endc
.end
