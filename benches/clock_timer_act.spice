Clock-loss timer action and release

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* a high as in sub-phase a, low from 1 us as phase s starts and held low
* for 60 us, then high again, with 1 ns edges
va a 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 61u 0 61.001u {vdd})

xdut a force forceb vs vss clock_timer

* decode NOR on force, its other input on a
xnor_pa mid a vs vs sg13_hv_pmos w=2u l=0.4u ng=1
xnor_pb aeb force mid vs sg13_hv_pmos w=2u l=0.4u ng=1
xnor_na aeb a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xnor_nb aeb force vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* decode NAND on forceb, its other input on B held high as in sub-phase c
xnand_pa beb vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand_pb beb forceb vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand_na beb vs stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xnand_nb stack forceb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.option method=gear reltol=1e-3 cshunt=3e-14
.control
set num_threads=1
echo "clock_timer_act: a low for 60 us, then high"
tran 10n 70u
rusage totcputime

* time from a falling to force rising
meas tran vsupply find v(vs) at=0.5u
let half = vsupply/2
meas tran t_a_fall when v(a)=half fall=1
meas tran t_force_rise when v(force)=half rise=1
let act_us = (t_force_rise - t_a_fall)*1e6
echo "act_us = $&act_us"

* release once a returns; the run fails if force never falls
meas tran t_a_rise when v(a)=half rise=1
meas tran t_force_fall when v(force)=half fall=1 from=61u
meas tran force_after find v(force) at=64u
meas tran ramp_after find v(xdut.ramp) at=64u
let release_ns = (t_force_fall - t_a_rise)*1e9
let force_after_v = force_after
let ramp_after_v = ramp_after
echo "release_ns = $&release_ns"
echo "force_after_v = $&force_after_v"
echo "ramp_after_v = $&ramp_after_v"
.endc
.end
