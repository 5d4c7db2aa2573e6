HV inverter delay into the interlock inputs on ae

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* decode output with 1 ns edges
vin aeb 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)

xdut aeb ae vs vss sw_inv

* Each gate on ae has its other inputs set so that its output follows ae,
* which loads ae most. The be inverter drives only one NAND3 input.

* input b of the AOI21 gates of z and zc, as one at m=2
xaoi_pa aoi_mid vs vs vs sg13_hv_pmos w=2u l=0.4u ng=1 m=2
xaoi_pb aoi_mid ae vs vs sg13_hv_pmos w=2u l=0.4u ng=1 m=2
xaoi_pc aoi_y vss aoi_mid vs sg13_hv_pmos w=2u l=0.4u ng=1 m=2
xaoi_na aoi_y vs aoi_stack vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2
xaoi_nb aoi_stack ae vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2
xaoi_nc aoi_y vss vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=2

* input b of the NAND2 of zr
xnand2_pa nand2_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand2_pb nand2_y ae vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand2_na nand2_y vs nand2_stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xnand2_nb nand2_stack ae vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* input b of the NAND4 of za
xnand4_pa nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pb nand4_y ae vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pc nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pd nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_na nand4_y vs nand4_stack1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nb nand4_stack1 ae nand4_stack2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nc nand4_stack2 vs nand4_stack3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nd nand4_stack3 vs vss vss sg13_hv_nmos w=2u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "sw_inv_delay: second pulse"
tran 0.02n 400n
rusage totcputime

* 50 % delays on the second pulse
meas tran vsupply find v(vs) at=10n
let half = vsupply/2
meas tran t_in_rise when v(aeb)=half rise=2
meas tran t_out_fall when v(ae)=half fall=2
meas tran t_in_fall when v(aeb)=half fall=2
meas tran t_out_rise when v(ae)=half rise=2
let delay_fall_ns = (t_out_fall - t_in_rise)*1e9
let delay_rise_ns = (t_out_rise - t_in_fall)*1e9
let delay_ns = (delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns))/2
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
