Two-input NAND delay into its decode and interlock loads

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* inputs high, each pulsed low in turn with 1 ns edges
va a 0 pulse({vdd} 0 20n 1n 1n 99n 400n)
vb b 0 pulse({vdd} 0 220n 1n 1n 99n 400n)

* decode of beb and interlock of zr
xdecode a b beb vs vss sw_nand2
xinterlock a b zr_drive vs vss sw_nand2

* Each gate on beb has its other inputs set so that its output follows beb,
* which loads beb most.

* inverter of be
xinv_p inv_y beb vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xinv_n inv_y beb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* input d of the NAND4 of za
xnand4_pa nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pb nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pc nand4_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_pd nand4_y beb vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand4_na nand4_y vs nand4_stack1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nb nand4_stack1 vs nand4_stack2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nc nand4_stack2 vs nand4_stack3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xnand4_nd nand4_stack3 beb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* input b of the NAND3 of si
xnand3_pa nand3_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_pb nand3_y beb vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_pc nand3_y vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand3_na nand3_y vs nand3_stack1 vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xnand3_nb nand3_stack1 beb nand3_stack2 vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xnand3_nc nand3_stack2 vs vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1

* first two stages of the switch driver of zr, with its 30 fF delay cap
xdrive_onp drive_on zr_drive vs vs sg13_hv_pmos w=1.2u l=1u ng=1
xdrive_onn drive_on zr_drive vss vss sg13_hv_nmos w=0.6u l=1u ng=1
xdrive_delay drive_on vss cap_cmim w=4.5e-6 l=4.5e-6 m=1
xdrive_offp drive_off drive_on vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xdrive_offn drive_off drive_on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xdrive_enbp drive_enb drive_on vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xdrive_enbn drive_enb drive_on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "sw_nand2_delay: second period"
tran 0.02n 800n
rusage totcputime

* 50 % delays in the second period, one input at a time
meas tran vsupply find v(vs) at=10n
let half = vsupply/2
let delay_ns = 0
foreach output beb zr_drive
  let start = 400n
  foreach input a b
    meas tran t_in when v($input)=half cross=1 td=$&start
    meas tran t_out when v($output)=half cross=1 td=$&start
    let rise_ns = (t_out - t_in)*1e9
    meas tran t_in when v($input)=half cross=2 td=$&start
    meas tran t_out when v($output)=half cross=2 td=$&start
    let fall_ns = (t_out - t_in)*1e9
    echo "{$output}_{$input}_rise_ns = $&rise_ns"
    echo "{$output}_{$input}_fall_ns = $&fall_ns"
    let delay_ns = (delay_ns + rise_ns + abs(delay_ns - rise_ns))/2
    let delay_ns = (delay_ns + fall_ns + abs(delay_ns - fall_ns))/2
    let start = start + 200n
  end
end
echo "delay_ns = $&delay_ns"
.endc
.end
