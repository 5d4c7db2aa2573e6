# Laurel-Balance

Laurel-Balance is a charge-balanced capacitance-to-voltage front end for a differential MEMS accelerometer, built at transistor level in IHP SG13G2 with sg13_hv devices. It runs from vs = 3.0 to 3.6 V with a 1.2 V logic rail, from -40 to 125 C, and drives a ratiometric output

    Vout = (1 + x)·vs/2

where x is the proof-mass displacement as a share of the gap. The loop keeps equal charge on both gaps of the sensor, so the proof mass feels no net electrostatic force at any x. The OTA is autozeroed on every sample: an extra switch (SZ) precharges the hold capacitor C3 on its inverting input with the OTA's own offset, and every switch carries half-size dummies against charge injection. The principle is that of "A Charge Balanced C-V Converter for a Differential Capacitance Sensor" (Tsugai, Hirata, Araki, Kimata), sections 2.1 and 2.2.

## Block diagram

```
   vs ---SAV(s)---+                      Vout ---SC(zc)--- N (pad_c)
                  |                                         |
   pad_a ---------+---SAO(z)--- Vout             C_att, Cc to P, sensor
      C1 from pad_a to N                                    |
   pad_b ---------+---SBO(z)--- Vout                        Cc
      C2 from N   |                                         |
   vss ---SBG(s)--+                  VR ---SR(zr)--- P -----+
                                                     |
                                                  [+ OTA ]--- O ---SH(si)--- H ---[buffer]--- Vout
                                         +------- [- OTA ]    |              |
                                         |                    +---SP(zp)--- Vout
                                         M ---SZ(za)----------+            C4
                                         |                                   |
                                         C3 --- vss                         vss

   clk, rst_n ---> phasegen (15 sg13g2 cells, 1.2 V) ---> A, B ---> level shifters
              ---> decode and interlocks ---> z, zc, zr, za, zp, s, si at the vs level
```

One sample takes two clock periods, in four sub-phases of 500 ns. The phase generator makes a two-bit Gray count: A is taken while clk is high (A = not B) and B while clk is low (B = A), so only one of them changes at any clock edge.

| Sub-phase | clk | A B | Switches on | What happens |
|---|---|---|---|---|
| a | high | 1 0 | z, zc, zr, za | pads and N at Vout, P at VR, the OTA follows VR into C3 through SZ |
| p | low | 1 1 | z, zc, zr, zp | C3 holds, O is parked on Vout, Vout recovers from the pad kick |
| c | high | 0 1 | s, zp | pad A to vs, pad B to vss, N moves by the charge imbalance and settles |
| i | low | 0 0 | s, si | the OTA integrates onto C4 through SH, Vout is read at the end |

The buffer copies H to Vout inside the loop, so its offset cancels. At each clock edge the switch network orders the changes with static interlocks, each of which reads the gate net of the switch it waits for, so a switch closes only after the one before it has fully opened.

| Edge | Order |
|---|---|
| a to p | za off, then zp on |
| p to c | zr off, then zc off, then z off, then s on |
| c to i | zp off, then si on |
| i to a | si off, then s off, then z on, then zc and zr on, then za on |

While rst_n is low, A is set and B cleared at once, which is sub-phase a. The release is synchronised to a rising edge. A clock-loss timer forces sub-phase a once s has lasted about 5 us, and it restarts in every z. Without vdd_logic the level shifters come up in sub-phase a.

| Block | File | Contents |
|---|---|---|
| ota | cells/ota.sch, layout/ota.tcl | folded-cascode OTA, PMOS sources held at least 50 mV out of triode, bias diode on ibias, VR = vs/2 from two rhigh resistors; drawn |
| buffer | cells/buffer.sch | rail-to-rail input, folded summing stage, Monticelli class-AB output, Miller compensation |
| caps | cells/caps.sch | cap_cmim array: C3 = 10.0 pF, C4 = 18.6 pF, Cc = 4.0 pF, C_att = 3.0 pF, C_VR = 16.2 pF |
| switch network | spice/switches.spice over cells/sw_array, level_shifter*, pad_driver, sw_*, clock_timer | the nine transmission gates with half-size dummies in one drawn cell (cells/sw_array.spice, layout/sw_array.tcl), the level shifters, gate drivers, the decode, interlock and sense gates and the clock-loss timer, each drawn (layout/level_shifter.tcl, layout/level_shifter_low.tcl, layout/pad_driver.tcl, layout/sw_driver.tcl, layout/sw_inv.tcl and the gate scripts beside it, layout/clock_timer.tcl) |
| phasegen | logic/phasegen.sv | reset synchroniser and Gray count as cross-coupled kit NAND gates, 15 cells |
| laurel | spice/laurel.spice | top level, supply decoupling and estimated wire loads on N, P, M, O and H |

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
| vout | output | 0.1 to 0.9 of vs | valid at the end of sub-phase i, 20 pF load |

