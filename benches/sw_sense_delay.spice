Switch state sense delays into the interlock inputs

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* switch gate with 1 ns edges
ven en 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)

xdut en off not_off on vs vss sw_sense

* Each output carries the largest load of its kind in the switch network, and
* each gate on it has its other inputs set so that its output follows.

* off as off_zp: input c of the NAND4 of za and input a of the NAND3 of si
xnand4_pa nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pb nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pc nand4_y off vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pd nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_na nand4_y vs nand4_stack1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nb nand4_stack1 vs nand4_stack2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nc nand4_stack2 off nand4_stack3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nd nand4_stack3 vs vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand3_pa nand3_y off vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_pb nand3_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_pc nand3_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_na nand3_y off nand3_stack1 vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xnand3_nb nand3_stack1 vs nand3_stack2 vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xnand3_nc nand3_stack2 vs vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1

* not_off as not_off_zc: input c of the AOI21 of z, with a high and b low
xaoic_pa aoic_mid vs vs vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoic_pb aoic_mid vss vs vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoic_pc aoic_y not_off aoic_mid vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoic_na aoic_y vs aoic_stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xaoic_nb aoic_stack vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xaoic_nc aoic_y not_off vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* on as on_z: input a of the AOI21 of zc and input a of the NAND2 of zr
xaoia_pa aoia_mid on vs vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoia_pb aoia_mid vs vs vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoia_pc aoia_y vss aoia_mid vs sg13_hv_pmos w=2u l=0.4u ng=1
xaoia_na aoia_y on aoia_stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xaoia_nb aoia_stack vs vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xaoia_nc aoia_y vss vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xnand2_pa nand2_y on vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand2_pb nand2_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand2_na nand2_y on nand2_stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xnand2_nb nand2_stack vs vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "sw_sense_delay: second pulse"
tran 0.02n 400n
rusage totcputime

* 50 % delays from en on the second pulse
meas tran vsupply find v(vs) at=10n
let half = vsupply/2
let delay_ns = 0
foreach output off not_off on
  meas tran t_in when v(en)=half cross=1 td=200n
  meas tran t_out when v($output)=half cross=1 td=200n
  let rise_ns = (t_out - t_in)*1e9
  meas tran t_in when v(en)=half cross=2 td=200n
  meas tran t_out when v($output)=half cross=2 td=200n
  let fall_ns = (t_out - t_in)*1e9
  echo "{$output}_en_rise_ns = $&rise_ns"
  echo "{$output}_en_fall_ns = $&fall_ns"
  let delay_ns = (delay_ns + rise_ns + abs(delay_ns - rise_ns))/2
  let delay_ns = (delay_ns + fall_ns + abs(delay_ns - fall_ns))/2
end
echo "delay_ns = $&delay_ns"
.endc
.end
