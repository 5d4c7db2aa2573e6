Laurel-Balance buffer for the model

* supplies, and the bias diode that the OTA puts on ibias
vsupply vs 0 {vdd}
vss vss 0 0
vreference vsref 0 {vdd}
xdiode ibias ibias vsref vsref sg13_hv_pmos w=4u l=2u ng=1 m=1
ibias ibias 0 10u
rbias ibias 0 10meg

* follower with the output load of the product
* The input takes a 10 mV step at 1 us, then 0.5 to 0.8 of vs at 3 us and 0.2 of vs at 5 us.
vin level 0 {vdd/2}
vstep inp level pwl(0 0 1u 0 1.001u 10m 3u 10m 3.01u {0.3*vdd} 5u {0.3*vdd} 5.01u {-0.3*vdd})
xdut vs vss ibias inp out out buffer
cl out 0 20p

.option method=gear reltol=1e-4 cshunt=3e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer over the whole supply
echo "model_buffer: transfer"
op
let top = v(vs)
set top = $&top
dc vin 0 $top 5m
let output = v(out)
wrdata buffer_transfer.txt output

* small step for the time constant, large steps for the slew
echo "model_buffer: steps"
tran 1n 7u
meas tran before find v(out) at=0.99u
meas tran after find v(out) at=2.9u
let mark = before + 0.632*(after - before)
meas tran crossing when v(out)=$&mark rise=1 from=1u
let tau_ns = (crossing - 1.001u)*1e9
echo "tau_ns = $&tau_ns"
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
