OTA output error, gm and supply current

* supplies and bias
vsupply vs 0 {vdd}
vground vss 0 0
ibias ibias vss 10u
rbias ibias vss 10meg
vref ref 0 {vdd/2}

* forced output with the inputs at VR
* The loop sets inm for zero output current. Its 1 F filter opens it above 1 uHz, so the
* 1 Hz AC run reads gm with the output held.
vinp inp ref dc 0 ac 1
vsweep sweep 0 {vdd/2}
vout out sweep 0
bzero zero_drive ref v = 0.3*tanh(3e9*i(vout))
rzero zero_drive inm 1meg
czero inm ref 1
xdut vs vss ibias inp inm out vr ota

* copies with the input common mode at VR - 0.4 V and VR + 0.4 V
* Each output hangs on sweep through its own zero-volt source, so the sweep moves all three.
vref_low ref_low 0 {vdd/2 - 0.4}
vinp_low inp_low ref_low dc 0 ac 1
vout_low out_low sweep 0
bzero_low zero_drive_low ref_low v = 0.3*tanh(3e9*i(vout_low))
rzero_low zero_drive_low inm_low 1meg
czero_low inm_low ref_low 1
vsupply_low vs_low 0 {vdd}
ibias_low ibias_low vss 10u
rbias_low ibias_low vss 10meg
xdut_low vs_low vss ibias_low inp_low inm_low out_low vr_low ota

vref_high ref_high 0 {vdd/2 + 0.4}
vinp_high inp_high ref_high dc 0 ac 1
vout_high out_high sweep 0
bzero_high zero_drive_high ref_high v = 0.3*tanh(3e9*i(vout_high))
rzero_high zero_drive_high inm_high 1meg
czero_high inm_high ref_high 1
vsupply_high vs_high 0 {vdd}
ibias_high ibias_high vss 10u
rbias_high ibias_high vss 10meg
xdut_high vs_high vss ibias_high inp_high inm_high out_high vr_high ota

* Vdsat of the PMOS sources
* Each probe is a kit device of the size of MSRCP and MSRCM held at the gate and
* drain voltages of one source's own nets, so its vdss reads the same on the
* extracted netlist, whose devices are renumbered. It has its own supply so that
* supply_ua stays the OTA's alone.
vprobe_supply probe_vs 0 {vdd}
egate gate 0 xdut.bias_p 0 1
edrain_p drain_p 0 xdut.fold_p 0 1
xsource_p drain_p gate probe_vs probe_vs sg13_hv_pmos w=64u l=2u ng=4 m=1
edrain_m drain_m 0 xdut.fold_m 0 1
xsource_m drain_m gate probe_vs probe_vs sg13_hv_pmos w=64u l=2u ng=4 m=1
egate_low gate_low 0 xdut_low.bias_p 0 1
edrain_p_low drain_p_low 0 xdut_low.fold_p 0 1
xsource_p_low drain_p_low gate_low probe_vs probe_vs sg13_hv_pmos w=64u l=2u ng=4 m=1
edrain_m_low drain_m_low 0 xdut_low.fold_m 0 1
xsource_m_low drain_m_low gate_low probe_vs probe_vs sg13_hv_pmos w=64u l=2u ng=4 m=1
egate_high gate_high 0 xdut_high.bias_p 0 1
edrain_p_high drain_p_high 0 xdut_high.fold_p 0 1
xsource_p_high drain_p_high gate_high probe_vs probe_vs sg13_hv_pmos w=64u l=2u ng=4 m=1
edrain_m_high drain_m_high 0 xdut_high.fold_m 0 1
xsource_m_high drain_m_high gate_high probe_vs probe_vs sg13_hv_pmos w=64u l=2u ng=4 m=1

.control
set num_threads=1

