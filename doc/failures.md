# Design failures

Each entry gives what was seen, its cause and the fix. Figures come from schematic runs with `signoff sim`.

## OTA

**Spurious operating point in the DC bench.** The operating point converged with inm at 76 kV. An unbounded current-controlled source of 1e10 ohm let Newton settle on a nonphysical point of the PSP model. The bench now sets inm through a bounded source, 0.3·tanh(3e9·i), behind a 1 F filter.

**Current sources and sinks in triode.** The folding nodes sat at 3.15 V, leaving 0.15 V across the PMOS sources, and the sinks at 0.08 V. The cascode-bias diodes were too wide (1.2u/1u). Longer diodes (PMOS 2u/2u, NMOS 1.25u/4u) fixed it at every corner.

**gm above 110 uS when cold.** A 16u/1u input pair gave 82 to 122 uS. The pair sat near weak inversion, where gm/Id goes as 1/T at a fixed bias current. A 20u/2u pair in moderate inversion gives 66 to 100 uS.

**Output error at the top of the range at ff_cold.** The error reached 0.158 mV at 0.8·vs although every gds stayed small. Impact ionisation in the HV NMOS cascode above 2 V of Vds draws substrate current that gds does not show, and it is strongest when cold. Halving the output-branch current to 2.7 uA and drawing the NMOS cascode at L = 2u gives 0.083 mV.

**PMOS sources at the edge of triode.** The sources MSRCP and MSRCM (32u/2u) had between 17 mV less and 1 mV more Vds than their Vdsat over the output range, and ota_output_error read 0.123 mV at ff_cold with no mismatch drawn. Their Vds is the Vsg of the cascode bias diode MBIASPC less the Vsg of the cascodes, and MBIASPC had been widened to leave the cascodes room at 0.9 of vs (Model, wide INL at ss_hot). The sources are now 64u/2u with a 20u/2u bias diode MBIASP, which keeps their current and lowers their Vdsat. The PMOS cascodes are 32u/1u, which lowers their Vsg, so the sources get more Vds and the cascodes more room above the output. With MBIASPC still at 4u/2u this left 43 to 52 mV in a sweep of the schematic, and MBIASPC at 3.5u/2u gives 57 to 66 mV. The narrower diode gives back part of the headroom that was gained for the wide INL, but the wider cascodes more than return it. At ss_hot the OTA's input error at 0.9 of vs is -0.24 mV against -0.62 mV before, and inl_wide_pct fell from 0.043 % to 0.015 % (`signoff sim signoff/laurel.toml model --corner ss_hot` on commit 5c5b7aa).

benches/ota_dc.spice prints the smallest margin as source_margin_mv, over an output of 0.1 to 0.9 of vs and an input common mode of VR and VR ± 0.4 V. The extracted OTA has other device names, so the bench holds a kit device of the sources' size at the voltages of the nets bias_p, fold_p and fold_m and reads its vdss. On the schematic this reads the same as the sources' own vdss. The figures below are from `signoff run signoff/ota.toml` on commit 5c5b7aa (extracted layout) and from the same bench, with its probes at 32u, on the schematic of commit f27d60a. A DC run gives the same figures on the schematic and on the extracted layout.

| Corner | source_margin_mv, before | source_margin_mv, now | out_error_mv, before | out_error_mv, now |
|---|---|---|---|---|
| tt | -4.9 | 65.9 | 0.080 | 0.037 |
| ss_cold | -1.7 | 62.2 | 0.061 | 0.022 |
| ss_hot | -17.1 | 56.8 | 0.072 | 0.021 |
| ff_cold | 0.7 | 64.8 | 0.123 | 0.081 |

In 16 mismatch samples at tt (`signoff sim signoff/laurel.toml ota_dc --corner tt --samples 16` on commit 42642ad) the output error stays between 0.029 and 0.042 mV and the margin between 54.9 and 66.5 mV. The same 16 samples at the other corners, which the row does not judge, keep the error within 0.093 mV (ff_cold) and the margin above 49.5 mV (ss_hot). Each probe draws its own mismatch, and in three samples at tt on the schematic its margin differed from that of the device it stands for by less than 0.3 mV.

## Output buffer

**Offset of -50 mV at the bottom of the input range.** The bottom mirror (W = 4u) was in triode at 0.11 V. It was widened to 10u, the NMOS cascodes to 4u, and the vcn diode lengthened to 5u. The offset is now -0.8 mV there.

**Summing branch starved.** It carried 5.2 uA instead of 7.5 uA because vcp sat at 2.04 V and put the summing sources in triode. The vcp diode was lengthened from 2u to 4u.

**Quiescent current moving from 21 to 66 uA over the input range.** The branch current jumps by half the NMOS tail when the NMOS pair turns off. Two steering devices (gate vcn) now take that tail into the summing nodes.

**Recovery from the pad kick above 300 ns.** At the ends of the input range only one input pair conducts, so the unity-gain frequency halves (2.3 against 4.6 MHz at tt). Smaller Miller capacitors do not help, because the 40 pF case sets the phase margin. The 300 ns was the first cut's own aim. Cc samples Vout 985 ns after the kick, so the row buffer_recovery holds the recovery to 0.1 mV within 800 ns, which the buffer meets at every corner (500 ns worst, at ss_hot), and a constant-gm input stage was not needed.

## Switch network

**Level shifter did not come up in the reset state.** With vdd_logic at 0 V the output settled at 0.82 V. The power-up pull on one latch node left the other floating. Weak cross-coupled NMOS keepers fixed it.

**First-cut ordering stages (replaced).** The first cut ordered the phases with current-starved delay stages fed from a filtered copy of ibias. They kicked the bias net, drove slow ramps into gates, pushed their starved nodes to 3.92 V at vs = 3.6 V and stopped ngspice at two corners. The clock-edge timing replaced them with static interlocks that read the gate nets, so none of these stages is left.

