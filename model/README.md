# Laurel-Balance model

The model of the sampled loop is `laurel_loop` (inputs `a`, `b` as the phase generator drives them and the real displacement `x`, real outputs `vout`, `charge_a` and `charge_b`, the charges on the C1 and C2 gaps).

| Module | File | Ports |
|---|---|---|
| laurel_loop | laurel_loop.sv | a, b (logic), x (real, share of the gap) in; vout (V), charge_a, charge_b (C) out |
| sensor_mechanics | sensor_mechanics.sv | acceleration (m/s²), charge_a, charge_b (C) in; x (share of the gap), at_stop out |
| difference_readout | difference_readout.sv | x in; charge_a, charge_b (C) out, with vs/2 across each gap |
| model_tb | model_tb.sv | testbench of the model bench, cases chosen by +test= |

`laurel_loop` reads its parameters at time zero from the file named by `+parameters=PATH` (default model_parameters.txt), which model/parameters.py writes from the block runs of one corner, and in which a line that begins with # is a comment. The phase generator's testbench runs it on tests/cases/model_parameters_tt.txt, a copy of the tt file of a whole run. It steps every 5 ns, half a step after each multiple of 5 ns, so you can change `a`, `b` and `x` on whole nanoseconds without a race.

Run the whole bench at one corner with `signoff sim signoff/laurel.toml model --corner tt`. The model alone, on a parameter file you already have, runs with

    iverilog -g2012 -o model.vvp model/*.sv
    vvp -n model.vvp +parameters=model_parameters.txt +test=static +x=0.4

With `+trace=PATH` the testbench also writes the time in us, the x of the mass and the acceleration to PATH every 10 us. The bench leaves such a trace for each stiction case (stiction_balanced.csv, stiction_difference.csv) in its run folder, and model_transfer.csv beside them, with Vout of every static point, its error against (1 + x) vs/2 in mV and its distance from the best straight line in % of vs/2.
