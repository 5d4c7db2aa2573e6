Two-input NOR delay into the decode load of aeb

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* A shifted and the timer's force, low, each pulsed high in turn with 1 ns edges
va a_hv 0 pulse(0 {vdd} 20n 1n 1n 99n 400n)
vb force 0 pulse(0 {vdd} 220n 1n 1n 99n 400n)

xdut a_hv force aeb vs vss sw_nor2

* Each gate on aeb has its other inputs set so that its output follows aeb,
* which loads aeb most.

* inverter of ae
xinv_p inv_y aeb vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xinv_n inv_y aeb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* input b of the AOI21 of s
xaoi_pa aoi_mid vs vs vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoi_pb aoi_mid aeb vs vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoi_pc aoi_y vss aoi_mid vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoi_na aoi_y vs aoi_stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xaoi_nb aoi_stack aeb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xaoi_nc aoi_y vss vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* input c of the NAND3 of si
xnand3_pa nand3_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_pb nand3_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_pc nand3_y aeb vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_na nand3_y vs nand3_stack1 vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xnand3_nb nand3_stack1 vs nand3_stack2 vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xnand3_nc nand3_stack2 aeb vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "sw_nor2_delay: second period"
tran 0.02n 800n
rusage totcputime

* 50 % delays in the second period, one input at a time
meas tran vsupply find v(vs) at=10n
let half = vsupply/2
let delay_ns = 0
let start = 400n
foreach input a_hv force
  meas tran t_in when v($input)=half cross=1 td=$&start
  meas tran t_out when v(aeb)=half cross=1 td=$&start
  let fall_ns = (t_out - t_in)*1e9
  meas tran t_in when v($input)=half cross=2 td=$&start
  meas tran t_out when v(aeb)=half cross=2 td=$&start
  let rise_ns = (t_out - t_in)*1e9
  echo "{$input}_fall_ns = $&fall_ns"
  echo "{$input}_rise_ns = $&rise_ns"
  let delay_ns = (delay_ns + fall_ns + abs(delay_ns - fall_ns))/2
  let delay_ns = (delay_ns + rise_ns + abs(delay_ns - rise_ns))/2
  let start = start + 200n
end
echo "delay_ns = $&delay_ns"
.endc
.end