**Break-before-make gaps of 0.24 ns.** The first run of the interlocks at tt gave gaps of 0.24 to 0.46 ns, because an interlock gate and a driver take only a few hundred picoseconds. The first stage of every gate driver is now drawn at L = 1u and loaded with cap_cmim. With 60 fF the gaps were 1.1 to 2.9 ns over the corners, and with the 30 fF of cshunt on every node as well, the i to a edge took 27.6 ns at ss_hot against 30 ns. The load is now 30 fF.

**Stack ties drove their drains above vs (fixed).** The PMOS ties that held each NMOS stack node to the gate output put a p+ drain on the stack node. Channel charge from the stack kicked that node up to 0.73 V above vs (off_za and the NAND4 stack in a run of the switch network alone), the drain junction to the n-well conducted, and ngspice stopped with a time step too small on node vs. Every stack node is now discharged to its rail once a cycle by the logic itself, so the ties were removed, and the run of the switch network alone went through.

**Stack nodes kicked beyond the rails.** Without ties, a stack node that is isolated when a device next to it opens takes half of that device's channel charge. The NMOS stacks of the interlock gates went to -0.83 V and the PMOS mid nodes to vs + 0.38 V (loop bench at tt). Each stack is now ordered so that the input that falls first in the cycle sits next to vss (and, in the AND-OR gates, the PMOS pair that rises first sits next to vs). A node left floating then sits near the gate's output, and the later kicks cannot take it beyond a rail. The largest excursion at tt fell to 0.10 V, at the latch node of the B level shifter. Keepers of 0.6u/1u in place of 0.3u/1u took it to 0.08 V, and the level shifters still switch at ss_cold with a 1.08 V input (1.38 ns falling delay).

**Loop gain below 0.2 with the strays present.** With C4 = 32.5 pF the step bench gave k = 0.15 at ss_hot, 0.19 at ss_cold and 0.20 at tt with both strays at maximum. Four 60 um units (21.6 pF) gave only 0.198 at ss_hot, because k does not scale exactly with 1/C4 while the OTA slews in the first samples. C4 is now three 60 um units and one 40 um unit (18.6 pF).

**Power-up state lost with ibias late (open).** The sequencing run with ibias arriving 50 us after vs, together with vdd_logic, gave gap A 2.39 to 2.63 V and up to 2.4 mA from vs before the bias came up, and ngspice stopped at 4.9 us at ff_cold (Runs outside CI, commit 6f3687a). The level shifters' pull into sub-phase a is a mirror of ibias, so with no bias only the symmetric keepers decide their state, and the pads can sit at vs and vss. A pull that needs no bias, for example a long-channel device from vs on the side that must come up high, is the next step, and it changes two drawn cells. The case stands in the pending list.

## Loop and benches

**Time step too small after clock edges.** The loop stopped with "timestep too small, trouble with node vs" a fraction of a nanosecond after a clock edge, at a different edge in every run. The causes were found one at a time by replacing parts of the loop with ideal stand-ins in copies of the deck (each run below is the loop bench, 26.1 us):

| Change | Result |
|---|---|
| all kit resistors and capacitors as ideal R and C | fails |
| ideal inverter in place of the level shifters' 1.2 V input inverter | runs (switch network alone) |
| phase generator replaced by ideal A and B sources, 1 ns or 30 ps edges | runs at tt, ss_cold and ff_cold, 1.6 to 2.0 s of CPU per us |
| stack ties removed | the switch network alone runs |
| sg13g2_tiehi removed from the phase generator (its inner nodes float) | tt runs |
| kit flip-flops replaced by cross-coupled kit NAND gates | tt, ss_cold and ss_hot run, ff_cold fails |
| reltol 5e-4, trtol 1 or 3, abstol 1e-9, trapezoidal, backward Euler | fails at one corner or more, or costs 4.0 to 8.5 s per us |
| cshunt 1e-17 or 1e-16 | fails |
| cshunt 1e-15 | runs at tt, ss_hot and ff_cold, fails at ss_cold |
| cshunt 1e-14 | the loop runs at every corner, the step and start-up benches stop at ff_cold |
| wire loads of 20 fF on a, b, clk and rst_n alone, with cshunt 1e-14 | the step bench still stops at ff_cold |
| cshunt 3e-14 | the step bench runs at ff_cold |

The failing point is always a clock edge, and the node that ngspice names is the supply that carries the most devices (vs, or vdd_logic once vs is driven without its 1 ohm). Newton fails at any step, which points to device charges that are too coarse for the smallest steps rather than to one circuit node. The benches run with method=gear, reltol=1e-3 and cshunt=3e-14, which puts 30 fF from every node to ground, inside the kit's devices too. It stands for the wire load of every net, which the schematic has no other estimate for, and it slows every gate of the switch network, so the gaps and edge times in the README include it. The root cause is not known.

**Preset of H lost at power-up.** An .ic on H (and on the inner node of each C4 unit) read 1.30 V instead of 2.31 V at 1 us. While vs ramps from zero, the drain junction of the PMOS in SH is forward biased and discharges C4. Each bench now holds H and M at their presets through a bench switch that opens at 1.4 us, 200 ns before reset is released, while SH is open.

| Change | Result |
|---|---|
| gear or trapezoidal, reltol 1e-3 to 1e-4, abstol, vntol, gmin, rshunt, cshunt, itl4, bypass, KLU | fails at another cycle, or 9 to 18 s of CPU per us |
| linear sensor, ideal buffer, ideal resistors for rhigh, supply decoupling | fails |
| MIM in place of MOS capacitors, larger ramp capacitance with more current, mirror and switch swapped | fails later in the run |
| long-channel receivers after each ramp | the switch network alone runs at ff_cold, but the operating point of the loop fails |
| ideal bias on the starved mirrors, ideal level-shifter outputs | fails |
| ideal gate drive of the nine switches | runs at tt and ff_cold (-0.37 and -0.31 mV at x = 0.4) |