## Results

The Laurel-Balance datasheet lists every row at every corner from the whole run of `.ci/run` on a clean clone of commit 2323841 on 2026-12-24, which ended SIGNOFF PASS for signoff/laurel.toml (32 of 32 rows met, the four planted faults of that configuration caught, the lock compared) and for each of the 14 drawn cells. `make datasheet RUN=build/signoff/laurel` writes its table and plots from such a run.

The loop benches simulate the extracted layout (capacitance only) of the OTA and of every cell of the switch network, with the buffer and the caps as schematics, with junction areas and the estimated wire loads of the top level. signoff marks such a row "met on the schematic" because two blocks are still schematics. The stability benches load the OTA with the switch array and the caps cell, and the buffer with the pad switches, the bench sensor and the caps cell. Noise is an estimate from .noise and sampled kT/C, as ngspice has no periodic noise analysis, and it now counts the buffer and the VR divider (29.3 uV at tt, 34.8 uV at ss_hot). The start-up row is taken at x = 0.5 with the stray-free sensor, and with the strays present start-up takes longer.

In the same run, with x = 0 the offset was 0.685, 0.706 and 0.684 mV at -40, 27 and 125 C. Every transient bench prints the largest voltage across any terminal pair of any device of the IP and of each block. The largest was 3.448 V at tt and 3.776 V at ff_cold (vs = 3.6 V), in the start-up bench, where pad_b goes up to 0.177 V below vss at an i to a edge. In the loop bench it was 3.343 V at tt and 3.655 V at ff_cold, in the latch of the B level shifter. These benches put 30 fF from every node to ground (ngspice's cshunt), which damps the kicks beyond the rails at the switching edges, so a circuit with less capacitance on its nodes sees larger voltages, most at the phase generator's thin-oxide devices and in the level shifters' latches. The datasheet sets these figures against the kit's process specification and model cards.

## Model

The real-number model in model/ runs the sampled loop in Icarus Verilog with a fixed step of 5 ns. It takes A and B as the phase generator drives them, decodes the sub-phase with the clock-loss timer's override, and opens and closes the switches one interlock stage a step in the order of the edge table. Each step then does the following:

- The sensor's gaps are C0/(1 - x) and C0/(1 + x). While z, zc or zr is on, the pads, N and P follow Vout and VR. Once they open, N and P keep their charges and are solved from them with the pads at vs and vss, so N moves by the charge imbalance and P by the step of N through Cc.
- When z closes, the pads join Vout and share their charge with it while N and P still float, and when zc and zr close, N joins Vout and P joins VR, which share charge through Cc. VR then returns to its divider through the resistance behind it, and while zr is on, N moving with Vout pulls VR through Cc.
- The OTA's output current is its transconductance times the input difference plus the input-referred error at the present output voltage, limited by a tanh to the current that it sources and sinks, and zero beyond its output range. With za on it charges C3 and O, with si on C4 and O, and with neither on O alone. When za, zp or si closes, O shares its charge with M, Vout or H.
- The buffer follows its own DC transfer from H with a first-order time constant and its slew rates, and its table ends at its range, where Vout is clipped.

The mechanics are m·x'' + b·x' + k·x = m·a + F with ωn = 4430 rad/s, Q = 0.707, k = 1.0 N/m, g0 = 5 um and S = 5.65e-7 m², stepped every 20 ns. F is (Qa² - Qb²)/(2·ε0·S), where Qa and Qb are the charges on the two gaps, so each gap pulls the mass towards its own electrode. The mass stops inelastically at |x| = 0.98 of the gap, which keeps the gap capacitance finite. A stop at 0.95 was tried first, and with it even the floating N of a stopped clock did not hold the mass (Design failures, Model). The charge-difference readout keeps vs/2 across each gap at all times.

| Parameter | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| OTA gm | 84.7 uS | 90.9 uS | 67.9 uS | 98.5 uS | benches/model_ota.spice, AC at 1 Hz with the output held |
| OTA current limit, source / sink | 5.43 / 5.80 uA | 5.49 / 6.09 uA | 4.98 / 5.34 uA | 5.94 / 6.33 uA | the same, output current with the input swept over ±0.5 V |
| OTA input error against output (offset at mid supply) | -18.4 uV | -14.9 uV | -16.7 uV | -25.2 uV | the same, the input for zero current with the output swept, as a table |
| OTA output range | 0.081 to 3.191 V | 0.070 to 2.910 V | 0.100 to 2.865 V | 0.072 to 3.512 V | where that error is 10 mV from its value at mid supply |
| capacitance on O | 75.8 fF | 76.2 fF | 76.6 fF | 75.2 fF | the same, at 10 MHz, with 18.6 fF of the switch array and 10 fF of route on O |
| VR resistance and capacitance | 156 kOhm, 19.6 pF | 227 kOhm, 19.9 pF | 155 kOhm, 19.9 pF | 137 kOhm, 19.3 pF | the same, a test current into VR, with C_VR of the caps cell |
| buffer time constant | 29.0 ns | 25.1 ns | 52.3 ns | 23.5 ns | benches/model_buffer.spice, a 10 mV step into 20 pF |
| buffer slew, rise / fall | 9.8 / 7.5 V/us | 7.2 / 6.3 V/us | 6.9 / 6.2 V/us | 12.8 / 9.1 V/us | the same, 0.5 to 0.8 and 0.8 to 0.2 of vs |
| buffer transfer | offset -0.21 mV | -0.10 mV | -1.91 mV | -0.12 mV | the same, a DC sweep over the supply, as a table |
| clock-loss timer | 5.60 us | 8.99 us | 6.42 us | 4.26 us | benches/clock_timer_act.spice |

C3, C4, Cc, C_att and C_VR are read from the caps cell of the corner's netlist, the wire loads from spice/laurel.spice, and the cshunt of 30 fF from benches/fixture.spice. The sensor, its strays and the 20 pF load are those of the bench, and P carries the 100 fF estimate of the noise figures. The model has no charge injection, because every switch carries half-size dummies.

The bench model (`signoff sim signoff/laurel.toml model --corner CORNER`, scripts in model/bench.py) runs the three block decks and the loop bench at x = 0.4 on the corner's cells, reads Vout from the loop with `scripts/figures.py loop`, writes the parameter file and then runs the model. The static points are the geometric limit of 40 end-of-i samples. In the stiction runs the acceleration rises to the value that holds the mass at x = 0.8 along a raised cosine over 1 ms, stays for 0.5 ms and is removed, and the mass is looked for at a stop 1 ms later. In the freeze runs the loop settles for 200 us at x = 0.4, the clock stops on the edge into c or into i, and 20 us later the same rise to x = 0.8 follows. The run fails if the mass sticks in a freeze run. The tables come from the model bench in the whole run of `.ci/run` on a clean clone of commit 2323841. Every figure but vm_transistor_mv comes from the model, and vm_transistor_mv from the loop bench with the drawn cells extracted, as in the other loop benches.

| Figure | Row, limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| vm_error_mv, model minus transistors at x = 0.4 | model_agreement, ±3 mV | -0.374 mV | -0.222 mV | 0.532 mV | -0.533 mV |
| vm_model_mv, Vout - 1.4·vs/2 of the model | none | -0.290 mV | -0.203 mV | -0.189 mV | -0.286 mV |
| vm_transistor_mv, the same on transistors | none | 0.084 mV | 0.020 mV | -0.721 mV | 0.247 mV |
| inl_wide_pct, INL over x = ±0.8 in steps of 0.1 | inl_wide (stretch), < 0.05 % | 0.0044 % | 0.0033 % | 0.0174 % | 0.0094 % |
| gain_error_wide_pct | none | -0.037 % | -0.028 % | -0.033 % | -0.037 % |
| balanced_stuck (peak x) | no_stiction, 0 | 0 (0.816) | 0 (0.816) | 0 (0.816) | 0 (0.816) |
| difference_stuck (peak x) | difference_sticks, 1 | 1 (0.98) | 1 (0.98) | 1 (0.98) | 1 (0.98) |
| freeze_stuck, clock stopped in c or in i | the run fails unless 0 | 0 | 0 | 0 | 0 |
| freeze_untimed_stuck, the same with no timer | none | 1 | 1 | 1 | 1 |

At ss_hot the wide INL comes closest to the stretch row. The OTA's PMOS cascodes and current sources were widened so that the sources keep 57 to 66 mV of Vds above their Vdsat (Design failures, OTA), which leaves the output 0.3 V of room at 0.9 of vs = 3.0 V, and the wide INL at ss_hot fell from 0.043 % to 0.017 %. With the clock stopped and no timer, N floats with the pads at vs and vss and the mass stays at the stop once the acceleration is gone, which is case T2 of the design review. The timer forces sub-phase a, the gaps lose their charge, and the mass returns. The bench takes about 150 s at each corner, about 80 s of it the loop on transistors.

## Simulation rate and CI time

The benches run with method=gear, reltol=1e-3, trtol=10 and cshunt=3e-14 (see "Loop and benches" in the design failures). Every transient bench prints its CPU time per us of loop time (cpu_s_per_us). A trtol of 10 rather than the default of 7 saved about 13 % of the CPU time of the loop at tt and moved Vout at x = 0.4 by 33 uV. The offset, drift, linearity, step and start-up benches run the phase generator's 15 gates as XSPICE digital gates (logic_digital=1, with xtrtol=10 so that ngspice keeps the deck's trtol), which saves about 15 % of their CPU time. The loop, supply, reset, model and the runs outside CI keep its kit cells, because the switch timing, rail and current rows are read from them (Design failures, Simulation rate).

