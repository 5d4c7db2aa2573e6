Pad driver edges into the gates of SAO and SBO

* supplies
vvs vs 0 {vdd}
vvss vss 0 0

* interlock output with 1 ns edges
vin in 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)

xdut in en enb vs vss pad_driver

* pads and vout at mid-rail, as while z is on
vmid mid 0 {vdd/2}

* SAO and SBO, the largest load of a pad driver: main pairs and half-size dummies
xsao_n mid en mid vss sg13_hv_nmos w=8u l=0.45u ng=2
xsao_p mid enb mid vs sg13_hv_pmos w=8u l=0.4u ng=2
xsao_dna mid enb mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xsao_dpa mid en mid vs sg13_hv_pmos w=4u l=0.4u ng=1
xsao_dnb mid enb mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xsao_dpb mid en mid vs sg13_hv_pmos w=4u l=0.4u ng=1
xsbo_n mid en mid vss sg13_hv_nmos w=8u l=0.45u ng=2
xsbo_p mid enb mid vs sg13_hv_pmos w=8u l=0.4u ng=2
xsbo_dna mid enb mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xsbo_dpa mid en mid vs sg13_hv_pmos w=4u l=0.4u ng=1
xsbo_dnb mid enb mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xsbo_dpb mid en mid vs sg13_hv_pmos w=4u l=0.4u ng=1

* sense gate that reads z for the interlocks
xsense_offp off en vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xsense_offn off en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xsense_notp not_off off vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xsense_notn not_off off vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xsense_onbp onb en vs vs sg13_hv_pmos w=4u l=0.4u ng=1
xsense_onbn onb en vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xsense_onp on onb vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1
xsense_onn on onb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

.option method=gear reltol=1e-3
.control
set num_threads=1
echo "pad_driver_edge: second pulse"
tran 0.02n 400n
rusage totcputime

* 10 to 90 % edges on the second pulse
meas tran vsupply find v(vs) at=10n
let low = 0.1*vsupply
let high = 0.9*vsupply
meas tran en_fall_start when v(en)=high fall=2
meas tran en_fall_end when v(en)=low fall=2
meas tran en_rise_start when v(en)=low rise=2
meas tran en_rise_end when v(en)=high rise=2
meas tran enb_rise_start when v(enb)=low rise=2
meas tran enb_rise_end when v(enb)=high rise=2
meas tran enb_fall_start when v(enb)=high fall=2
meas tran enb_fall_end when v(enb)=low fall=2
let en_rise_ns = (en_rise_end - en_rise_start)*1e9
let en_fall_ns = (en_fall_end - en_fall_start)*1e9
let enb_rise_ns = (enb_rise_end - enb_rise_start)*1e9
let enb_fall_ns = (enb_fall_end - enb_fall_start)*1e9
let en_ns = (en_rise_ns + en_fall_ns + abs(en_rise_ns - en_fall_ns))/2
let enb_ns = (enb_rise_ns + enb_fall_ns + abs(enb_rise_ns - enb_fall_ns))/2
let edge_ns = (en_ns + enb_ns + abs(en_ns - enb_ns))/2
echo "en_rise_ns = $&en_rise_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "enb_rise_ns = $&enb_rise_ns"
echo "enb_fall_ns = $&enb_fall_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