So the analog path and the phase generator converge and the ordering stages do not. A diagnostic copy of the kit's HV model with impact ionisation switched off made the switch network alone run at ff_cold, but not the loop at tt, so that is not the whole cause. Slow ramps into the same HV inverters converge in a deck of their own. The loop bench and the short tt benches use backward Euler (gear, maxord=1), which runs at tt and ss_hot at about 18 s of CPU per us of loop time. The longer benches use the trapezoidal method at about 4 s per us and run where it converges. The rows that do not run are listed in signoff/pending. The next step is a redesign of the ordering stages with no current-starved node driving a gate directly.

**Noise bench read the total noise as a power.** The first noise run gave 7 mV on C3. `onoise_total` in ngspice is already in volts rms, and the bench took its square root a second time.

**Reset bench measured nothing.** The first whole run gave no reset_field figure at tt and ss_hot although the transient finished. ngspice read `v(pad_a, vout)` in a `meas ... find` as a WHEN clause because of the space. The measures now read `v(pad_a,vout)`.

**Drift bench ran every temperature at 27 C.** The first run gave the same offset to every digit at -40, 27 and 125 C. The bench set the temperature and then called reset, which restores the deck's own temperature. The temperature is now set after reset.

**Start-up read the simulator's noise as non-convergence.** The start-up bench failed its static reader at tt with a last step of -1.54 uV after -1.05 uV. Over the last 14 samples the steps scatter between -6 and +9 uV, which is the numerical noise of ngspice at reltol 1e-3 once the loop has settled. Steps below 20 uV now count as settled, which is 1 % of the smallest static budget (the 1.65 mV of the INL row).

**Reset bench measured nothing after the save list.** With the transient benches saving only the listed nets, `meas ... find v(pad_a,vout)` had no vector to read. The bench now measures each net and takes the difference.

**First samples off by 100 mV at ff_cold.** At ff_cold one linearity point did not converge in 12 samples (steps of -56 and -58 uV), because the first sample was off by 100 mV and the error then decayed in two modes. The VR divider lags the supply ramp by about a microsecond when cold, so Cc stored Vout minus a VR that was still 50 mV low when the first sub-phase c began. The benches now preset VR with H and M.

**Clock-loss timer stopped ngspice at ff_cold.** In the freeze bench at ff_cold, ngspice stopped with a time step too small at 11.5 us, where the timer's ramp crosses the threshold of its detector. A pull-up from forceb onto the ramp now latches the detector once it starts to switch, and the reset device overpowers it when A returns (a standalone run at ff_cold and ss_hot brings the ramp back below 4 mV and force to zero within 1 us). At 0.3u/1u the pull-up only moved the stop to 11.3 us. At 1u/0.45u it snaps the ramp to vs within a few ns, and with reltol 1e-4 in the freeze bench the cases of the clock stopped low in i and of the lost logic rail run at ff_cold. With the clock stopped high in c it still stops at 11.1 us. The variants below were each run once on a copy of the ff_cold deck with the clock stopped low in i. Every one that stops does so between 11.11 and 11.29 us, while force is still below 0.2 V, with ngspice naming node vs. They pass or fail with no pattern that points to one device, so the stop is taken as numerical. On commit 6f3687a, with both gate nets read and the cells of the present OTA and buffer, the same bench ran all three cases at ff_cold (4.27 us each, Runs outside CI), and the case left the pending list.

| Variant | Result at ff_cold |
|---|---|
| reltol 1e-4 | runs |
| gmin 1e-10 | ran in one copy, stopped in the bench |
| vntol 1e-5 and abstol 1e-11 | stops |
| backward Euler (maxord 1), or trapezoidal | stops |
| 1 mOhm supply resistance | stops, still at node vs |
| impact ionisation off in a diagnostic copy of the HV model | stops |
| ideal 2 MOhm resistor for the ramp | runs |
| PMOS mirror of ibias for the ramp | stops at the same state |
| inputs of the decode NOR swapped | stops |
| two more inverters after the detector | stops |
| force input of the decode NOR tied low | runs, but then the timer cannot act |

**Period-two oscillation at ff_cold without strays.** With the OTA and the switch array extracted, the step bench at ff_cold with no strays ended in a limit cycle of ±27 mV at Vout that alternated every sample, and the start-up bench (also without strays) in one of ±146 mV. VR alternated between 1.809 and 1.791 V with it. SR returns the step of P in phase s to VR each cycle, and VR had only the 3 pF of the OTA's filter behind a 71 kOhm divider, so about half of that step stayed on VR into the next autozero, which moved M and with it the next integration. With the strays on N the step of P is smaller and the loop settled. C_VR of 16.2 pF (three 60 um units in the caps cell) now sits on VR.

**Static figures read against a dipped supply.** The skew run showed that the loop benches compared Vout at the end-of-i sample, which is taken where si starts to fall about 6 ns after the clock edge, with vs at that same instant. The switch network then draws its edge current through the 1 Ohm of the bench supply, so vs is about 0.35 mV low while Vout still holds, and every static figure read about 0.23 mV high at tt and x = 0.4. The reader now takes vs 50 ns ahead of the sample, and a unit test puts a 20 ns dip after each clock edge.

**Bench sensor read each gap 30 fF high.** cshunt puts its 30 fF on every node, and in the bench sensor that included the 1 pF reference capacitor that carries each gap's charge, so each gap was 1.03 pF and a sensor with unequal gaps would read off its ratio by a few mV. The reference is now 1 F, with its voltage scaled by C0 to match. The bench sensor_charge steps each gap alone by 1 V with unequal C0 (1 pF and 1.5 pF) at x = -0.5 and 0.5. The former sensor read 2.06 pF against 2 pF at x = 0.5, and the present one reads every gap within 5e-6 % of C0/(1 ∓ x) with cshunt at 30 fF or at 0.