Machines differ in speed by up to two times, so the times below come with the CPU that they took and the rate of the loop bench alone in the same sitting, from which you can scale them to your machine.

| Run, on a clean clone with an empty HOME | Wall time | CPU (user) |
|---|---|---|
| `.ci/run` on 8 cores, commit 2323841 | 27.5 min | 188 min |
| `.ci/run` pinned to 2 cores with taskset, commit 6f3687a | 96.5 min | 189 min |
| loop bench at tt on one core while the 2-core run held two others (`signoff sim signoff/laurel.toml loop --corner tt`, commit 6f3687a) | 3.36 s of CPU per us | 87.6 s |
| `.ci/run` on 8 cores, commit 88a0400 | 74.8 min | not measured; the benches' ngspice analyses took 256 min |
| loop bench at tt alone on an idle machine after that run (`signoff sim signoff/laurel.toml loop --corner tt`, commit 88a0400) | 6.58 s of CPU per us | 183 s |

In the 8-core run of 2323841 the loop benches and the benches that share them cost 2.7 to 3.8 s of CPU per us. Of its 188 CPU-minutes the step bench took about 47, the start-up bench 35, the linearity bench 33, the offset samples 22, the loop 9, the model bench's transistor loop 6 and the reruns of the two tail-slip faults 11, and the cell configurations, flow and unit tests the rest. The step and start-up benches are long because each case must run 120 us past the step and 98 us past reset to show the rows of 100 and 200 us, and their loop time is the plan's. `make check` runs the 14 cell configurations beside the whole loop, so they fill the cores that the longest benches leave idle.

