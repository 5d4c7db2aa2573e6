* Laurel-Balance bench clock and reset

* clock from 1 us, reset released at 1.6 us, both through 200 ohm with 1 ns edges
vclock clk_source 0 pulse(0 {vdd_logic} 1u 1n 1n 499n 1u)
rclock clk_source clk 200
vreset rst_source 0 pwl(0 0 1.6u 0 1.601u {vdd_logic})
rreset rst_source rst_n 200