**Gaps of the interlocks shrink with a smaller cshunt.** With the sensor fixed, the loop bench was run with cshunt at 10 fF in place of 30 fF on a copy of commit 039189f (`signoff sim signoff/laurel.toml loop`, every drawn cell extracted, both gate nets of every switch read). Both corners converged at about the same CPU rate (3.6 s per us at tt).

| Figure | tt, 30 fF | tt, 10 fF | ff_cold, 30 fF | ff_cold, 10 fF |
|---|---|---|---|---|
| vm_error_mv | -0.228 | -0.002 | 0.067 | 0.170 |
| min_gap_ns (switch_gap, at least 1 ns) | 1.94 | 1.10 | 1.30 | 0.75, missed |
| edge_ns | 16.8 | 9.9 | 11.5 | 6.8 |
| pulse_ns | 485.8 | 491.7 | 490.3 | 494.3 |
| rail_excess_v (at most 0.1 V) | 0.054 | 0.083 | 0.055 | 0.105, missed |
| vmax_device_v | 3.343 | 3.383 | 3.655 | 3.705 |

The 30 fF stands for the wiring between the cells, which is not drawn yet, but it also lands on every node inside the extracted cells, where the extraction already holds the wiring, and it slows every gate. The interlock gaps at ff_cold therefore rest on it. The gaps are held at 30 fF in CI, where the loop converges at every corner, and the 10 fF figures stay open in the pending list until the interlocks have margin without it.

**Static point still moving at ss_hot.** To see whether the static benches could run shorter, the loop bench was run at ss_hot and ss_cold on a copy of commit 039189f that kept its raw file, and the static error was read as the geometric limit of the samples up to each time. At ss_cold it reads -307.7, -303.1, -299.4, -290.1 and -272.6 uV with the samples up to 14, 18, 20, 22 and 26 us, and at ss_hot -1515, -1486, -1467, -1450 and -1414 uV. The limit of the last three samples removes the loop's own mode, but a slower one is left, about 8 uV per us at the end of the run at ss_hot, so the static figures at ss_hot carry about 0.1 mV of it and the runs were not shortened. Its source was not traced.

**Pads beyond the rails at start-up, unseen by the rail reader.** The rail excess was read only on the nets inside the switch network's subcircuit, so the pads, N and Vout, which are nets of the top level, were left out, although the switches touch them. Read on every net that a switch-network device touches (but not the rails, nor ibias, which the bench's 10 uA source pulls 0.28 V below vss while vs ramps), the loop bench still gives 0.055 V at ff_cold, at the latch of the B level shifter. The start-up bench, with the stray-free sensor and C4 starting at a rail, gives pad_b 0.177 V below vss at ff_cold and 0.133 V at ss_cold (`signoff sim signoff/laurel.toml startup` with the reader of commit dd645cf, and 0.148 and 0.121 V at tt and ss_hot in the CI run of commit 2323841), at an i to a edge while Vout is still far from its final value, and 3.776 V across the SBO dummy at ff_cold. That is case R12 of the design review, which the order of the pad switches and SC reduced but did not remove. The row rail_excess judges the loop bench, so the start-up figure stands in the pending list.

## Noise and stability benches

**Noise bench ran each OTA at a third of its current.** The noise bench held three copies of the OTA on one ibias node fed by one 10 uA source, so the three bias diodes shared it. At tt the bench read gm = 36.4 uS, where the model bench reads 78.1 uS, and the estimate's loop gain was 0.18, where the step bench measures 0.35. The row noise therefore judged an OTA that is not delivered. With `signoff sim signoff/laurel.toml noise` on commit f27d60a (schematic, OTA extracted) the old estimate read as follows, the same as the datasheet's figures from commit 9fc74f5. Each term is the in-band share at Vout.

| Term, old estimate | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| OTA noise and kT/C on C3, 2 kOhm for SZ | 16.3 uV | 13.7 uV | 18.3 uV | 15.2 uV |
| OTA during integration (61.1, 53.6, 73.6, 51.9 nV/rtHz) | 20.4 uV | 17.9 uV | 24.6 uV | 17.4 uV |
| kT/C on P when SR opens | 10.5 uV | 9.3 uV | 12.1 uV | 9.3 uV |
| kT/C on N when SC opens | 6.5 uV | 5.7 uV | 7.5 uV | 5.7 uV |
| kT/C on C4 over the loop gain (0.182, 0.204, 0.139, 0.225) | 5.2 uV | 4.1 uV | 7.8 uV | 3.7 uV |
| noise_uv | 29.4 uV | 25.3 uV | 34.7 uV | 25.8 uV |

The estimate also left out the buffer and the VR divider, and loaded the OTA with an ideal 2 kOhm and 10 pF. Each OTA copy now has its own 10 uA source with 10 MOhm beside it, shared with the buffer of its copy as in the top level. The bench holds the loop in sub-phase a and in sub-phase i with the extracted switch array, the caps cell, the buffer, the bench sensor and the wire loads of the top level. The OTA's noise sampled onto C3 hardly changed with the current (45 uV at the input against 45 uV before, since it goes as kT/C3 times the OTA's excess noise factor), while its white density during integration fell to 37 nV/rtHz at tt. The buffer's term, which was missing, makes up most of that difference.

