* Laurel-Balance bench fixture

* The phase generator is kit transistors unless the bench sets logic_digital=1
* after this file, which runs its gates as XSPICE digital gates
* (build/cells/phasegen_digital.spice). ngspice then drops trtol to 1 for the
* XSPICE devices, which nearly doubled the loop's run time, so such a bench
* sets xtrtol=10 in its control block.
.param logic_digital=0

.include benches/sensor.spice
.include spice/switches.spice
.include spice/laurel.spice
.include build/cells/phasegen_digital.spice
.include build/saves.spice

* supplies through 1 ohm, ramped from zero over 1 us
* vdd_logic can come up late (logic_on) or fall away (logic_off).
.param logic_on=0 logic_off=1
vsupply vs_source 0 pwl(0 0 1u {vdd})
rsupply vs_source vs 1
vlogic vl_source 0 pwl(0 0 {logic_on} 0 {logic_on + 1u} {vdd_logic} {logic_off} {vdd_logic} {logic_off + 0.1u} 0)
rlogic vl_source vdd_logic 1

* bias current drawn out of ibias, ramped with the supply or late (bias_on)
.param bias_on=0
ibias ibias 0 pwl(0 0 {bias_on + 1p} 0 {bias_on + 1u} 10u)
rbias ibias 0 10meg

* sensor with its strays, driven by the displacement node x
.param only_a=0
xsensor pad_a pad_b pad_c x sensor stray={stray} only_a={only_a}

* device and its output load
xdut vs 0 vdd_logic ibias clk rst_n pad_a pad_b pad_c vout laurel
cload vout 0 20p

* presets of H (hold share of vs), M and VR (vs/2), released 200 ns before reset
* An .ic on H is lost through the drain junction of the PMOS in SH while vs
* ramps, so each preset is held through a bench switch that opens at 1.4 us.
* VR needs one because its divider lags the supply ramp by about a microsecond
* when cold, which put 100 mV into the first sample at ff_cold.
vpreset_h preset_h 0 pwl(0 0 1u {hold*vdd})
spreset_h preset_h xdut.h preset_on 0 preset_switch
vpreset_m preset_m 0 pwl(0 0 1u {vdd/2})
spreset_m preset_m xdut.m preset_on 0 preset_switch
vpreset_vr preset_vr 0 pwl(0 0 1u {vdd/2})
spreset_vr preset_vr xdut.vr preset_on 0 preset_switch
vpreset_on preset_on 0 pwl(0 1 1.4u 1 1.41u 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* trtol of 10 cuts the CPU time by about an eighth. Against reltol 1e-4 it
* moves Vout at x = 0.4 by 82 uV at tt, against 49 uV at the default of 7.
.option method=gear reltol=1e-3 trtol=10 cshunt=3e-14
