OTA loop gain as the autozero follower
.include benches/sensor.spice

* supplies and bias
vsupply vs 0 {vdd}
vground vss 0 0
ibias ibias vss 10u
rbias ibias vss 10meg

* switch gates as in sub-phase a: z, zc, zr and za on, zp, s and si off
vgate_z z vss {vdd}
vgate_zb zb vss 0
vgate_zc zc vss {vdd}
vgate_zcb zcb vss 0
vgate_zr zr vss {vdd}
vgate_zrb zrb vss 0
vgate_za za vss {vdd}
vgate_zab zab vss 0
vgate_zp zp vss 0
vgate_zpb zpb vss {vdd}
vgate_s s vss 0
vgate_sb sb vss {vdd}
vgate_si si vss 0
vgate_sib sib vss {vdd}

* follower through SZ onto C3, with the rest of the loop as in sub-phase a
* The series source breaks the loop at the inm gate, whose impedance is far above that of C3.
xdut vs vss ibias p inm o vr ota
vbreak inm m dc 0 ac 1
xswitches pad_a pad_b vout n p vr o m h z zb s sb zc zcb zr zrb za zab zp zpb si sib vs vss sw_array
xcaps m h n p vss vr caps
xbuffer vs vss ibias h vout vout buffer
xsensor pad_a pad_b n x sensor stray=1
vdisplacement x 0 0
cload vout vss 20p

* wire loads of the top level
xwire_n n vss cparasitic c=150f
xwire_p p vss cparasitic c=20f
xwire_m m vss cparasitic c=30f
xwire_o o vss cparasitic c=10f
xwire_h h vss cparasitic c=40f

* H holds the last sample on C4, so it is preset through a large resistor
* as a bench would with .ic; SH is off in sub-phase a.
rpreset_h h preset_h 1g noisy=0
vpreset_h preset_h 0 {vdd/2}

* second copy with its output forced, for the output node capacitance
vsupply_probe vs_probe 0 {vdd}
ibias_probe ibias_probe vss 10u
rbias_probe ibias_probe vss 10meg
vref_probe ref_probe 0 {vdd/2}
vout_probe out_probe 0 {vdd/2} ac 1
bzero zero_drive ref_probe v = 0.3*tanh(3e9*i(vout_probe))
rzero zero_drive inm_probe 1meg
czero inm_probe ref_probe 1
xprobe vs_probe vss ibias_probe ref_probe inm_probe out_probe vr_probe ota


.control
set num_threads=1

echo "ota_ac: operating point"
op
echo "follower_v = $&v(m)"
let follower_error_mv = (v(m) - v(p))*1e3
echo "follower_error_mv = $&follower_error_mv"

* loop gain T = -v(m)/v(inm)
echo "ota_ac: loop gain"
ac dec 50 10 1g
let loop = -v(m)/v(inm)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf/1e6
let phase_margin = 180 + phase_at_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin"

* output node capacitance from the forced copy at 10 MHz
let out_imag = imag(i(vout_probe))
meas ac out_susceptance find out_imag at=10meg
let cout = abs(out_susceptance)/(2*pi*1e7)*1e15
echo "cout_ff = $&cout"
.endc
.end
