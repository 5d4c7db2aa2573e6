* Laurel-Balance bench clock and reset

* clock and reset through 200 ohm with 1 ns edges
vclock clk_source 0 pulse(0 {vdd_logic} 0 1n 1n 499n 1u)
rclock clk_source clk 200
vreset rst_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd_logic})
rreset rst_source rst_n 200
