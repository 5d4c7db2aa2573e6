AND-OR-invert delay into a pad driver

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* one input pulsed high in each 200 ns window with 1 ns edges: a with b high,
* b with a high, and c with a high and b low as when an interlock waits on c.
* The side inputs change at the window edges while y stays high.
va a 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0 205n 0 206n {vdd} 595n {vdd} 596n 0 600n 0) r=0
vb b 0 pwl(0 {vdd} 200n {vdd} 201n 0 220n 0 221n {vdd} 320n {vdd} 321n 0 598n 0 599n {vdd} 600n {vdd}) r=0
vc c 0 pwl(0 0 420n 0 421n {vdd} 520n {vdd} 521n 0 600n 0) r=0

* interlock of z or s
xdut a b c drive_in vs vss sw_aoi21

* first two stages of the pad driver, with its 30 fF delay cap; the switch
* driver of zc has the same input stage and a lighter second one
xdrive_onp drive_on drive_in vs vs sg13_hv_pmos w=1.2u l=1u ng=1
xdrive_onn drive_on drive_in vss vss sg13_hv_nmos w=0.6u l=1u ng=1
xdrive_delay drive_on vss cap_cmim w=4.5e-6 l=4.5e-6 m=1
xdrive_offp drive_off drive_on vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xdrive_offn drive_off drive_on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xdrive_enbp drive_enb drive_on vs vs sg13_hv_pmos w=4u l=0.4u ng=1
xdrive_enbn drive_enb drive_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "sw_aoi21_delay: second period"
tran 0.02n 1200n
rusage totcputime

* 50 % delays in the second period, one input at a time
meas tran vsupply find v(vs) at=10n
let half = vsupply/2
let delay_ns = 0
let start = 610n
foreach input a b c
  meas tran t_in when v($input)=half cross=1 td=$&start
  meas tran t_out when v(drive_in)=half cross=1 td=$&start
  let fall_ns = (t_out - t_in)*1e9
  meas tran t_in when v($input)=half cross=2 td=$&start
  meas tran t_out when v(drive_in)=half cross=2 td=$&start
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
