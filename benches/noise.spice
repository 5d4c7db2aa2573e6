Laurel-Balance output noise estimate
.include benches/sensor.spice
* ngspice has no periodic noise analysis, so the sampled noise is estimated
* from .noise runs of the loop held in sub-phases a and i and the kT/C of each
* sampling capacitor (scripts/figures.py noise).

vsupply vs 0 {vdd}
vground vss 0 0
vdisplacement x 0 0
vmid mid 0 {vdd/2}

* sub-phase a: the OTA follows VR into C3 through SZ, the buffer holds the pads and N
ibias_zero ibias_zero vss 10u
rbias_zero ibias_zero vss 10meg
vgate_z_zero z_zero vss {vdd}
vgate_zb_zero zb_zero vss 0
vgate_zc_zero zc_zero vss {vdd}
vgate_zcb_zero zcb_zero vss 0
vgate_zr_zero zr_zero vss {vdd}
vgate_zrb_zero zrb_zero vss 0
vgate_za_zero za_zero vss {vdd}
vgate_zab_zero zab_zero vss 0
vgate_zp_zero zp_zero vss 0
vgate_zpb_zero zpb_zero vss {vdd}
vgate_s_zero s_zero vss 0
vgate_sb_zero sb_zero vss {vdd}
vgate_si_zero si_zero vss 0
vgate_sib_zero sib_zero vss {vdd}
xota_zero vs vss ibias_zero p_zero m_zero o_zero vr_zero ota
xswitches_zero pad_a_zero pad_b_zero vout_zero n_zero p_zero vr_zero o_zero m_zero h_zero
+ z_zero zb_zero s_zero sb_zero zc_zero zcb_zero zr_zero zrb_zero za_zero zab_zero zp_zero zpb_zero
+ si_zero sib_zero vs vss sw_array
xcaps_zero m_zero h_zero n_zero p_zero vss vr_zero caps
xbuffer_zero vs vss ibias_zero h_zero vout_zero vout_zero buffer
xsensor_zero pad_a_zero pad_b_zero n_zero x sensor stray=1
cload_zero vout_zero vss 20p
xwire_n_zero n_zero vss cparasitic c=150f
xwire_p_zero p_zero vss cparasitic c=20f
xwire_m_zero m_zero vss cparasitic c=30f
xwire_o_zero o_zero vss cparasitic c=10f
xwire_h_zero h_zero vss cparasitic c=40f
* H holds its last sample on C4, so it is preset through a noiseless resistor.
rpreset_h_zero h_zero mid 1g noisy=0
* test current for the resistance behind VR, 1 A in the ac runs only
iprobe_vr vss vr_zero dc 0 ac 1

* sub-phase i: the OTA integrates onto C4 through SH, the buffer drives the output load
* The test source stands for the step of P. A 1 GH choke from O to M sets the
* dc point that the autozero would leave on C3, and is open at the frequencies used.
ibias_hold ibias_hold vss 10u
rbias_hold ibias_hold vss 10meg
vgate_z_hold z_hold vss 0
vgate_zb_hold zb_hold vss {vdd}
vgate_zc_hold zc_hold vss 0
vgate_zcb_hold zcb_hold vss {vdd}
vgate_zr_hold zr_hold vss 0
vgate_zrb_hold zrb_hold vss {vdd}
vgate_za_hold za_hold vss 0
vgate_zab_hold zab_hold vss {vdd}
vgate_zp_hold zp_hold vss 0
vgate_zpb_hold zpb_hold vss {vdd}
vgate_s_hold s_hold vss {vdd}
vgate_sb_hold sb_hold vss 0
vgate_si_hold si_hold vss {vdd}
vgate_sib_hold sib_hold vss 0
xota_hold vs vss ibias_hold p_hold m_hold o_hold vr_hold ota
vin p_hold vr_hold dc 0 ac 1
lservo o_hold m_hold 1g
xswitches_hold pad_a_hold pad_b_hold vout_hold n_hold p_hold vr_hold o_hold m_hold h_hold
+ z_hold zb_hold s_hold sb_hold zc_hold zcb_hold zr_hold zrb_hold za_hold zab_hold zp_hold zpb_hold
+ si_hold sib_hold vs vss sw_array
xcaps_hold m_hold h_hold n_hold p_hold vss vr_hold caps
xbuffer_hold vs vss ibias_hold h_hold vout_hold vout_hold buffer
xsensor_hold pad_a_hold pad_b_hold n_hold x sensor stray=1
cload_hold vout_hold vss 20p
xwire_n_hold n_hold vss cparasitic c=150f
xwire_p_hold p_hold vss cparasitic c=20f
xwire_m_hold m_hold vss cparasitic c=30f
xwire_o_hold o_hold vss cparasitic c=10f
xwire_h_hold h_hold vss cparasitic c=40f
* N floats in sub-phase i, so it is preset through a noiseless resistor.
rpreset_n_hold n_hold mid 1g noisy=0

* the caps cell alone, for C4 at this corner's MIM density
xcaps_probe vss h_probe vss vss vss vss caps
iprobe_c4 vss h_probe dc 0 ac 1
rprobe_c4 h_probe vss 1g noisy=0

.control
set num_threads=1

* write each spectrum with every device's share, one plot a file
* The script sums only the OTA's and the buffer's devices, and works the
* switches' kT/C itself, because the kit gives a fully-on switch device
* negative thermal noise.
echo "noise: sub-phase a"
noise v(m_zero, p_zero) iprobe_vr dec 20 10 10g 1
setplot noise1
write zero_mp.raw
setplot const
noise v(p_zero) iprobe_vr dec 20 10 10g 1
setplot noise3
write zero_p.raw
setplot const
noise v(pad_a_zero) iprobe_vr dec 20 10 10g 1
setplot noise5
write zero_pad.raw
setplot const
noise v(n_zero) iprobe_vr dec 20 10 10g 1
setplot noise7
write zero_n.raw

echo "noise: sub-phase i"
setplot const
noise v(h_hold) vin dec 20 10 10g 1
setplot noise9
write hold_h.raw
setplot const
noise v(vout_hold) vin dec 20 10 10g 1
setplot noise11
write hold_vout.raw

* resistance behind VR at 10 Hz, integration rate onto H and C4 at 10 kHz
setplot const
ac lin 1 10 10
let vr_resistance_kohm = abs(v(vr_zero))/1e3
echo "vr_resistance_kohm = $&vr_resistance_kohm"
ac lin 1 10k 10k
let integration_rate_per_us = abs(v(h_hold))*2*pi*1e4/1e6
echo "integration_rate_per_us = $&integration_rate_per_us"
let c4_pf = 1/(2*pi*1e4*abs(v(h_probe)))*1e12
echo "c4_pf = $&c4_pf"
.endc
.end