**Buffer and VR divider missing from the noise estimate.** The buffer is inside the loop, but only its 1/f noise cancels. The pads and N follow Vout in phase z, and the charge that N carries into phase s is set by the pads when SC opens, so the buffer's noise there reaches Vout as an error of Vout itself, with a gain of one. Vout is read again at the end of i, 1 us later, so the estimate takes the change of the buffer's noise between the two samples, from its spectrum at pad A in sub-phase a and at Vout with the output load in sub-phase i. N's own spectrum gives a smaller figure (buffer_at_n_uv) because SC filters it. The VR divider reaches P through SR, but the follower has put VR on C3 500 ns before SR opens, so only the change of VR over that interval counts (vr_sampled_uv gives the whole sampled noise for comparison). The kit's rhigh resistors make noise, and their thermal density at 10 Hz equals sqrt(4kT R) of the 156 kOhm behind VR at tt to four digits (vr_thermal_ratio), and the estimate fails outside 0.5 to 2 of it. The switch kT/C terms are computed from the capacitances, because the kit gives a fully-on switch device negative thermal noise. The MIM capacitances are scaled to C4 as measured at the corner (1.10 at ss_cold and ss_hot, 0.90 at ff_cold). With `signoff sim signoff/laurel.toml noise` on commit 5a76cd9:

| Term at Vout, in band | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ota_autozero_uv, OTA noise sampled on C3 | 15.0 uV | 13.4 uV | 17.1 uV | 13.7 uV |
| ota_integration_uv (37.2, 31.7, 46.4, 31.9 nV/rtHz) | 12.4 uV | 10.9 uV | 15.9 uV | 10.4 uV |
| c3_ktc_uv, SZ onto C3 | 6.7 uV | 5.8 uV | 7.6 uV | 6.1 uV |
| p_ktc_uv, SR onto P | 10.5 uV | 9.1 uV | 11.9 uV | 9.5 uV |
| n_ktc_uv, SC onto N | 6.5 uV | 5.8 uV | 7.6 uV | 5.6 uV |
| vr_divider_uv | 2.2 uV | 1.5 uV | 2.3 uV | 2.3 uV |
| buffer_uv | 15.6 uV | 15.6 uV | 19.0 uV | 13.9 uV |
| c4_ktc_uv (loop gain 0.385, 0.365, 0.270, 0.518) | 2.4 uV | 2.2 uV | 3.8 uV | 1.7 uV |
| pads_ktc_uv, SAO and SBO | 1.8 uV | 1.6 uV | 2.1 uV | 1.6 uV |
| noise_uv | 28.9 uV | 26.4 uV | 34.4 uV | 25.6 uV |

**Stability benches on ideal loads.** ota_ac closed the autozero loop through an ideal 2 kOhm onto an ideal 10 pF, and buffer_ac loaded its phase-z case with 1 kOhm and 12 pF. The OTA now drives SZ of the extracted switch array onto C3 of the caps cell, with every switch in its sub-phase a state and the buffer, sensor and caps on the other nodes. With `signoff sim signoff/laurel.toml ota_ac` on commits f27d60a and bff47f1, its phase margin moved from 86.8, 86.9, 86.9 and 86.7 degrees to 86.7, 87.1, 87.1 and 86.3 degrees at tt, ss_cold, ss_hot and ff_cold, with the OTA and the switch array extracted and the buffer and caps as schematics. The buffer now drives the pad switches and SC of the switch array, the bench sensor at x = 0 and the caps cell in sub-phase a, and the output load alone with the array in sub-phase c. In `signoff sim signoff/laurel.toml buffer_ac` on the same commits, the worst case moved from the output load alone to sub-phase a with the strays at maximum (40 pF, input at mid supply), and its margin from 70.3, 79.7, 72.6 and 66.3 degrees to 66.5, 75.4, 69.5 and 61.8 degrees. Without strays the margin is 2 to 3 degrees larger. The planted Miller fault gives 12.1 degrees at tt on the new bench.

**Buffer margin below 60 degrees at two crossings.** With the real phase-z load, `signoff sim signoff/crossings.toml buffer_ac` on commit 8451ba5 gave 75.4, 59.8, 61.1, 59.8 and 77.1 degrees at ss_cold, ff_hot_low, ss_cold_bcs, ss_hot_bcs and ff_cold_wcs, each worst at 40 pF with the input at mid supply and the strays at maximum. With the ideal load the same crossings had given 62.2, 64.3 and 62.0 degrees at ff_hot_low, ss_cold_bcs and ss_hot_bcs (Runs outside CI). At bcs the Miller capacitors are about 10 % smaller, and the pads, N and C_att behind the switches take another 3 to 5 degrees. The Miller capacitors are now 21 by 21 um in place of 20 by 20 um, which gives 62.0 and 62.1 degrees at ff_hot_low and ss_hot_bcs (`signoff sim runs/crossings.toml buffer_ac`), 64.7 degrees at ff_cold, and 500 ns of buffer_recovery at ss_hot against 800 ns. The crossings are kept as the rows of that configuration. ota_ac stays between 86.3 and 87.1 degrees at the same crossings.

**Buffer phase margin read a turn too high.** The first run of the new buffer bench gave 457 degrees at ss_cold in sub-phase c. The presets that hold H, N, P and M through 1 GOhm put poles near 10 Hz, where the loop phase passed 180 degrees upwards, so the continuous phase gained a turn. The margin is now taken modulo 360 degrees, in (-180, 180].

## Simulation rate

**Loop bench at 3 to 4.4 s of CPU per us.** CI took 32 minutes on 8 cores, and the loop bench alone at tt cost 3.7 to 4.4 s per us depending on the load of the machine. Each part was measured by removing it from a copy of the tt deck that `signoff sim signoff/laurel.toml loop --corner tt` wrote on commit f27d60a (schematic caps and buffer, every drawn cell extracted), one at a time, with runs compared only within one sitting. Rates vary by a fifth between sittings, so each share below is against a run of the unchanged deck made beside it.

