OTA loop gain as the autozero follower

* supplies and bias
vsupply vs 0 {vdd}
vground vss 0 0
ibias ibias vss 10u
rbias ibias vss 10meg
vinp inp 0 {vdd/2}

* follower through SZ onto C3
* The series source breaks the loop at the inm gate, whose impedance is far above that of C3.
rswitch out m 2k
cstore m vss 10p
vbreak inm m dc 0 ac 1
xdut vs vss ibias inp inm out vr ota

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