Every run of `.ci/run` in the table ended SIGNOFF PASS for signoff/laurel.toml and all 14 cells. The 8-core run of 2323841 is inside the 30 minutes asked of it. The 8-core run of 88a0400, whose circuits and bench decks are those of 2323841, took 74.8 minutes on a machine where the loop bench alone ran at about twice the CPU per us of the 6f3687a sitting, and the loop bench inside it printed 13.1 s of CPU per us at tt against 2.7 to 3.8 in the run of 2323841, so it misses the 30 minutes and stands in the pending list. The 2-core run of 6f3687a takes 96.5 minutes against 60, inside CI's hard limit of 120 minutes only on a machine no slower than this one. The digital gates in the static benches and the parallel cell configurations cut less than a fifth of the CPU, and the rest is the loop time that the rows need, so the 2-core time stands in the pending list too.

The phase generator is 15 kit cells (eleven sg13g2_nand2_1, three sg13g2_nand3_1 and one sg13g2_inv_1).

## Level shifters

Each of A and B is shifted from vdd_logic to vs by a cross-coupled latch whose input devices overpower a weak PMOS latch. Cross-coupled NMOS keepers (0.6u/1u) and a weak pull from the bias set the state of sub-phase a (A high, B low) when vdd_logic is absent. The table comes from benches/level_shifter.spice on the schematic, run with ngspice at each corner's model sections, with the input through 200 ohm and 1 ns edges.

