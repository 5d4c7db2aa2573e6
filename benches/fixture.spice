* Laurel-Balance bench fixture

* supplies through 1 ohm
vsupply vs_source 0 {vdd}
rsupply vs_source vs 1
vlogic vl_source 0 {vdd_logic}
rlogic vl_source vdd_logic 1

* bias current drawn out of ibias
ibias ibias 0 10u
rbias ibias 0 10meg

* sensor with its strays, driven by the displacement node x
xsensor pad_a pad_b pad_c x sensor stray={stray}

* device and its output load
xdut vs 0 vdd_logic ibias clk rst_n pad_a pad_b pad_c vout laurel
cload vout 0 20p
