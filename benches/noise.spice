Laurel-Balance output noise estimate
* ngspice has no periodic noise analysis, so the sampled noise is estimated
* from two .noise runs of the OTA and the kT/C of each sampling capacitor.

* autozero: the OTA follows VR into C3 through the on-resistance of SZ
vsupply vs 0 {vdd}
ibias ibias 0 10u
rbias ibias 0 10meg
xzero vs 0 ibias p_zero m_zero o_zero vr_zero ota
vref_zero p_zero vr_zero dc 0 ac 0
rsz o_zero m_zero 2k

* integration: the OTA drives C4, held at its operating point by a long-time-constant feedback path
xhold vs 0 ibias p_hold m_hold o_hold vr_hold ota
vin p_hold vr_hold dc 0 ac 1
lfeed o_hold m_hold 1g
cfeed m_hold 0 1

* C3 of the autozero and C4 of the integration from the capacitor array
xcaps m_zero o_hold n_idle p_idle 0 vr_idle caps
rn_idle n_idle 0 1meg
rp_idle p_idle 0 1meg
rvr_idle vr_idle 0 1meg

* transconductance: output held at its operating point
xgm vs 0 ibias p_gm m_gm o_gm vr_gm ota
vgm_in p_gm vr_gm dc 0 ac 1
lgm o_gm m_gm 1g
cgm m_gm 0 1
vgm_out o_gm o_gm_dc dc 0
lgm_dc o_gm_dc vr_gm 1g
cgm_short o_gm_dc 0 1

.control
set num_threads=1

* noise sampled on C3, from M against P
noise v(m_zero, p_zero) vref_zero dec 20 10 10g
setplot noise1
wrdata zero_spectrum.txt onoise_spectrum
setplot noise2
let zero_sample_uv = onoise_total*1e6
echo "zero_sample_uv = $&zero_sample_uv"

* input density of the integrating OTA in its white region
setplot const
noise v(o_hold) vin lin 1 200k 200k
setplot noise3
let input_density_nv = inoise_spectrum*1e9
echo "input_density_nv = $&input_density_nv"

* transconductance at 10 kHz
setplot const
ac lin 1 10k 10k
let gm_us = abs(i(vgm_out))*1e6
echo "gm_us = $&gm_us"
.endc
.end
