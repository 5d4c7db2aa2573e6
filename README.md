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
| ota | cells/ota.sch | folded-cascode OTA, bias diode on ibias, VR = vs/2 from two rhigh resistors |
| buffer | cells/buffer.sch | rail-to-rail input, folded summing stage, Monticelli class-AB output, Miller compensation |
| caps | cells/caps.sch | cap_cmim array: C3 = 10.0 pF, C4 = 21.6 pF, Cc = 4.0 pF, C_att = 3.0 pF |
| switch network | spice/switches.spice over cells/tg_*, level_shifter*, pad_driver, sw_*, clock_timer | nine transmission gates with half-size dummies, level shifters, decode, interlocks, gate drivers and the clock-loss timer |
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

All figures below come from the schematic (no layout is drawn yet). They come from the whole run of `.ci/run` on a clean clone of commit 59efe89 on 2026-12-23, which ended SIGNOFF OPEN. Noise is an estimate from .noise and sampled kT/C, as ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| function_typ, Vout - 1.4·vs/2 at x = 0.4 | ±15 mV | -0.54 mV | | | |
| function, the same at every corner | ±15 mV | -0.54 mV | no value (1) | -1.58 mV | no value (1) |
| offset at x = 0, 16 mismatch samples | ±6 mV | 0.10 to 0.43 mV in 14 samples, 2 with no value (1) | | | |
| offset_drift, -40 to 125 C | < 3 mV | 0.11 mV | | | |
| inl, sensitivity, settling, overshoot, startup | | no value (1) | no value (1) | no value (1) | no value (1) |
| noise, 10 Hz to 1 kHz (estimate) | < 50 uV | 21.6 uV | 18.6 uV | 25.6 uV | 18.9 uV |
| supply_current, both rails at 3.3 V | < 300 uA | 183 uA | | | |
| buffer_stability, phase margin | >= 60 deg | 70.3 | 79.7 | 72.6 | 66.3 |
| ota_stability, phase margin | >= 60 deg | 87.0 | 87.0 | 87.0 | 86.9 |
| ota_output_error (own row) | <= 0.15 mV | 0.037 | 0.024 | 0.022 | 0.083 |

(1) ngspice stops with a time step too small in the ordering stages of the switch network, or fails the operating point at ss_cold. The item is listed in signoff/pending.

The smallest gap between phases at the switch gates was 2.18 ns at tt and 2.10 ns at ss_hot in the loop bench, and the largest voltage between any two saved nets was 3.41 V at tt. With x = 0 the offset at the three temperatures was 0.20, 0.17 and 0.09 mV.

## Simulation rate and CI time

The loop bench runs with backward Euler (gear, maxord=1), because the trapezoidal method and second-order gear stop in the ordering stages (see "Switch network" in the design failures). On its own at tt it costs 18.0 s of CPU per us of loop time, 6 times the budget of 3 s per us, and 25.7 s per us with eight runs sharing the machine. The trapezoidal method costs about 4 s per us where it converges. The whole CI run above took 43 minutes on 8 cores, of which the sign-off run took 41.

The phase generator synthesises to 6 kit cells (two sg13g2_dfrbpq_1, sg13g2_nand2b_1, sg13g2_nor2b_1, sg13g2_nor2_1 and sg13g2_tiehi).

## Level shifters

Each logic phase is shifted from vdd_logic to vs by a cross-coupled latch whose input devices overpower a weak PMOS latch, with cross-coupled NMOS keepers and a weak pull from the bias that sets the reset state (z on, s off) when vdd_logic is absent. The table comes from benches/level_shifter.spice at the four corners on the schematic, with the input through 200 ohm and 1 ns edges.

| Corner | zl shifter rise / fall (ns) | sl shifter rise / fall (ns) | Reset state without vdd_logic |
|---|---|---|---|
| tt | 0.62 / 1.00 | 0.64 / 0.98 | yes |
| ss_cold | 0.82 / 1.24 | 0.84 / 1.20 | yes |
| ss_hot | 0.94 / 1.76 | 0.97 / 1.67 | yes |
| ff_cold | 0.45 / 0.65 | 0.46 / 0.64 | yes |

The ordering stages that follow use break-before-make interlocks on the actual gate nets, so the gaps do not depend on the skew between the two shifters.

## Using it

You need the IHP SG13G2 PDK under $PDK_ROOT, xschem, Yosys, ngspice and the sign-off command `signoff`, which the project relies on for every verdict and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending.

| Command | What it does |
|---|---|
| `make loop` | netlists the cells, synthesises the phase generator and runs the loop at x = 0.4 at the typical corner |
| `make check` | the same build, the unit tests of the bench scripts, then `signoff run signoff/laurel.toml` over every corner; .ci/run calls it |

The configuration signoff/laurel.toml includes signoff/laurel.limits.toml, the locked corners and rows of the specification, which is never edited here. Rows of this project (reset_field, ota_output_error) are added in signoff/laurel.toml. Each bench is a plain ngspice deck under benches/, and scripts/figures.py turns what a transient bench writes into figures.

The kit's sg13_hv subcircuits compute the junction areas and perimeters (as, ad, ps, pd) from w and ng when none is given, which was checked at tt by printing them (0.34 pm² of source area for w = 1 um). No leaf cell overrides them.
