Level shifter delays and power-up state

* supplies
vvs vs 0 {vdd}
vvl vdd_logic 0 {vdd_logic}
vvss vss 0 0

* bias diode as held by the OTA
xbias ibias ibias vs vs sg13_hv_pmos w=4u l=2u ng=1
ibias ibias 0 10u
rbias ibias 0 10meg

* logic phases through 200 Ohm with 1 ns edges
vzl zsrc 0 pulse(0 {vdd_logic} 20n 1n 1n 99n 200n)
rzl zsrc zl 200
vsl ssrc 0 pulse(0 {vdd_logic} 20n 1n 1n 99n 200n)
rsl ssrc sl 200

xz zl vdd_logic vs vss ibias z level_shifter
xs sl vdd_logic vs vss ibias s level_shifter_low

* gate loads of the delay network
xzn1 zl1 z vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xzp1 zl1 z vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xzn2 zl2 z vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xzp2 zl2 z vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xzn3 zl3 z vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xzp3 zl3 z vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xsn1 sl1 s vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xsp1 sl1 s vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xsn2 sl2 s vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xsp2 sl2 s vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xsn3 sl3 s vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xsp3 sl3 s vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1

* power-up copy: vs ramps over 10 us, vdd_logic stays at 0 V
vvs2 vs2 0 pwl(0 0 10u {vdd})
vvl2 vdd_logic2 0 0
xbias2 ibias2 ibias2 vs2 vs2 sg13_hv_pmos w=4u l=2u ng=1
ibias2 ibias2 0 10u
rbias2 ibias2 0 10meg
xz2 0 vdd_logic2 vs2 vss ibias2 z2 level_shifter
xs2 0 vdd_logic2 vs2 vss ibias2 s2 level_shifter_low

.option method=gear reltol=1e-3
.control
set num_threads=1
tran 0.05n 12u 0 2n
rusage totcputime

* measure delays on the second pulse
meas tran vlogic find v(vdd_logic) at=10n
meas tran vsupply find v(vs) at=10n
let vl2 = vlogic/2
let vh2 = vsupply/2
meas tran t_in_rise when v(zl)=vl2 rise=2
meas tran t_z_rise when v(z)=vh2 rise=2
meas tran t_in_fall when v(zl)=vl2 fall=2
meas tran t_z_fall when v(z)=vh2 fall=2
meas tran t_sin_rise when v(sl)=vl2 rise=2
meas tran t_s_rise when v(s)=vh2 rise=2
meas tran t_sin_fall when v(sl)=vl2 fall=2
meas tran t_s_fall when v(s)=vh2 fall=2
let delay_rise_ns = (t_z_rise - t_in_rise)*1e9
let delay_fall_ns = (t_z_fall - t_in_fall)*1e9
let delay_rise_low_ns = (t_s_rise - t_sin_rise)*1e9
let delay_fall_low_ns = (t_s_fall - t_sin_fall)*1e9
let skew_ns = delay_rise_ns - delay_fall_ns
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_low_ns = $&delay_rise_low_ns"
echo "delay_fall_low_ns = $&delay_fall_low_ns"
echo "skew_ns = $&skew_ns"

* check the power-up state at the end of the ramp
meas tran vz2 find v(z2) at=12u
meas tran vs2out find v(s2) at=12u
let powerup_ok = (vz2 gt 0.9*vsupply) * (vs2out lt 0.1*vsupply)
echo "powerup_z_v = $&vz2"
echo "powerup_s_v = $&vs2out"
echo "powerup_ok = $&powerup_ok"
.endc
.end
