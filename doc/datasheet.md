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

### Device voltages

Every transient bench prints the largest voltage across any terminal pair of any device of the IP, and of each block. The table gives the largest over the transient benches of the run named under Performance, on the schematic with the drawn cells extracted. The phase generator is counted in the benches that run it as kit cells (loop, supply and the model bench's loop). Each of these benches puts 30 fF from every node to ground (ngspice's cshunt), inside the kit's cells too, which damps the kicks beyond the rails at the switching edges, so a circuit with less capacitance on its nodes sees larger voltages than the table, most at the phase generator's thin-oxide devices and in the level shifters' latches.

| Block, largest voltage across a terminal pair | tt (3.3 V) | ss_cold (3.0 V) | ss_hot (3.0 V) | ff_cold (3.6 V) |
|---|---|---|---|---|
| whole IP (vmax_device_v) | 3.448 V | 3.133 V | 3.120 V | 3.776 V |
| switch network, level shifters and drivers (vmax_switches_v) | 3.448 V | 3.133 V | 3.120 V | 3.776 V |
| OTA (vmax_ota_v) | 3.300 V | 3.000 V | 3.000 V | 3.600 V |
| buffer (vmax_buffer_v) | 3.326 V | 3.040 V | 3.015 V | 3.626 V |
| phase generator, thin oxide at vdd_logic (vmax_logic_v) | 1.226 V | 1.105 V | 1.105 V | 1.347 V |

The largest figure of the whole IP comes from the start-up bench, where the stray-free sensor and C4 starting at a rail push pad_b up to 0.177 V below vss at an i to a edge, so a dummy of SBO sees vs plus that excursion. In the loop bench, in steady operation, the largest is 3.343 V at tt and 3.655 V at ff_cold, in the latch of the B level shifter.

The kit's process specification (SG13G2 Process Specification, Rev. 1.2, sections 2.4 and 2.5) gives VGS ≤ 3.3 V as the maximum at 27 C for the HV NMOS at a gate length of 0.6 um or more and for the HV PMOS at 0.5 um or more, and a drain-source breakdown of at least 5.3 V (BVDSS). The switches of the switch array are drawn at 0.45 um (NMOS) and 0.4 um (PMOS), below the lengths for which that rating is stated. The kit's ngspice model cards for the HV devices carry VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX of 3.0 V and VDB_MAX and VSB_MAX of 1.6 V, and for the thin-oxide devices of the phase generator 1.6 V for every pair, with their SOA check switched off. Over the specified supply, the devices that switch between the rails therefore see up to vs across their gates, and more during the kicks at the switching edges: above the model cards' 3.0 V at every vs above 3.0 V, and above the process specification's 3.3 V at vs above 3.3 V. Laurel-Balance is specified and verified from 3.0 to 3.6 V. The figures are stated so that you can weigh the gate-oxide stress in your own reliability assessment.

## Performance

Every row of the specification and of the project is listed below at the four sign-off corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V, 125 C) and ff_cold (ff, 3.6 V, -40 C). The figures come from the whole run of `.ci/run` on a clean clone of commit 2323841 on 2026-12-24, which ended SIGNOFF PASS with every row met. The row ota_output_error draws 16 mismatch samples at tt here, and the OTA's own configuration holds it at every corner (0.081 mV worst, at ff_cold). `make datasheet RUN=build/signoff/laurel` writes this table and the plots below from such a run. The Source column says where each figure comes from. A loop bench simulates the extracted layout (capacitance only) of the OTA and of every cell of the switch network, with the buffer and the caps as schematics, junction areas and the estimated wire loads of the top level. The offset, drift, linearity, step and start-up benches run the phase generator's gate netlist as XSPICE digital gates, and every other bench runs its kit cells. The stability and noise benches load each block with the real cells around it. The model rows come from the real-number model, whose parameters come from block runs of the same corner. The logic rows come from the phase generator's testbench in Icarus and from its routed layout.

