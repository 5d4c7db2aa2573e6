Laurel-Balance reset without a running clock
.include benches/sensor.spice
.include spice/switches.spice
.include spice/laurel.spice

* The clock runs until 3.5 us and then stops low (mid s) or, at 4 us, high (mid z).
* rst_n is released at 0.1 us and asserted again at 4.5 us. At power-up vs ramps
* over 5 us with rst_n held low and no clock.
.param xval=0.4 stray=1 stop_high=0 powerup=0
vx x 0 {xval}
.ic v(xdut.h)={(1 + xval)*vdd/2}
vclock clk_source 0 pwl(0 0 1n {vdd_logic} 0.5u {vdd_logic} 0.501u 0 1u 0 1.001u {vdd_logic}
+ 1.5u {vdd_logic} 1.501u 0 2u 0 2.001u {vdd_logic} 2.5u {vdd_logic} 2.501u 0 3u 0 3.001u {vdd_logic}
+ 3.5u {vdd_logic} 3.501u 0 4u 0 4.001u {stop_high*vdd_logic})
rclock clk_source clk 200
vreset rst_source 0 pwl(0 0 0.1u 0 0.101u {vdd_logic*(1 - powerup)} 4.5u {vdd_logic*(1 - powerup)} 4.501u 0)
rreset rst_source rst_n 200

* supplies, vs ramped over 5 us for the power-up case
vsupply vs_source 0 pwl(0 {vdd*(1 - powerup)} 5u {vdd})
rsupply vs_source vs 1
vlogic vl_source 0 {vdd_logic}
rlogic vl_source vdd_logic 1
ibias ibias 0 10u
rbias ibias 0 10meg
xsensor pad_a pad_b pad_c x sensor stray={stray}
xdut vs 0 vdd_logic ibias clk rst_n pad_a pad_b pad_c vout laurel
cload vout 0 20p
.option method=gear maxord=1 reltol=1e-3
.nodeset v(ibias)={vdd - 1.2}

.control
set num_threads=1
shell rm -f fields.txt

* stopped low, stopped high
foreach level 0 1
  alterparam stop_high=$level
  reset
  save v(vout) v(pad_a) v(pad_b) v(xdut.xsw.z) v(xdut.xsw.s)
  tran 10n 7u
  meas tran field_a find v(pad_a,vout) at=6.99u
  meas tran field_b find v(pad_b,vout) at=6.99u
  echo "$level $&field_a $&field_b" >> fields.txt
end

* power-up with rst_n low and no clock
alterparam stop_high=0
alterparam powerup=1
reset
save v(vout) v(pad_a) v(pad_b)
tran 10n 7u
meas tran field_a find v(pad_a,vout) at=6.99u
meas tran field_b find v(pad_b,vout) at=6.99u
echo "2 $&field_a $&field_b" >> fields.txt
.endc
.end
