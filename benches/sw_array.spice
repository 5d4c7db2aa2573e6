Switch array on-resistance and load on O

* supplies
vsupply vs 0 {vdd}
vground vss 0 0

* SC and SR on, every other switch off
vzc zc 0 {vdd}
vzcb zcb 0 0
vzr zr 0 {vdd}
vzrb zrb 0 0
vz z 0 0
vzb zb 0 {vdd}
vs_gate s 0 0
vsb sb 0 {vdd}
vza za 0 0
vzab zab 0 {vdd}
vzp zp 0 0
vzpb zpb 0 {vdd}
vsi si 0 0
vsib sib 0 {vdd}

* SC: vout swept, N 10 mV above it
vsense vout 0 {vdd/2}
vprobe_n n vout 10m

* SR: P 10 mV above VR at vs/2
vref vr 0 {vdd/2}
vprobe_p p vr 10m

* O driven for its capacitance, the nodes around it held
vo o 0 dc {vdd/2} ac 1
vm m 0 {vdd/2}
vh h 0 {vdd/2}
vpad_a pad_a 0 {vdd/2}
vpad_b pad_b 0 {vdd/2}

xdut pad_a pad_b vout n p vr o m h z zb s sb zc zcb zr zrb za zab zp zpb si sib vs vss sw_array

.control
set num_threads=1

* loads that SC and SR settle
* N: C_att 3 pF, Cc 4 pF, the 5 pF pad stray and the 150 fF pad route, with C1 + C2 at the x that vout stands for
* P: Cc 4 pF with the OTA input and its route
set c_n_fixed = 12.15e-12
set c_0 = 1e-12
set c_p = 4.1e-12

echo "sw_array: SR at vs/2"
op
let r_sr = 0.01/abs(i(vprobe_p))
let tau_sr = r_sr*$c_p*1e9
let low = 0.1*v(vs)
let high = 0.9*v(vs)
set r_sr = $&r_sr
set tau_sr = $&tau_sr
set low = $&low
set high = $&high

echo "sw_array: SC over 0.1 to 0.9 of vs"
dc vsense $low $high 10m
let r_sc_sweep = 0.01/abs(i(vprobe_n))
let x = 2*v(vout)/v(vs) - 1
let c_n = $c_n_fixed + $c_0/(1 - x) + $c_0/(1 + x)
let r_sc = vecmax(r_sc_sweep)
let tau_sc = vecmax(r_sc_sweep*c_n)*1e9
let tau_sr = $tau_sr
let settle_tau = (tau_sc + tau_sr + abs(tau_sc - tau_sr))/2
let r_sc_kohm = r_sc/1000
let r_sr_kohm = $r_sr/1000
echo "r_sc_kohm = $&r_sc_kohm"
echo "r_sr_kohm = $&r_sr_kohm"
echo "tau_sc_ns = $&tau_sc"
echo "tau_sr_ns = $&tau_sr"
echo "settle_tau_ns = $&settle_tau"

echo "sw_array: capacitance on O with SZ, SP and SH open"
ac lin 1 1meg 1meg
let c_o_ff = abs(imag(i(vo)))/(2*pi*1e6)*1e15
echo "c_o_ff = $&c_o_ff"
.endc
.end
