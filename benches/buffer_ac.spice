buffer loop gain in unity gain
* The loop is broken at inm by 1 GH to out and 1 F to the test source, so the
* dc point is that of the follower while v(inm) carries the injected signal.

.param frac=0.5 cload=20p rstray=1 cstray=1f

* supplies and bias
vsupply vs 0 {vdd}
vss vss 0 0
vreference vsref 0 {vdd}
xdiode ibias ibias vsref vsref sg13_hv_pmos w=4u l=2u ng=1 m=1
ibias ibias 0 10u
rbias ibias 0 10meg

* device under test
vin inp 0 {frac*vdd}
xdut vs vss ibias inp inm out buffer
lbreak out inm 1e9
cbreak inm inject 1
vinject inject 0 dc 0 ac 1

* load, with the phase-z branch through the switch
cl out 0 {cload}
rs out stray {rstray}
cs stray 0 {cstray}

.control
set num_threads=1
set worst = 1000

* run each load at the edges and middle of the input range
foreach load 20 40 23
foreach cm 10 50 90
  alterparam cload={$load}p
  set case = c{$load}_cm{$cm}
  if $load = 23
    alterparam rstray=1k
    alterparam cstray=12p
    set case = z_cm{$cm}
  else
    alterparam rstray=1
    alterparam cstray=1f
  end
  alterparam frac={$cm}e-2
  reset

  op
  let offset_mv = (v(out) - v(inp))*1e3
  let supply_ua = -i(vsupply)*1e6
  echo "offset_mv_$case = $&offset_mv"
  echo "supply_ua_$case = $&supply_ua"

  ac dec 40 10 1g
  let loop = -v(out)/v(inm)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac fu when loop_db=0
  meas ac phase find loop_phase at=fu
  let pm = 180 + phase
  let ugf_mhz = fu/1e6
  echo "pm_deg_$case = $&pm"
  echo "ugf_mhz_$case = $&ugf_mhz"
  if pm < $worst
    set worst = $&pm
  end
  destroy all
end
end

echo "phase_margin_deg = $worst"
.endc
.end