| Corner | A shifter rise / fall (ns) | B shifter rise / fall (ns) | Sub-phase a without vdd_logic |
|---|---|---|---|
| tt | 0.66 / 1.15 | 0.67 / 1.12 | yes |
| ss_cold | 0.88 / 1.38 | 0.90 / 1.34 | yes |
| ss_hot | 1.02 / 2.00 | 1.05 / 1.90 | yes |
| ff_cold | 0.47 / 0.73 | 0.48 / 0.72 | yes |

The interlocks that follow read the gate nets of the switches, so the gaps do not depend on the skew between the two shifters.

## Layout

The OTA, the nine switches, both level shifters, the pad driver, the switch driver, the seven decode, interlock and sense gates and the clock-loss timer are drawn in Magic, each by one Tcl script under layout/ that places the kit's generated devices and draws every wire from a few named parameters (`make layout`). The procedures that the scripts share, such as painting on the 5 nm grid, placing a kit device by the centre of its diffusion, labelling the ports and writing the GDS, are kept in layout/draw.tcl, which every script sources first. Each cell has its own configuration of kind analog (signoff/CELL.toml), which runs the kit's DRC deck, LVS against the cell's netlist, a capacitance-only extraction and one row on the cell alone. The loop benches simulate the extracted netlists. The buffer and the caps are still simulated from their schematics.

The sizes, areas and rows on each cell alone come from the cell configurations in the whole run of `.ci/run` on a clean clone of commit f7f457f, on the extracted layout, and for the OTA from the run of commit 2323841 after its PMOS sources and cascodes were widened. The OTA's extracted wiring is the sum of the capacitors in its extraction in the run of commit 2fa1aa4, and that of the other cells was read before and not read again.

| Cell | Size | Area | Extracted wiring | Row on the cell alone |
|---|---|---|---|---|
| ota | 55.9 x 86.5 um | 4838 um² | 380 fF, read on commit 2fa1aa4 | output error at most 0.15 mV, 0.081 mV worst (ff_cold); PMOS sources at least 50 mV out of triode, 56.8 mV worst (ss_hot) |
| sw_array | 63.3 x 20.5 um | 1313 um² | 136 fF | time constant of SC and SR at most 100 ns, 83 ns worst (ss_hot) |
| level_shifter | 19.7 x 11.5 um | 230 um² | 13.3 fF | delay at most 3 ns, 2.47 ns worst (ss_hot) |
| level_shifter_low | 19.7 x 11.5 um | 230 um² | 13.1 fF | delay at most 3 ns, 2.29 ns worst (ss_hot) |
| pad_driver | 9.6 x 13.1 um | 129 um² | 13.5 fF | 10 to 90 % edge into SAO and SBO at most 2 ns, 0.60 ns worst (ss_hot) |
| sw_driver | 9.6 x 10.4 um | 102 um² | 10.8 fF | 10 to 90 % edge into SC at most 2 ns, 0.50 ns worst (ss_hot) |
| sw_inv | 3.3 x 8.3 um | 28 um² | 1.9 fF | 50 % delay into its loads at most 1 ns, 0.41 ns worst (ss_hot) |
| sw_nand2 | 5.3 x 8.5 um | 46 um² | 3.3 fF | 50 % delay into its loads at most 1 ns, 0.44 ns worst (ss_hot) |
| sw_nand3 | 7.4 x 9.0 um | 68 um² | 5.0 fF | 50 % delay into its loads at most 1 ns, 0.44 ns worst (ss_hot) |
| sw_nand4 | 9.4 x 9.5 um | 91 um² | 7.1 fF | 50 % delay into its loads at most 1 ns, 0.54 ns worst (ss_hot) |
| sw_nor2 | 5.3 x 9.1 um | 50 um² | 3.7 fF | 50 % delay into its loads at most 1 ns, 0.37 ns worst (ss_hot) |
| sw_aoi21 | 7.4 x 9.5 um | 72 um² | 5.4 fF | 50 % delay into its loads at most 1 ns, 0.32 ns worst (ss_hot) |
| sw_sense | 9.4 x 13.1 um | 125 um² | 9.5 fF | 50 % delay into its loads at most 1 ns, 0.53 ns worst (ss_hot) |
| clock_timer | 53.2 x 57.8 um | 3077 um² | 107.5 fF, about 80 fF of it the resistor bodies | time from a falling to force rising from 2 to 50 us, 4.26 us (ff_cold) to 8.99 us (ss_cold) |