| Change to the loop deck at tt | CPU of the 26.1 us run | Share |
|---|---|---|
| none (phase generator as 15 kit cells) | 78.0 s, and 96.4 s in another sitting | |
| phase generator co-simulated (below) | 67.6 s | 13 % |
| phase generator as ideal A and B sources through the same output resistance | 67.3 s | 13 % |
| the same, and both level shifters as ideal sources at vs | 56.4 s | 14 % more |
| clock-loss timer removed, force tied off | 81.0 s against 78.0 s | none found |
| only vout and vs saved, not the 109 nets of build/saves.spice | 99.8 s against 96.4 s | none |
| .tran step of 50 ns in place of 10 ns (co-simulated) | 61.8 s against 67.6 s | 9 %, but vm_error_mv moved by 120 uV |
| `.option klu` (co-simulated) | 70.9 s against 67.6 s | none, 5 % slower |
| XSPICE devices present and trtol left at ngspice's forced 1 | 5.93 against 3.20 s per us | 85 % slower |

The 10 ns step stays, because ngspice caps its internal step at it and the static figure depends on that. The kit transistors of the phase generator now cost about an eighth of the loop, not the third that the first cut's flip-flops cost, and the rest is the switch network, its level shifters and the analog blocks.

**Co-simulated phase generator.** The benches that read only static figures run the phase generator as its gate netlist in Icarus through ngspice's d_cosim (spice/phasegen_cosim.spice, built by `make phasegen` from the Yosys netlist with the kit's zero-delay cell models). clk and rst_n enter through adc bridges at half of vdd_logic, and A and B leave through switches to vdd_logic and vss, so they follow the logic rail as it ramps. The delay of 0.55 ns and the switches' on resistances (A 4.2 and 6.8 kOhm, B 4.5 and 4.5 kOhm, up and down) were set so that A and B match the kit cells in the loop bench at tt: the 10-90 % edges of A are 0.36 and 0.60 ns against 0.39 and 0.63 ns, those of B 0.38 and 0.40 ns against 0.43 and 0.42 ns, and the delays from clk are within 0.3 ns. The d_cosim port order is not kept, so the wrapper takes one input and one output vector, and the first node of a vector is its top bit. With the kit's cells given Liberty delays inside Icarus, ngspice stopped with "time reversal" errors from the Icarus shim at start-up, so the cells keep their zero-delay models and d_cosim carries the whole delay. ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is present, so every co-simulated bench sets xtrtol=10 (control variable) to keep the deck's trtol.

Both views of the loop bench were run from copies of the decks that `signoff sim signoff/laurel.toml loop` wrote on commit 3536e59 with logic_cosim=1 in benches/loop.spice, once as written and once with logic_cosim=0 (the kit-cell figures at tt are those of commit f27d60a to every digit):

| Figure | tt, kit cells | tt, co-simulated | ff_cold, kit cells | ff_cold, co-simulated |
|---|---|---|---|---|
| vm_error_mv | -0.2293 | -0.2590 | 0.0608 | 0.0639 |
| min_gap_ns | 2.730 | 2.765 | 1.867 | 1.873 |
| gaps, each of the ten | 2.730 to 3.355 | 2.765 to 3.355, each within 0.05 ns | 1.867 to 2.312 | 1.873 to 2.330, each within 0.03 ns |
| edge_ns | 16.243 | 16.224 | 11.158 | 11.140 |
| pulse_ns | 485.83 | 485.48 | 490.26 | 490.09 |
| overlap_ns, pad_overlap_ns | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| vmax_device_v | 3.3433 | 3.3414 | 3.6551 | 3.6472 |
| rail_excess_v | 0.0535 (z, 0.30 us) | 0.0416 (B shifter latch, 10.5 us) | 0.0554 (B shifter latch, 2.50 us) | 0.0475 (B shifter latch, 16.5 us) |
| cpu_s_per_us, runs side by side | 2.99 | 2.59 | 3.15 | 2.77 |

Vout at x = 0.4 moves by 30 uV at tt and 3 uV at ff_cold, about the 33 uV by which trtol 10 against 7 moves it. Ideal A and B sources move it by the same 37 uV at tt. The linearity and step benches were not run both ways. The rail excess and device voltage do not follow. The kit cells leave A low until vdd_logic passes about 0.3 V at power-up, which sets the kick on z at 0.30 us, and at ff_cold the first rise of B after reset kicks the B shifter's latch harder than the co-simulated edge does. The loop bench therefore keeps the kit cells, because the rows switch_gap, switch_edge, switch_pulse, switch_overlap, rail_excess and function are read from it, and so do the model bench's transistor loop, supply, reset and the runs outside CI. The offset, drift, linearity, step and start-up benches were to run co-simulated, which is about 89 % of the loop time of a whole run.


**Co-simulation cannot run twice in one ngspice session.** The drift bench runs three transients in one deck (alterparam and reset for each temperature), and with the co-simulated phase generator its second run printed "This VVP simulation has already run and can not be reused" and mismatched port counts, so the bench gave no figure. Icarus is loaded into ngspice once and its simulation cannot be restarted, and the drift, linearity, step and start-up decks each run two to seven transients. The same gate netlist is now written as XSPICE digital gates (d_nand and d_inverter, 0.2 ns each, build/cells/phasegen_digital.spice from scripts/logic_xspice.py), with the same input bridges, output switches and pin loads, and the parameter is logic_digital. clk reaches A through two gates and B through three. Both views of the loop bench at tt, run side by side on commit b6c8f0a (`signoff sim signoff/laurel.toml loop --corner tt`, the second on a copy with logic_digital=1):

| Figure | tt, kit cells | tt, digital gates |
|---|---|---|
| vm_error_mv | 0.0842 | 0.0544 |
| min_gap_ns | 1.939 | 1.994 |
| edge_ns | 16.775 | 16.788 |
| pulse_ns | 485.81 | 485.71 |
| vmax_device_v | 3.3433 | 3.3413 |
| rail_excess_v | 0.0435 | 0.0415 |
| cpu_s_per_us | 3.27 | 2.77 |