* operating point with the output at VR
echo "ota_dc: operating point"
op
let supply = -i(vsupply)*1e6
let offset = (v(inm) - v(inp))*1e3
echo "supply_ua = $&supply"
echo "vr_v = $&v(vr)"
echo "offset_mv = $&offset"
let edge_low = 0.09*v(vs)
let range_low = 0.2*v(vs)
let range_mid = 0.5*v(vs)
let range_high = 0.8*v(vs)
let edge_high = 0.91*v(vs)
let gain_low = 0.1*v(vs)
let gain_high = 0.9*v(vs)
let span = 0.3*v(vs)
set edge_low = $&edge_low
set range_low = $&range_low
set range_mid = $&range_mid
set range_high = $&range_high
set edge_high = $&edge_high
set span = $&span
set gain_low = $&gain_low
set gain_high = $&gain_high

* gm at 1 Hz with the output held
echo "ota_dc: gm"
ac lin 1 1 1
let gm = abs(i(vout))*1e6
let gm_low = abs(i(vout_low))*1e6
let gm_high = abs(i(vout_high))*1e6
echo "gm_us = $&gm"
echo "gm_cm_low_us = $&gm_low"
echo "gm_cm_high_us = $&gm_high"

* sweep the forced output and find the input for zero current
echo "ota_dc: output sweep"
save all @n.xsource_p.nsg13_hv_pmos[vdss] @n.xsource_m.nsg13_hv_pmos[vdss] @n.xsource_p_low.nsg13_hv_pmos[vdss] @n.xsource_m_low.nsg13_hv_pmos[vdss] @n.xsource_p_high.nsg13_hv_pmos[vdss] @n.xsource_m_high.nsg13_hv_pmos[vdss]
dc vsweep $edge_low $edge_high 5m
meas dc input_low find v(inm) at=$range_low
meas dc input_mid find v(inm) at=$range_mid
meas dc input_high find v(inm) at=$range_high
let error_low = (input_low - input_mid)*1e3
let error_high = (input_high - input_mid)*1e3
let out_error = max(abs(error_low), abs(error_high))
let a0 = 20*log10($span/(out_error*1e-3))
echo "error_low_mv = $&error_low"
echo "error_high_mv = $&error_high"
echo "out_error_mv = $&out_error"
echo "a0_db = $&a0"

* small-signal gain at 0.1 vs and 0.9 vs
let slope = abs(deriv(v(inm)))
meas dc slope_low find slope at=$gain_low
meas dc slope_high find slope at=$gain_high
let a0_edge_low = -20*log10(slope_low)
let a0_edge_high = -20*log10(slope_high)
echo "a0_edge_low_db = $&a0_edge_low"
echo "a0_edge_high_db = $&a0_edge_high"

* smallest Vds - Vdsat of the sources over 0.1 to 0.9 of vs, all three common modes
let margin = 1e3*min((v(vs) - v(xdut.fold_p)) - abs(@n.xsource_p.nsg13_hv_pmos[vdss]), (v(vs) - v(xdut.fold_m)) - abs(@n.xsource_m.nsg13_hv_pmos[vdss]))
let margin_low = 1e3*min((v(vs_low) - v(xdut_low.fold_p)) - abs(@n.xsource_p_low.nsg13_hv_pmos[vdss]), (v(vs_low) - v(xdut_low.fold_m)) - abs(@n.xsource_m_low.nsg13_hv_pmos[vdss]))
let margin_high = 1e3*min((v(vs_high) - v(xdut_high.fold_p)) - abs(@n.xsource_p_high.nsg13_hv_pmos[vdss]), (v(vs_high) - v(xdut_high.fold_m)) - abs(@n.xsource_m_high.nsg13_hv_pmos[vdss]))
meas dc margin_mid min margin from=$gain_low to=$gain_high
meas dc margin_cm_low min margin_low from=$gain_low to=$gain_high
meas dc margin_cm_high min margin_high from=$gain_low to=$gain_high
let source_margin = min(margin_mid, min(margin_cm_low, margin_cm_high))
echo "source_margin_mv = $&source_margin"
.endc
.end
