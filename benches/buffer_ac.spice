buffer loop gain in unity gain
.include benches/sensor.spice
* The loop is broken at inm by 1 GH to out and 1 F to the test source, so the
* dc point is that of the follower while v(inm) carries the injected signal.

.param frac=0.5 cload=20p stray=1 phase_z=1

* supplies and bias, shared with the OTA as in the top level
vsupply vs 0 {vdd}
vground vss 0 0
ibias ibias vss 10u
rbias ibias vss 10meg

* switch gates in sub-phase a (phase z) or in sub-phase c (phase s)
* a: z, zc, zr and za on. c: s and zp on.
vgate_z z vss {vdd*phase_z}
vgate_zb zb vss {vdd*(1 - phase_z)}
vgate_zc zc vss {vdd*phase_z}
vgate_zcb zcb vss {vdd*(1 - phase_z)}
vgate_zr zr vss {vdd*phase_z}
vgate_zrb zrb vss {vdd*(1 - phase_z)}
vgate_za za vss {vdd*phase_z}
vgate_zab zab vss {vdd*(1 - phase_z)}
vgate_zp zp vss {vdd*(1 - phase_z)}
vgate_zpb zpb vss {vdd*phase_z}
vgate_s s vss {vdd*(1 - phase_z)}
vgate_sb sb vss {vdd*phase_z}
vgate_si si vss 0
vgate_sib sib vss {vdd}

* device under test, its input on C4
xdut vs vss ibias h inm out buffer
lbreak out inm 1e9
cbreak inm inject 1
vinject inject 0 dc 0 ac 1

* its loads: the switch array, the sensor, the caps and the OTA, and the output load
xswitches pad_a pad_b out n p vr o m h z zb s sb zc zcb zr zrb za zab zp zpb si sib vs vss sw_array
xsensor pad_a pad_b n x sensor stray={stray}
vdisplacement x 0 0
xcaps m h n p vss vr caps
xota vs vss ibias p m o vr ota
cl out vss {cload}

* wire loads of the top level
xwire_n n vss cparasitic c=150f
xwire_p p vss cparasitic c=20f
xwire_m m vss cparasitic c=30f
xwire_o o vss cparasitic c=10f
xwire_h h vss cparasitic c=40f

* H sets the input level. It holds its sample on C4 in both phases, and
* N, P and M float in sub-phase c, so each is preset through a large resistor.
rpreset_h h preset_h 1g noisy=0
vpreset_h preset_h 0 {frac*vdd}
rpreset_n n preset_n 1g noisy=0
vpreset_n preset_n 0 {frac*vdd}
rpreset_p p preset_vr 1g noisy=0
rpreset_m m preset_vr 1g noisy=0
vpreset_vr preset_vr 0 {vdd/2}

.control
set num_threads=1
set worst = 1000

* run each load at the edges and middle of the input range, in phase s and
* in phase z with the sensor's strays at maximum and absent
foreach load 20 40
foreach cm 10 50 90
foreach state 0 1 2
  alterparam cload={$load}p
  alterparam frac={$cm}e-2
  if $state = 0
    alterparam phase_z=0
    alterparam stray=1
    set name = s_c{$load}_cm{$cm}
  end
  if $state = 1
    alterparam phase_z=1
    alterparam stray=1
    set name = z_strays1_c{$load}_cm{$cm}
  end
  if $state = 2
    alterparam phase_z=1
    alterparam stray=0
    set name = z_strays0_c{$load}_cm{$cm}
  end
  reset

  op
  let offset_mv = (v(out) - v(h))*1e3
  echo "offset_mv_$name = $&offset_mv"

  ac dec 40 10 1g
  let loop = -v(out)/v(inm)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac fu when loop_db=0
  meas ac phase find loop_phase at=fu
  let pm = 180 + phase
  * The presets' poles near 10 Hz can carry the continuous phase once round
  * the circle, so the margin is taken modulo 360 degrees.
  if pm > 180
    let pm = pm - 360
  end
  if pm <= -180
    let pm = pm + 360
  end
  let ugf_mhz = fu/1e6
  echo "pm_deg_$name = $&pm"
  echo "ugf_mhz_$name = $&ugf_mhz"
  if pm < $worst
    set worst = $&pm
  end
  destroy all
end
end
end

echo "phase_margin_deg = $worst"
.endc
.end