<!-- results table: written by scripts/results_table.py, do not edit by hand -->
| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| function_typ | Vout - (1 + x) vs/2 at x = 0.4, typical corner (mV) | ±15 mV | 0.0842 |  |  |  | schematic, drawn cells extracted |
| function | Vout - (1 + x) vs/2 at x = 0.4 (mV) | ±15 mV | 0.0842 | 0.0195 | -0.721 | 0.247 | schematic, drawn cells extracted |
| offset | Output offset at x = 0 before any trim, across the mismatch run (mV) | ±6 mV | 0.546 to 0.838 |  |  |  | schematic, drawn cells extracted |
| offset_drift | Change of the output offset at x = 0 from -40 to 125 C (mV) | <= 3 mV | 0.0221 |  |  |  | schematic, drawn cells extracted |
| inl | INL at seven points over x = -0.5 to 0.5, share of span vs/2 (%) | <= 0.1 % | 0.00821 | 0.00977 | 0.0104 | 0.00759 | schematic, drawn cells extracted |
| sensitivity | Sensitivity error against vs/2, with all strays present (%) | ±1 % | -0.0794 | -0.0842 | -0.187 | -0.05 | schematic, drawn cells extracted |
| settling | Settling to 0.1 % of the step after x steps from 0 to 0.4 (us) | <= 100 us | 37.8 | 43.8 | 49.8 | 29.8 | schematic, drawn cells extracted |
| overshoot | Overshoot after x steps from 0 to 0.4, share of the step (%) | <= 2 % | 0.000155 | 2.64e-05 | 0.000109 | 0.000189 | schematic, drawn cells extracted |
| noise | Output noise from 10 Hz to 1 kHz, estimated from .noise and sampled kT/C (uV) | <= 50 uV | 29.3 | 26.8 | 34.8 | 26 | schematic, drawn cells extracted |
| supply_current | Current from vs and vdd_logic together at 3.3 V, 27 C (uA) | <= 300 uA | 185 |  |  |  | schematic, drawn cells extracted |
| buffer_stability | Phase margin of the output buffer in unity gain with its loads (deg) | >= 60 deg | 69.3 | 78.5 | 71.9 | 64.7 | schematic, drawn cells extracted |
| ota_stability | Phase margin of the OTA in its autozero loop with C3 (deg) | >= 60 deg | 86.3 | 86.7 | 86.6 | 85.9 | schematic, drawn cells extracted |
| startup | Time from reset release to Vout within 0.1 % of span of its final value, C4 starting at either rail (us) | <= 200 us | 48.4 | 54.4 | 56.4 | 42.4 | schematic, drawn cells extracted |
| model_agreement | Model Vm minus transistor Vm at x = 0.4 (mV) | ±3 mV | -0.374 | -0.222 | 0.532 | -0.533 | model |
| no_stiction | Balanced loop with the sensor mechanics sticks at x = 0.8 (1 = stuck) | <= 0 | 0 | 0 | 0 | 0 | model |
| difference_sticks | Charge-difference readout with the same sensor sticks at x = 0.8 (1 = stuck) | >= 1 | 1 | 1 | 1 | 1 | model |
| inl_wide, stretch | INL over x = -0.8 to 0.8 on the model, share of span (%) | <= 0.05 % | 0.00436 | 0.00326 | 0.0174 | 0.00943 | model |
| logic_bench | Failed checks of the phase generator's self-checking bench around the model | <= 0 | 0 |  |  |  | RTL on the kit's cell models |
| logic_reset | Outputs of the phase generator that are unknown after reset | <= 0 | 0 |  |  |  | RTL on the kit's cell models |
| logic_routing | Violations left after routing the phase generator | <= 0 | 0 |  |  |  | routed layout |
| logic_slack_slow | Worst setup or hold slack of the phase generator at the slow corner, 5 % derate (ns) | >= 0 ns | 0.0497 |  |  |  | routed layout |
| logic_slack_fast | Worst setup or hold slack of the phase generator at the fast corner, 5 % derate (ns) | >= 0 ns | 0.0198 |  |  |  | routed layout |
| switch_gap | Smallest break-before-make gap at the switch gates, over every ordered pair of the edge table (ns) | >= 1 ns | 1.94 | 2.19 | 3.28 | 1.3 | schematic, drawn cells extracted |
| switch_edge | Longest time from the first to the last switch-gate edge after one clock edge (ns) | <= 30 ns | 16.8 | 18.2 | 26.7 | 11.5 | schematic, drawn cells extracted |
| switch_pulse | Shortest pulse on any switch gate, so no gate glitches (ns) | >= 400 ns | 486 | 485 | 477 | 490 | schematic, drawn cells extracted |
| switch_overlap | Longest time for which two of SZ, SP and SH are on together (ns) | <= 0 ns | 0 | 0 | 0 | 0 | schematic, drawn cells extracted |
| loop_gain_strays | Loop gain per sample at x = 0.4 with the strays at maximum, the lowest k | >= 0.2 | 0.356 | 0.342 | 0.259 | 0.468 | schematic, drawn cells extracted |
| loop_gain_bare | Loop gain per sample at x = 0.4 with no strays, the highest k | <= 0.95 | 0.628 | 0.593 | 0.462 | 0.8 | schematic, drawn cells extracted |
| rail_excess | Largest excursion of any node of the switch network beyond vs or vss (V) | <= 0.1 V | 0.0435 | 0.069 | 0.0308 | 0.0554 | schematic, drawn cells extracted |
| reset_field | Largest pad-to-Vout voltage with rst_n low and the clock stopped low, stopped high, or absent at power-up (V) | <= 0.05 V | 0 | 0 | 1e-06 | 0 | schematic, drawn cells extracted |
| buffer_recovery | Time for the buffer's output to come back within 0.1 mV of its final value after a 4 pC pad kick into 40 pF (ns) | <= 800 ns | 380 | 434 | 500 | 279 | schematic |
| sensor_charge | Largest error of a bench-sensor gap charge against C0/(1 - x) and C0/(1 + x), unequal C0 at x = -0.5 and 0.5 (%) | <= 0.01 % | 5e-06 |  |  |  | bench model of the sensor alone |
| ota_output_error | OTA input-referred error as its output moves over 0.2 to 0.8 of vs, in every mismatch sample (mV) | <= 0.15 mV | 0.029 to 0.042 |  |  |  | extracted layout |
<!-- end of results table -->