The gaps here read both gate nets of each switch. The drift bench then ran its three temperatures with the digital gates (drift_mv 0.022 at tt).

## Layout

**Kit vias crowding the small devices.** The first DRC run of the level shifter found Metal2 islands under the minimum area (M2.d) on the source contacts of the 0.6 um devices, and Metal2 0.06 um from the gate pad (M2.b) on the contacts of the thin-oxide input inverter. The kit's generator puts a via on every contact. Now only the drain of a wide thick-oxide device takes the kit's via. Every other drain leaves through an m1 tail and a via1 of its own, with its m2 drawn 0.3 um wide to meet M2.d, and the sources run to their rails in m1.

**Level-shifter fall delay up by a third after extraction.** The first layout coupled inb to qb by 1.3 fF, where the inb line ran over the qb track for 7 um, so inb was moved to Metal5 to cross the latch. At ss_hot the extracted A shifter then fell in 2.56 ns against 1.94 ns on the schematic. Its slow side is qb pulled up by the 0.3u/1u latch PMOS, and q and qb were still coupled by 1.2 fF through adjacent m3 tracks. The q and qb tracks now keep a track apart, which gives 0.79 fF and 2.47 ns. The rest is the 4.4 fF of wiring on qb, most of it the line to the output inverter.

**Nets of the extracted timer that no bench saves.** Read into the device list of the switch network, the extracted clock-loss timer gave 23 nets that build/saves.spice does not name: the 11 nets between its twelve rhigh bars and the body net that Magic gives each bar. The save list is written from the schematics, which have none of them, so the device-voltage and rail figures of every loop bench would have stopped at the first with "no vector for node". scripts/figures.py now leaves out the nets that the save list does not name and prints how many, and a saved net without a vector still fails.

**H stepped at the a to p edge.** The hold run (Runs outside CI) found Vout moving by up to 65 uV at ff_cold between the ends of sub-phases a and p, against 20 uV. H moved with it. When zp closes, O goes from M (near VR) to Vout, and it couples into H through the off SH and its wiring (0.78 fF extracted between O and H). The za edge reached H too, through 0.12 fF from the gate tracks of SZ, which sat beside the H side of SH. Both steps reverse at the i to a edge, so the loop's static figures do not carry them, but they were cut in three attempts. Moving the a and b tracks of every column a track apart, with the m4 verticals 1.1 um from the centre, gave 0.63 fF from O to H, but brought the H vertical close to the za track (-33, -67 and 0 uV at ff_cold) and moved Vout at x = 0.4 by 0.53 mV at tt through more coupling from zr and zrb onto M and P. SH then moved to the end of the array, where no other gate track is near H. The cut that stays keeps every column at its first pitch and sets only SH's verticals 1.1 um out, which gives 0.41 fF, 0 to 21 uV at ff_cold and a Vout error at x = 0.4 of 0.057 mV at tt. At ss_hot with x = 0.5 the difference is still 33 uV. There H moves by 15 uV, and Vout by another 18 uV against H once SP ties O to Vout. O then sits 470 uV below Vout, so the OTA sinks a current through SP, because its output is 0.75 V from the level it was autozeroed at, and the buffer's output moves with that load. The shift is the same in every sample and enters the sensitivity at about 0.002 %. The hold case stays open in the pending list with these figures.

## Phase generator flow

**Latch arcs timed with no delay.** An OpenSTA session on the synthesised phase generator warned of six combinational loops and cut them at arcs of its own choosing: both the set and the reset arc of latch a (u_a A and B to Y, u_a_n A to Y) and one arc of each other latch. Those arcs had a delay of 0 and no path went through them, so the fall of a at a rising edge was never timed, and set_disable_timing on other arcs did not move the cuts, because OpenSTA levelizes the graph without reading it. flow/timing.tcl now cuts the netlist at wires before timing, with a stand-in cell of the same kind at each cut so that every routed net keeps its load, and it stops if a loop is left.

**Hold margin read from undriven pins.** With the netlist cut, the first hold run at the fast corner gave 1.9 ps at u_b_reset (nominal RC, 25 fF on the outputs). Each cut pin was left undriven, OpenSTA gave it a slew of 0, and the early slew at the gate's output came from that arc, so the next gate looked faster than it is. The arcs from the cut pins are now disabled, and the same run gives 19.6 ps.

**Stock power grid too wide for the block.** The platform's grid stopped the floorplan with PDN-0185, because its TopMetal1 straps need 53.6 um and the 15-cell core is 18.7 um wide. flow/pdn.tcl joins the Metal1 rows with Metal4 straps instead.

**Rails skipped on dont_touch cells.** Marking the cells dont_touch before the floorplan made global_connect skip them (ODB-0383), and marking the supply nets as well stopped the grid with ODB-0376. The signal nets are now marked first, the rails are connected, and only then are the cells marked.

**Testbench hung on the planted latch fault.** With the B latch clocked by clk, both latches of the phase generator are open while clk is high, and in zero-delay Icarus the count oscillates without time passing. The bench first watched only a and b, and even after it called $finish vvp kept running, because $finish waits for the time step to end. The guard now watches every latch node, counts changes within one time step, and forces the latch nodes before it stops the run, so the fault ends in about a second with failures = 1. The same patch later failed to apply in a CI run, because a comment in its context lines had been corrected, so it was rebuilt against the present source.

**Times of the testbench's failures in the wrong unit.** The bench printed the time of a failure with %0t and the word ns, but %0t prints in the precision of the time scale, which is 1 ps, so the planted latch fault was reported at 2500000 ns rather than 2.5 us. The bench now sets $timeformat to ns at the start and prints the unit with it.