In the OTA the input pair is drawn as ABBA, the PMOS sources and the PMOS cascodes as AABBBBAA, the NMOS cascodes and sinks as ABBA, and each of these rows has a dummy at both ends. The VR divider is two rhigh resistors of four bars each, interleaved, with a dummy bar at each end, and the 45 um MIM of VR lies over the NMOS rows. In the switch array SAV sits beside SBG and SR beside SZ, because their injections must cancel, and SH sits at the end with its verticals set further out, so that H is kept away from O and from the gate tracks of the other switches. The output node of the OTA carries 17.1 fF with the drain junctions (cout_ff of the ota_ac bench at tt in the run of commit 2323841), and node o of the switch array 7.0 fF (18.6 fF with SZ, SP and SH, c_o_ff of the sw_array bench at tt), which with the 10 fF estimate for the route between them keeps O near 46 fF against the 60 fF allowed. The 30 fF of cshunt that the benches add to every node comes on top of this in simulation.

In each level shifter the latch is mirrored about the centre line of the cell, so the input device, keeper and latch PMOS of one side are the mirror image of those of the other, and the q and qb lines run the same length to the gates across. The q and qb tracks are placed a track apart, and the inb line crosses the latch in Metal5, to keep the coupling between the two sides under 0.8 fF. The thin-oxide input inverter sits in its own vdd_logic well, 1.9 um from the vs well. The delay row of each shifter is measured into the gates that its output drives in the switch network (the reset device of the clock-loss timer and a decode NOR for A, a decode NAND for B), and each driver row into the gates of its largest switches and the sense gate on en. In each driver the 4.5 um MIM lies over the first inverters, and its top plate reaches the on node through TopMetal1. In the clock-loss timer the 52 um MIM of the ramp covers the resistor and all six devices, and its top plate reaches the ramp through TopMetal1 and an island below the plate. The ramp resistor is drawn as twelve straight rhigh bars of 56.62 um in series, the effective length that the kit's model gives the schematic's bent resistor (l = 56 um, b = 11). Its bench also prints, with no row, the time for force to fall once a returns (15 to 31 ns over the corners) and the ramp 3 us later (at most 3.2 mV), and the run fails if force does not fall.

Each of the seven gates is one row of columns, an NMOS below and a PMOS above with their gates joined, drawn by layout/sw_inv.tcl from the devices that the script of each other gate sets. A series stack runs from its rail on the left to the output on the right, so the stack nodes are short Metal3 tracks within their row and the output spine in Metal4 sits at the right edge. The inputs are labelled on Metal3 tracks between the rows. The sense gate is drawn as the pad driver's four inverters without the MIM. Each delay row is measured from every input that switches, on both edges, into the gates or driver input stage that the output drives in the switch network, with the other inputs of each load set so that its output follows. The NAND2 row covers both of its places, the decode of beb and the interlock of zr.

![OTA layout](doc/img/ota_layout.png)

![Switch array layout](doc/img/sw_array_layout.png)

![Level shifter layout](doc/img/level_shifter_layout.png)

![Level shifter layout, output low at power-up](doc/img/level_shifter_low_layout.png)

![Pad driver layout](doc/img/pad_driver_layout.png)

![Switch driver layout](doc/img/sw_driver_layout.png)

![HV inverter layout](doc/img/sw_inv_layout.png)

