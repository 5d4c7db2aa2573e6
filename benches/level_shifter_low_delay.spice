Level shifter delay into the gate load of phase B

* supplies
vvs vs 0 {vdd}
vvl vdd_logic 0 {vdd_logic}
vvss vss 0 0

* bias diode as held by the OTA
xbias ibias ibias vs vs sg13_hv_pmos w=4u l=2u ng=1
ibias ibias 0 10u
rbias ibias 0 10meg

* logic phase through 200 Ohm with 1 ns edges
vin source 0 pulse(0 {vdd_logic} 20n 1n 1n 99n 200n)
rin source in 200

xdut in vdd_logic vs vss ibias out level_shifter_low

* gate load in the switch network: input a of the decode NAND with forceb high
xnand_pa beb out vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand_pb beb vs vs vs sg13_hv_pmos w=1u l=0.4u ng=1
xnand_na beb out stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xnand_nb stack vs vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "level_shifter_low_delay: second pulse"
tran 0.02n 400n
rusage totcputime

* measure the delays on the second pulse
meas tran vlogic find v(vdd_logic) at=10n
meas tran vsupply find v(vs) at=10n
let logic_half = vlogic/2
let supply_half = vsupply/2
meas tran t_in_rise when v(in)=logic_half rise=2
meas tran t_out_rise when v(out)=supply_half rise=2
meas tran t_in_fall when v(in)=logic_half fall=2
meas tran t_out_fall when v(out)=supply_half fall=2
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
let delay_ns = (delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns))/2
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