**Flow stopped under a parallel make.** Once `make check` ran the whole loop and the cell configurations side by side with `make -j2`, the flow bench failed in the CI run of commit 2fa1aa4 with "No rule to make target 2_1_floorplan.sdc". The stock flow's make inherited the -j2 and the job server of the make above it through MAKEFLAGS and ran its floorplan steps in parallel. The script now clears MAKEFLAGS and MFLAGS for the flow, and the same call inside a `make -j2` passes, where the former script fails.

## Model

**VR held still while N moved.** With trial parameters the first model read Vout 14.6 mV high at x = 0.4 and 1 % of gain error. When z closes, the stray charge of the pads pulls Vout down by about 57 mV, and the buffer brings it back while zc and zr are on. The model had VR follow only its divider, so the step that N takes back up with Vout never reached VR through Cc, and each autozero saw VR about 8 mV low against the VR that P sampled at the end of p. VR now moves by Cc/(C_VR + Cc + C_P) of every step of N while zc and zr are both on, and the error at x = 0.4 fell to -0.3 mV.

**Buffer range read from its offset.** The first run at ss_hot gave the model 102 mV low at x = 0.4 and 14 % of wide INL. The buffer's range was taken as the span where its output stays within 1 mV of the input plus its offset at mid supply, but at ss_hot that offset moves from -3.8 to -0.4 mV over the input range, so the range came out as 1.16 to 2.00 V and the model clipped Vout at 2.0 V. The loop takes the buffer's offset out, so the model now follows the buffer's whole DC transfer as a table and ends it where the output is 10 mV from the input plus its mid-supply offset, the same bound as the OTA's range. The range is then the whole supply at every corner.

**Stop too far from the electrode for the stopped clock.** With the stop at 0.95 of the gap, the freeze run with no clock-loss timer held the mass at the stop while the acceleration lasted, but let it go once the acceleration was removed. There the charges that the floating N leaves on the two gaps pull with a little less force than the spring, by a hand estimate 4.6 uN against 4.75 uN. The stop now sits at 0.98 of the gap, where the same charges hold the mass, so the run shows the sticking that the timer prevents (design review, case T2). The balanced loop never reaches either stop.

**Tail slip followed by the model.** The first circuit fault for the model rows halved the OTA's tail current. At tt gm fell from 84 to 53 uS and Vout at x = 0.4 moved by -2.1 mV on transistors, and the model, whose parameters come from the faulted OTA, moved by -1.4 mV, leaving 0.33 mV between them. With a tenth of the tail current gm fell to 17 uS at tt and 12 uS at ss_hot, which puts the autozero's time constant on C3 (0.6 and 0.8 us) above the length of sub-phase a. The loop then moved by -23 mV at tt and -32 mV at ss_hot, and the model missed 2.0 and 5.1 mV of it. These runs used a copy of the extracted netlist with the tail width edited. The fault kept is the tenth, as a slipped decimal point in the tail width of the schematic and the layout. In `signoff run signoff/laurel.toml --only faults` on commit 9f14aa1 the faulted loop read -22.9, -17.2, -32.6 and -16.3 mV at tt, ss_cold, ss_hot and ff_cold, the model -20.9, -14.6, -27.5 and -16.3 mV, and model_agreement failed at ss_hot with 5.08 mV. The same run then started the whole specification on a clean copy and was stopped there. The clean figures of model_agreement are those of the runs in the README (Model).

**Wide INL at ss_hot.** The model gave 0.078 % of INL over x = ±0.8 at ss_hot against the 0.05 % of the stretch row inl_wide. The OTA's input error was -16 uV at mid supply and -0.74 mV at 2.7 V (0.9 of vs), so Vout at x = 0.8 ended 2.0 mV low. The stiction run on transistors showed the same end (0.8990 of vs at x = 0.8). At vs = 3.0 V the output has 0.3 V left below the rail there, and the bias diode MBIASPC (2u/2u) kept 0.23 to 0.31 V across the PMOS current sources MSRCP and MSRCM, which left too little for the cascodes above them. A wider MBIASPC lowers the cascodes' gate bias, and so the sources' drain voltage. Each width was run through the model bench at ss_hot on the drawn OTA (`signoff sim signoff/laurel.toml model --corner ss_hot`): 

| MBIASPC | inl_wide_pct at ss_hot | OTA error from 0.2 to 0.8 of vs at ss_hot | Vout - 1.4·vs/2 on transistors at ss_hot |
|---|---|---|---|
| 2u/2u | 0.078 % | 0.02 mV | -0.78 mV |
| 6u/2u | 0.020 % | about 0.28 mV, over the 0.15 mV of ota_output_error | -2.69 mV |
| 4u/2u | 0.043 % | 0.072 mV (0.123 mV at ff_cold, the worst corner) | -1.35 mV |

At 6u the sources come out of saturation at every output level, and the OTA's gain falls across the whole range. The width kept is 4u, which leaves 0.15 to 0.20 V across the sources over the corners. The tail-slip fault still fails model_agreement at ss_hot with it (5.78 mV).

**Tail slip caught only through the model.** With the tail slip planted, Vout at x = 0.4 moved by 16 to 33 mV on transistors (the run of commit 9f14aa1 above), but the fault was judged only on model_agreement, which it failed at ss_hot alone. It now has a second entry on the function row. On a patched copy of commit 42642ad, with the OTA's sources re-biased, `signoff sim signoff/laurel.toml loop --corner CORNER` read vm_error_mv of -22.1, -16.6, -31.7 and -15.7 mV at tt, ss_cold, ss_hot and ff_cold against ±15 mV, so every corner fails the function row, ss_cold and ff_cold by less than 2 mV. The clean loop read 0.08, 0.03, -0.73 and 0.24 mV. At ss_hot gm fell from 67.9 to 12.2 uS, and model_agreement still failed with 4.83 mV (`signoff sim signoff/laurel.toml model --corner ss_hot` on the same copy).