![Two-input NAND layout](doc/img/sw_nand2_layout.png)

![Three-input NAND layout](doc/img/sw_nand3_layout.png)

![Four-input NAND layout](doc/img/sw_nand4_layout.png)

![Two-input NOR layout](doc/img/sw_nor2_layout.png)

![AND-OR-invert layout](doc/img/sw_aoi21_layout.png)

![Switch state sense layout](doc/img/sw_sense_layout.png)

![Clock-loss timer layout](doc/img/clock_timer_layout.png)

The pictures are made from the GDS by layout/picture.py (`make pictures`). The GDS itself is built and never committed.

## Phase generator testbench

logic/phasegen_tb.sv runs the phase generator in Icarus on the kit's own models of its three cell types, which scripts/phasegen_tb.py takes from the kit's Verilog library (Icarus cannot read the library whole). It checks the Gray count at every clock edge (A takes not B on a rising edge, B takes A on a falling edge), asserts and releases rst_n in each of the four sub-phases and checks that sub-phase a lasts until the falling edge after the first rising edge, and stops the clock high and low with rst_n asserted while it is stopped. It prints checks, failures and reset_unknowns, the outputs still unknown 10 ns after power-up with rst_n low. A count that oscillates with no time passing is reported as a failure. The count also drives the loop model of model/laurel_loop.sv, with the parameters of the tt corner in tests/cases/model_parameters_tt.txt, which the model bench wrote in the whole run of .ci/run on commit 9fc74f5 and which are committed with a note of that run. x steps to 0.4, -0.8, 0.8 and 0, and after 0.1 ms at each the bench checks Vout at the end of i in three samples against (1 + x)·vs/2 within 2 mV. The model ends within 0.9 mV of it. With A and B swapped at the model's input, so that it sees the sub-phases as c, p, a, i, it ends 7 to 8 mV off and the bench reports 9 failures (a run by hand on a copy). `python3 scripts/phasegen_tb.py`, the command of the bench, gave 978 checks, no failure and no unknown output, in under 2 s on commit f7f457f, and the CI run of that commit met logic_bench and logic_reset with it. The planted fault tests/faults/phasegen_b_latch_clock.patch clocks the B latch with clk instead of clk_n, and the bench reports the latches oscillating at the first rising edge after reset.

## Phase generator flow

The phase generator is placed, routed and timed with the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform ihp-sg13g2) by scripts/phasegen_flow.sh, which `make flow` and the bench phasegen_flow run. The flow reads the netlist of logic/synth.tcl, the 15 cells that the loop benches simulate, and every cell and net is marked dont_touch before the floorplan, so no repair step changes them. After routing, the script checks that the routed block holds exactly those cells with their nets, extracts the wiring with the kit's OpenRCX rules and times it with OpenSTA, one corner at a time. The block is 27.4 by 27.4 um with four rows, and its supply grid is Metal1 rails joined by Metal4 straps, because the platform's TopMetal grid does not fit a core this small. The whole run takes about 25 s on two threads.

| Corner | Liberty | Extracted R and C |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | nominal + 11 % |
| fast | sg13g2_stdcell_fast_1p32V_m40C | nominal - 11 % |

Every cell and net delay is derated by 5 %, early paths by 0.95 and late paths by 1.05. The 1 MHz clock is virtual, and the clk port is timed as data that rises at 0 and falls at 500 ns, because a clock propagated from the port would make every latch node a clock pin. Both inputs have 0.6 ns edges (20 to 80 %), as in the benches, and each output is loaded with 20 fF, the 8.4 fF input of a level shifter and about 70 um of route.

Each latch is a pair of cross-coupled NAND gates, so the timing graph has loops. OpenSTA breaks each loop at an arc of its own choosing, gives that arc no delay and ignores set_disable_timing while choosing, and on this netlist it dropped the set and reset arcs of latch a. The timing netlist is therefore cut at wires, at the input of every gate that opens a latch and at one side of each cross-coupled pair. The load pin at a cut moves to a net of its own, and a stand-in cell of the same kind takes its place on the routed net and in the parasitics, so every net keeps its extracted load. Each corner is timed twice, with the pairs cut on one side and then on the other, so that every edge of every latch node is timed. The run fails if a loop is left or if any check in the table below is missing at a corner.