The start-up row is taken at x = 0.5 with the stray-free sensor. With the strays present, start-up takes longer.

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The bench holds the loop in sub-phase a and in sub-phase i with the delivered cells (the OTA and the switch array extracted, the buffer and the caps as schematics), each OTA on its own 10 uA bias. The OTA's noise stored on C3 and its white noise integrated over sub-phase i, the kT/C of SZ, SR and SC, and the change of VR between the autozero and the release of SR act at the OTA input and reach Vout multiplied by C_N/(α(C1 + C2)), 5.1 to 5.4. The buffer's noise reaches Vout directly, taken at the pads when N is released and at Vout when it is read, so that only its 1/f noise cancels. The kT/C of C4 is divided by the loop gain, and that of each pad reaches Vout through C1/(C1 + C2). Of each per-sample variance, 2·BW/fs lands in the band from 10 Hz to 1 kHz at fs = 500 kHz. The bench also checks that the kit's rhigh resistors of the VR divider make their thermal noise. At tt the largest terms are the OTA's noise stored on C3 (16.0 uV), the buffer (15.1 uV), the OTA during integration (12.8 uV) and the kT/C of SR on P (10.5 uV), for 29.3 uV in all. Each term is printed by the noise bench at every corner.

The OTA's phase margin is taken in its autozero loop through SZ of the switch array onto C3 of the caps cell, with every switch in its sub-phase a state. The buffer's is taken in unity gain, loaded in phase z by the pad switches, SC, the bench sensor and the caps cell with the strays at maximum and absent, and in phase s by the output load alone, each at 20 and 40 pF and at 10, 50 and 90 % of vs. The worst case is 40 pF at mid supply in phase z with the strays present.

## Curves

![Transfer error and INL over x = ±0.8](img/transfer.png)

![Step response at the slowest corner](img/step.png)

![Mass position in the stiction test](img/stiction.png)

The stiction test takes the mass to x = 0.8 with an acceleration and then removes it. The balanced loop lets the mass return at every corner, while the charge-difference readout with vs/2 across each gap holds it at the stop. With the clock stopped at x = 0.4 and the acceleration then raised to x = 0.8, the mass returns at every corner, because the clock-loss timer forces sub-phase a and the gaps lose their charge. With the timer disabled in the same model run, the mass stays at the stop.

## Layout

The OTA and the switch network are drawn in Magic, each cell with its own DRC, LVS and extraction. The buffer and the capacitor array are simulated as schematics. The phase generator is 15 kit cells.

![OTA layout](img/ota_layout.png)

![Switch array layout](img/sw_array_layout.png)

## Open items

Every row above is met. These parts of the design stay open, each in the open list of the project with its best figure:

- Hold from the end of a to the end of p. Vout moves by up to 65.3 uV at ss_hot (x = -0.5) and 22 uV at ff_cold, against the 20 uV that the design review sets for it (case T1), in runs of the loop outside CI on commit 6f3687a with the drawn cells extracted.
- Power-up with ibias arriving 50 us after vs. The level shifters lose their power-up state, and gap A reaches 2.39 to 2.63 V before the bias is up.
- Pad B at start-up. With the stray-free sensor and C4 starting at a rail, pad_b goes up to 0.177 V below vss at an i to a edge (ff_cold), against the 0.1 V that the row rail_excess holds in the loop bench.
- Interlock gaps without the simulator's 30 fF per node. With cshunt at 10 fF the smallest gap at ff_cold is 0.75 ns against 1 ns.
- The electrostatic self-test is not built.
