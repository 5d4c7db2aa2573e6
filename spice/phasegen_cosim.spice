* Laurel-Balance phase generator, co-simulated

* The gate netlist of build/cells/phasegen.spice runs in Icarus with the kit's
* zero-delay cell models (build/phasegen/phasegen_cosim.vvp, `make phasegen`).
* Its logic is valid from the first step, so it stands in for the kit cells
* only where vdd_logic ramps up once and then holds.
.subckt phasegen_cosim clk rst_n a b vdd_logic vss

* input pins of the cells on clk and rst_n, four each (Liberty, typical)
xpins_clk clk vss cparasitic c=11.5f
xpins_rst_n rst_n vss cparasitic c=11.9f

* thresholds at half the logic rail
aclock_in [clk rst_n] [clk_d rst_n_d] phasegen_in
.model phasegen_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p

* The delay is the mean of the four delays from clk to A and B, and the on
* resistances give the 10-90 % edges of A and B, both as the kit cells gave
* them in the loop bench at tt (clk to A 1.10 and 1.61 ns, to B 1.42 and
* 1.72 ns; A 0.39 and 0.63 ns, B 0.43 and 0.42 ns, rise and fall).
alogic [clk_d rst_n_d] [a_d b_d] phasegen_gates
.model phasegen_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/phasegen/phasegen_cosim.vvp"]
+ delay=0.55n

* A leaves a sg13g2_nand3_1 and B a sg13g2_nand2_1. Each is pulled to
* vdd_logic or vss through a switch, so A and B follow the logic rail as it
* ramps.
aout [a_d b_d] [a_on b_on] phasegen_out
.model phasegen_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
apull_up_a a_on (vdd_logic a) phasegen_up_a
apull_down_a a_on (a vss) phasegen_down_a
apull_up_b b_on (vdd_logic b) phasegen_up_b
apull_down_b b_on (b vss) phasegen_down_b
.model phasegen_up_a aswitch cntl_off=0 cntl_on=1 r_off=1e9 r_on=4.2k log=true
.model phasegen_down_a aswitch cntl_off=1 cntl_on=0 r_off=1e9 r_on=6.8k log=true
.model phasegen_up_b aswitch cntl_off=0 cntl_on=1 r_off=1e9 r_on=4.5k log=true
.model phasegen_down_b aswitch cntl_off=1 cntl_on=0 r_off=1e9 r_on=4.5k log=true

* the cells' own input pins on A and B, two each
xpins_a a vss cparasitic c=6f
xpins_b b vss cparasitic c=6f
.ends phasegen_cosim