| Check | Requirement | Slow | Fast |
|---|---|---|---|
| clk to a and b, setup | settled 33 ns before the next clock edge (3 ns for the level shifter, 30 ns for the switch ordering) | 466.28 ns | 466.67 ns |
| rst_n asserted to a and b | within 50 ns, the 33 ns above included | 16.24 ns | 16.67 ns |
| latch inputs, setup | settled before the gate that opens the latch rises | 499.17 ns | 499.63 ns |
| latch inputs, hold | changed only after the gate that closes the latch falls | 0.0497 ns | 0.0198 ns |

The output hold checks are met by about 500 ns. The path from rst_n into the first synchroniser latch is not timed, because it is asynchronous by design, and neither are paths through an open latch, against which the setup checks leave about 499 ns. The tightest check is the race at the gates of latch b on a rising edge: a_n (at u_b_reset) and run (at u_b_set) change two gate delays after the edge, while clk_n closes latch b one inverter delay after it.

The figures come from `signoff sim signoff/laurel.toml phasegen_flow` on commit bc5190b:

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | 0 |
| slack_slow_ns, worst setup or hold at the slow corner | 0.0497 ns | >= 0 |
| slack_fast_ns, worst setup or hold at the fast corner | 0.0198 ns | >= 0 |

## Using it

You need the IHP SG13G2 PDK under $PDK_ROOT, xschem, Yosys, ngspice, Icarus Verilog, Magic, the Python packages klayout and matplotlib, OpenROAD with ORFS under $FLOW_HOME (by default /opt/orfs/flow) and the sign-off command `signoff`, which the project relies on for every verdict and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending.

| Command | What it does |
|---|---|
| `make loop` | netlists the cells, synthesises the phase generator and runs the loop at x = 0.4 at the typical corner |
| `make flow` | synthesises the phase generator, places, routes and times it with ORFS, and prints route_violations, slack_slow_ns and slack_fast_ns |
| `make check` | the same build, the unit tests of the bench scripts, then `signoff run signoff/laurel.toml` over every corner; .ci/run calls it |
| `make plots RUN=build/signoff/laurel` | draws doc/img/transfer.png, step.png and stiction.png from the tables of a whole run; RUN_NAME names the run when its folder holds no commit |
| `signoff sim signoff/laurel.toml BENCH --corner CORNER` | one bench at one corner |
| `make -k -j6 outside` | the Runs outside CI (freeze, hold, residue, stiction, sequencing, release, pad_skew), each at its corners in a folder of its own under build/outside |
| `make crossings` | `signoff run runs/crossings.toml`: the shortest bench of every block and the loop at the corners that cross the ranges (ss_cold, ff_hot_low, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs), judged by the rows of each block |

The configuration signoff/laurel.toml includes signoff/laurel.limits.toml, the locked corners and rows of the specification, which is never edited here, and signoff/cells.toml, the list of cells that it shares with runs/crossings.toml. Rows of this project (the switch timing, rail excess, loop gain, reset_field, buffer_recovery, ota_output_error and sensor_charge) are added in signoff/laurel.toml. Each cell configuration includes its corners from signoff/corners.toml. The crossings configuration sits outside signoff/, because CI runs every configuration there, and `make crossings` runs it. Each bench is a plain ngspice deck under benches/. Every transient bench saves every net of the IP that build/saves.spice lists (written by `scripts/figures.py saves` from the netlists, the phase generator's kit cells included), writes one binary raw file a run, and scripts/figures.py turns those files into figures and then deletes them. The plots therefore read small tables that the benches write on purpose: step_response.csv from the step bench (Vout at the end of every sub-phase i and its distance from the final value) and, from the model bench, model_transfer.csv and one trace for each stiction case. `make check` writes the commit into the run folder, and every plot names it in its footer. Nets that only an extracted cell has, such as those between the bars of the timer's resistor and their bodies, are in no schematic and so are not saved, and scripts/figures.py leaves them out of the device voltages and prints how many.

The kit's sg13_hv subcircuits compute the junction areas and perimeters (as, ad, ps, pd) from w and ng when none is given, which was checked at tt by printing them (0.34 pm² of source area for w = 1 um). No leaf cell overrides them.
