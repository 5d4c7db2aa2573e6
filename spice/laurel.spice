* Laurel-Balance top level

.subckt laurel vs vss vdd_logic ibias clk rst_n pad_a pad_b pad_c vout

* phase generator on the logic rail, as digital gates in the benches that set logic_digital
.if (logic_digital == 1)
xlogic clk rst_n a b vdd_logic vss phasegen_digital
.else
xlogic clk rst_n a b vdd_logic vss phasegen
.endif

* switch network, level shifters and interlocks
xsw vs vss vdd_logic ibias a b vout vr pad_a pad_b pad_c p m o h switches

* autozeroed OTA with its bias and VR
xota vs vss ibias p m o vr ota

* C3 on M, C4 on H, Cc from N to P, C_att on N, C_VR on VR
xcaps m h pad_c p vss vr caps

* output buffer, unity gain
xbuf vs vss ibias h vout vout buffer

* supply decoupling, 10.8 pF on vs against the pad-charging spikes, 2.7 pF on the logic rail
xdecouple_vs1 vs vss cap_cmim w=60e-6 l=60e-6
xdecouple_vs2 vs vss cap_cmim w=60e-6 l=60e-6
xdecouple_logic vdd_logic vss cap_cmim w=42e-6 l=42e-6

* estimated wire loads
* N: pad route and the bottom plates of Cc and C_att; P, M, O, H: short core routes
xwire_n pad_c vss cparasitic c=150f
xwire_p p vss cparasitic c=20f
xwire_m m vss cparasitic c=30f
xwire_o o vss cparasitic c=10f
xwire_h h vss cparasitic c=40f
.ends laurel
