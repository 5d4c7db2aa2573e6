# Laurel-Balance datasheet

Laurel-Balance is a charge-balanced capacitance-to-voltage front end for a differential MEMS accelerometer, delivered as transistor-level IP in IHP SG13G2 with sg13_hv devices. It reads the two gaps of the sensor, C1 = C0/(1 - x) and C2 = C0/(1 + x), and gives a ratiometric output

    Vout = (1 + x)·vs/2

where x is the proof-mass displacement as a share of the gap. The loop sets the voltage on the proof mass so that both gaps carry the same charge in every sample. The electrostatic forces of the two gaps then cancel at any x, so the readout cannot pull the mass into a stop, which a charge-difference readout with the same sensor does at x = 0.8. The OTA is autozeroed in every sample, and every switch carries half-size dummies against charge injection.

## Block diagram

```
   clk, rst_n (1.2 V) --> phase generator --> A, B --> level shifters --> decode and interlocks
                                                                              |
                               z, zc, zr, za, zp, s, si at the vs level <-----+

   pad_a --SAV(s) to vs, SAO(z) to Vout        pad_c (N) --SC(zc)-- Vout
   pad_b --SBG(s) to vss, SBO(z) to Vout       N --Cc-- P --SR(zr)-- VR

                 P --[+ OTA]-- O --SH(si)-- H --[buffer]-- Vout (20 pF)
          M --SZ(za)--[- OTA]  O --SP(zp)-- Vout
          C3 on M              C4 on H
```

One sample takes two periods of the 1 MHz clock, in four sub-phases of 500 ns. The phase generator makes a two-bit Gray count, so only one of A and B changes at a clock edge, and the switch network orders the switches at each edge with static interlocks.

| Sub-phase | A B | Switches on | Operation |
|---|---|---|---|
| a | 1 0 | z, zc, zr, za | the pads and N are held at Vout and P at VR, and the OTA stores its offset on C3 |
| p | 1 1 | z, zc, zr, zp | C3 holds, and O is parked on Vout while Vout recovers from the pad step |
| c | 0 1 | s, zp | pad_a goes to vs and pad_b to vss, and N moves by the charge imbalance |
| i | 0 0 | s, si | the OTA integrates the imbalance onto C4, and Vout is valid at the end |

While rst_n is low the count is held in sub-phase a, and the release is taken on a rising clock edge. A clock-loss timer forces sub-phase a once s has lasted about 5 us, so a stopped clock cannot leave the gaps charged. Without vdd_logic the level shifters come up in sub-phase a.

## Ports

| Port | Kind | Range | Function |
|---|---|---|---|
| vs | supply | 3.0 to 3.6 V | analog supply and sensor excitation |
| vdd_logic | supply | 1.08 to 1.32 V | phase generator and level-shifter inputs |
| vss | ground | | |
| ibias | input | 10 uA drawn out | bias reference |
| clk | input | 1 MHz, 1.2 V | sampling clock, one sample every two periods |
| rst_n | input | 1.2 V | active-low reset, forces sub-phase a at once, released on a rising clk edge |
| pad_a, pad_b | analog | vss to vs | fixed electrodes of C1 and C2 |
| pad_c | analog | about Vout | proof mass, node N |
| vout | output | 0.1 to 0.9 of vs | valid at the end of sub-phase i |

## Operating conditions

| Parameter | Value |
|---|---|
| vs | 3.0 to 3.6 V |
| vdd_logic | 1.08 to 1.32 V |
| Junction temperature | -40 to 125 C |
| Sensor | C0 = 1 pF per gap, strays of 1.5 pF on each of pad_a and pad_b and 5 pF on pad_c |
| Load on vout | 20 pF |
| Displacement | x = -0.5 to 0.5 for the specified linearity, -0.8 to 0.8 on the model |
| Sensor mechanics (model) | ωn = 4430 rad/s, Q = 0.707, k = 1.0 N/m, g0 = 5 um, S = 5.65e-7 m² |

The sg13_hv devices are rated at 3.3 V. At vs = 3.6 V the switch gates, level shifters and pad drivers see up to 3.66 V across a terminal pair (ff_cold, in the latch of the B level shifter), an overstress of up to 0.36 V. You should keep vs at 3.3 V or below where the device lifetime matters.

## Performance

Every row of the specification and of the project is listed below at the four sign-off corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V, 125 C) and ff_cold (ff, 3.6 V, -40 C). RUN_NAME The Source column says where each figure comes from. A loop bench simulates the extracted layout (capacitance only) of the OTA and of every cell of the switch network, with the buffer and the caps as schematics, junction areas and the estimated wire loads of the top level. The model rows come from the real-number model, whose parameters come from block runs of the same corner. The logic rows come from the phase generator's testbench in Icarus and from its routed layout.

<!-- results table: written by scripts/results_table.py, do not edit by hand -->
<!-- end of results table -->

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure adds the OTA's and buffer's noise from .noise to the sampled kT/C noise of the switched capacitors.

## Curves

![Transfer error and INL over x = ±0.8](img/transfer.png)

![Step response at the slowest corner](img/step.png)

![Mass position in the stiction test](img/stiction.png)

## Layout

The OTA and the switch network are drawn in Magic, each cell with its own DRC, LVS and extraction. The buffer and the capacitor array are simulated as schematics. The phase generator is 15 kit cells.

![OTA layout](img/ota_layout.png)

![Switch array layout](img/sw_array_layout.png)

## Open items

These figures are not met, and each stays in the open list of the project with its best figure:

- inl_wide (stretch row): 0.078 % at ss_hot against 0.05 %. The OTA's input error grows to -0.74 mV at 0.9 of vs there, so Vout at x = 0.8 ends 2.0 mV low.
- Hold from the end of a to the end of p: Vout moves by up to 33 uV at ss_hot and 21.2 uV at ff_cold, against 20 uV.
- Clock loss at ff_cold with the clock stopped high in sub-phase c: ngspice stops with a time step too small at 11.25 us as the timer latches, so that case has no figure. The timer acts after 6.45 us at ss_hot and 4.27 us in the other two cases at ff_cold.
- The electrostatic self-test is not built.
