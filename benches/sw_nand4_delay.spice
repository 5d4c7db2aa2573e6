Four-input NAND delay into a switch driver

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* inputs high, each pulsed low in turn with 1 ns edges
va a 0 pulse({vdd} 0 20n 1n 1n 99n 800n)
vb b 0 pulse({vdd} 0 220n 1n 1n 99n 800n)
vc c 0 pulse({vdd} 0 420n 1n 1n 99n 800n)
vd d 0 pulse({vdd} 0 620n 1n 1n 99n 800n)

* interlock of za
xdut a b c d drive_in vs vss sw_nand4

* first two stages of the switch driver, with its 30 fF delay cap
xdrive_onp drive_on drive_in vs vs sg13_hv_pmos w=1.2u l=1u ng=1
xdrive_onn drive_on drive_in vss vss sg13_hv_nmos w=0.6u l=1u ng=1
xdrive_delay drive_on vss cap_cmim w=4.5e-6 l=4.5e-6 m=1
xdrive_offp drive_off drive_on vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xdrive_offn drive_off drive_on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xdrive_enbp drive_enb drive_on vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xdrive_enbn drive_enb drive_on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "sw_nand4_delay: second period"
tran 0.02n 1600n
rusage totcputime

* 50 % delays in the second period, one input at a time
meas tran vsupply find v(vs) at=10n
let half = vsupply/2
let delay_ns = 0
let start = 800n
foreach input a b c d
  meas tran t_in when v($input)=half cross=1 td=$&start
  meas tran t_out when v(drive_in)=half cross=1 td=$&start
  let rise_ns = (t_out - t_in)*1e9
  meas tran t_in when v($input)=half cross=2 td=$&start
  meas tran t_out when v(drive_in)=half cross=2 td=$&start
  let fall_ns = (t_out - t_in)*1e9
  echo "{$input}_rise_ns = $&rise_ns"
  echo "{$input}_fall_ns = $&fall_ns"
  let delay_ns = (delay_ns + rise_ns + abs(delay_ns - rise_ns))/2
  let delay_ns = (delay_ns + fall_ns + abs(delay_ns - fall_ns))/2
  let start = start + 200n
end
echo "delay_ns = $&delay_ns"
.endc
.end
