# Design failures

Each entry gives what was seen, its cause and the fix. Figures come from schematic runs with `signoff sim`.

## OTA

**Spurious operating point in the DC bench.** The operating point converged with inm at 76 kV. An unbounded current-controlled source of 1e10 ohm let Newton settle on a nonphysical point of the PSP model. The bench now sets inm through a bounded source, 0.3·tanh(3e9·i), behind a 1 F filter.

**Current sources and sinks in triode.** The folding nodes sat at 3.15 V, leaving 0.15 V across the PMOS sources, and the sinks at 0.08 V. The cascode-bias diodes were too wide (1.2u/1u). Longer diodes (PMOS 2u/2u, NMOS 1.25u/4u) fixed it at every corner.

**gm above 110 uS when cold.** A 16u/1u input pair gave 82 to 122 uS. The pair sat near weak inversion, where gm/Id goes as 1/T at a fixed bias current. A 20u/2u pair in moderate inversion gives 66 to 100 uS.

**Output error at the top of the range at ff_cold.** The error reached 0.158 mV at 0.8·vs although every gds stayed small. Impact ionisation in the HV NMOS cascode above 2 V of Vds draws substrate current that gds does not show, and it is strongest when cold. Halving the output-branch current to 2.7 uA and drawing the NMOS cascode at L = 2u gives 0.083 mV.

## Output buffer

**Offset of -50 mV at the bottom of the input range.** The bottom mirror (W = 4u) was in triode at 0.11 V. It was widened to 10u, the NMOS cascodes to 4u, and the vcn diode lengthened to 5u. The offset is now -0.8 mV there.

**Summing branch starved.** It carried 5.2 uA instead of 7.5 uA because vcp sat at 2.04 V and put the summing sources in triode. The vcp diode was lengthened from 2u to 4u.

**Quiescent current moving from 21 to 66 uA over the input range.** The branch current jumps by half the NMOS tail when the NMOS pair turns off. Two steering devices (gate vcn) now take that tail into the summing nodes.

**Recovery from the pad kick above 300 ns.** At the ends of the input range only one input pair conducts, so the unity-gain frequency halves (2.3 against 4.6 MHz at tt). Smaller Miller capacitors do not help, because the 40 pF case sets the phase margin. This is still open: a constant-gm input stage is the next step. The loop does not depend on it at tt, where Vout has settled by the end of z.

## Switch network

**Level shifter did not come up in the reset state.** With vdd_logic at 0 V the output settled at 0.82 V. The power-up pull on one latch node left the other floating. Weak cross-coupled NMOS keepers fixed it.

**Bias kicks on ibias.** The current-starved mirrors kicked the shared bias net at every edge and stopped a run with a time step too small on ibias. The delay stages now mirror from a filtered copy of ibias (cell delay_bias).

**rhigh in the bias filter.** The operating point failed at ss_cold with a kit rhigh in the filter. A PMOS 0.3u/10u resistor replaced it.

**zp held for 94 ns.** The hold and settle delays had capacitors that were too large, so si came 119 ns after sl. They were reduced (hold 2.5u by 2.5u, settle 2u by 1u).

**Starved nodes beyond the rails.** The high-impedance nodes of the current-starved stages are kicked by Miller coupling to 3.92 V at vs = 3.6 V, and the level-shifter latch nodes to -0.2 V. This is still open: weak keepers on those nodes are the planned fix.

## Loop and benches

**Floating stack nodes pumped beyond the rails.** The node between the two series NMOS of the three-input NAND that makes zp climbed cycle after cycle to 10.5 V on a 3.3 V supply, and others went to -0.47 V. With both devices off the node had no DC path, so gate coupling and the junction diode worked as a charge pump. A minimum device now ties each stack node to the gate output while the device below it is off (sw_nand2, sw_nand3, delay_gate).

**Time step too small in the ordering stages (open).** The loop stops with "timestep too small" a few nanoseconds after a clock edge, at a different cycle in every run, with about 1300 Newton iterations at the last time point, so Newton fails at any step size. The operating point fails at ss_cold. Each dump taken at the failure shows a current-starved ramp of the switch network passing the threshold of the driver that it feeds (zx into the z pad driver, sx into the s pad driver, zcx into the zc driver, the hold ramp into its driver). These were tried and only moved the failure:

| Change | Result |
|---|---|
| gear or trapezoidal, reltol 1e-3 to 1e-4, abstol, vntol, gmin, rshunt, cshunt, itl4, bypass, KLU | fails at another cycle, or 9 to 18 s of CPU per us |
| linear sensor, ideal buffer, ideal resistors for rhigh, supply decoupling | fails |
| MIM in place of MOS capacitors, larger ramp capacitance with more current, mirror and switch swapped | fails later in the run |
| long-channel receivers after each ramp | the switch network alone runs at ff_cold, but the operating point of the loop fails |
| ideal bias on the starved mirrors, ideal level-shifter outputs | fails |
| ideal gate drive of the nine switches | runs at tt and ff_cold (-0.37 and -0.31 mV at x = 0.4) |

So the analog path and the phase generator converge and the ordering stages do not. A diagnostic copy of the kit's HV model with impact ionisation switched off made the switch network alone run at ff_cold, but not the loop at tt, so that is not the whole cause. Slow ramps into the same HV inverters converge in a deck of their own. The loop bench and the short tt benches use backward Euler (gear, maxord=1), which runs at tt and ss_hot at about 18 s of CPU per us of loop time. The longer benches use the trapezoidal method at about 4 s per us and run where it converges. The rows that do not run are listed in signoff/pending. The next step is a redesign of the ordering stages with no current-starved node driving a gate directly.

**Simulation rate.** A .tran step of 2 ns caps the internal step and gave more than 8 s of CPU per us of loop time. A 10 ns step lets the edges refine the step where needed and gives about 3 to 4 s per us with the trapezoidal method. Backward Euler, which the loop bench needs, costs about 18 s per us, so the rate of 3 s per us is not met.

**Noise bench read the total noise as a power.** The first noise run gave 7 mV on C3. `onoise_total` in ngspice is already in volts rms, and the bench took its square root a second time.

**Reset bench measured nothing.** The first whole run gave no reset_field figure at tt and ss_hot although the transient finished. ngspice read `v(pad_a, vout)` in a `meas ... find` as a WHEN clause because of the space. The measures now read `v(pad_a,vout)`.
