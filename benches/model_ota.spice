Laurel-Balance OTA for the model

* supplies and bias
vsupply vs 0 {vdd}
vground vss 0 0
ibias ibias vss 10u
rbias ibias vss 10meg

* zero-current servo with the output forced and the inputs at the OTA's own VR
* The servo is the one of the ota_dc bench, bounded and filtered by 1 F.
vinp inp vr dc 0 ac 1
vout out 0 {vdd/2}
bzero zero_drive vr v = 0.3*tanh(3e9*i(vout))
rzero zero_drive inm 1meg
czero inm vr 1
xdut vs vss ibias inp inm out vr ota

* copy with the output held and the input driven, for the current against the input
ibias_drive ibias_drive vss 10u
rbias_drive ibias_drive vss 10meg
vdrive inp_drive vr_drive dc 0
vminus inm_drive vr_drive dc 0
vout_drive out_drive 0 {vdd/2} ac 1
xdrive vs vss ibias_drive inp_drive inm_drive out_drive vr_drive ota

* copy with a test current into VR, for the resistance and capacitance behind it
ibias_probe ibias_probe vss 10u
rbias_probe ibias_probe vss 10meg
vprobe_in inp_probe vr_probe dc 0
vprobe_minus inm_probe vr_probe dc 0
vout_probe out_probe 0 {vdd/2}
iprobe 0 vr_probe dc 0 ac 1
xprobe vs vss ibias_probe inp_probe inm_probe out_probe vr_probe ota

.option cshunt=3e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* offset and VR with the output at mid supply
echo "model_ota: operating point"
op
let offset = (v(inm) - v(inp))*1e3
echo "vr_v = $&v(vr)"
echo "offset_mv = $&offset"
let sweep_low = 0.02*v(vs)
let sweep_high = 0.98*v(vs)
set sweep_low = $&sweep_low
set sweep_high = $&sweep_high

* gm with the output held, and the resistance behind VR
echo "model_ota: gm"
ac lin 1 1 1
let gm = abs(i(vout))*1e6
let vr_resistance = abs(v(vr_probe))*1e-3
echo "gm_us = $&gm"
echo "vr_resistance_kohm = $&vr_resistance"

* output node and VR capacitance at 10 MHz
echo "model_ota: capacitances"
ac lin 1 10meg 10meg
let cout = abs(imag(i(vout_drive)))/(2*pi*1e7)*1e15
let vr_cap = 1/(2*pi*1e7*abs(v(vr_probe)))*1e12
echo "cout_ff = $&cout"
echo "vr_cap_pf = $&vr_cap"

* input for zero current against the forced output
echo "model_ota: output sweep"
dc vout $sweep_low $sweep_high 5m
let error = v(inm) - v(inp)
wrdata ota_error.txt error

* output current against the input, output held at mid supply
echo "model_ota: input sweep"
dc vdrive -0.5 0.5 2m
let current = i(vout_drive)
wrdata ota_current.txt current
.endc
.end
