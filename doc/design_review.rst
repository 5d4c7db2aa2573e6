Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan. Each finding below is a failing case that they showed, with the fix taken into the design and the run that covers it. A second review added case S1, and the review of the clock-edge timing added T1 to T6.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SH closed on the s edge integrates the excursion of N while the pads switch, so a 1 ns skew between pad A rising and pad B falling moves Vout by 1.7 mV at 3.3 V, more when hot or at 1.08 V logic.
     - serious
     - SH closes on its own phase si, at least 10 ns after the pad edges settle, and SP holds O on Vout until then. SAV and SBG have equal time constants.
     - rows offset and offset_drift; the skew run at tt (Runs outside CI, Pad-driver skew)
   * - R2
     - The OTA is autozeroed near VR and integrates near H, so its output resistance leaves (H - VR)/A0 at the input, about 4.9 times that at Vout.
     - serious
     - OTA error at most 0.15 mV over 0.2 to 0.8 of vs at every corner (A0 of 75 dB or more).
     - bench ota_dc; rows sensitivity and inl
   * - R3
     - In phase z the buffer drives 36 to 40 pF and a pad kick of up to 4 pC, not 25 pF.
     - serious
     - Phase margin of 60 degrees or more from 20 to 40 pF over the whole input range, class-AB output.
     - rows buffer_stability, buffer_recovery and supply_current
   * - R4
     - Outputs that stop at 0.75 to 0.8 of vs leave the charges unbalanced at x = 0.8, and the mass snaps in.
     - serious
     - O, H and Vout span 0.1 to 0.9 of vs at every corner, and the model clips at the measured ranges.
     - the stiction runs on transistors at x = -0.8 and 0.8 at every corner (Runs outside CI, Both ends of the stretch range); rows no_stiction and inl_wide (model bench)
   * - R5
     - Phase gaps made of kit delay cells cost 7.7 s of CPU per us, so CI would take over an hour.
     - serious
     - Every long interval comes from the clock edges, the logic is 15 kit cells, H and M are preset, and each static point is read as the geometric limit of its last samples. The rate is measured at every landing.
     - figure cpu_s_per_us of every transient bench; the rate and CI time in the README
   * - R6
     - With C4 = 25 pF the loop gain reaches 1.04 at ff_cold with no strays, and the benches only had full strays.
     - serious
     - C4 of 18.6 pF, rows loop_gain_strays (k of 0.2 or more) and loop_gain_bare (0.95 or less), and the step bench runs with strays at maximum and absent.
     - rows settling, overshoot, loop_gain_strays and loop_gain_bare
   * - R7
     - The OTA output node kicks C3 when z starts, and 2.6 time constants in za leave 2.5 mV at Vout.
     - serious
     - C_O of 60 fF or less with its switches, gm of 60 uS or more at ss_hot.
     - row sensitivity; the residue run at ss_hot (Runs outside CI, Residue of the autozero kick on M: 0.27 mV on M at x = 0.5, about 0.18 % at Vout)
   * - R8
     - At vs = 3.6 V the switch gates, level shifters and pad drivers see 3.6 V, above the 3.3 V that the kit's process specification gives for the HV devices.
     - serious
     - No node beyond the rails. Every transient bench prints the largest device voltage over the whole IP and for each block, and the datasheet states the figures against the kit's documents (V4).
     - figures vmax_device_v and vmax_BLOCK_v of every transient bench at ff_cold; row rail_excess
   * - R9
     - With vs up and vdd_logic absent a level-shifter latch settled with both outputs high, so pad switches conducted 0.84 mA and the gaps saw a DC field.
     - serious
     - The level shifters come up in sub-phase a (A high, B low) without vdd_logic.
     - bench level_shifter (powerup_ok); the sequencing run with vdd_logic 50 us late at every corner (Runs outside CI, Power-up with vdd_logic 50 us late)
   * - R10
     - A level shifter sized at tt never switched at ss_cold with a 1.08 V input.
     - serious
     - Level-shifter bench at all four corners, and break-before-make interlocks that read the gate nets, so the gaps do not depend on the shifters' skew.
     - bench level_shifter at four corners; row switch_gap (min_gap_ns of the loop bench)
   * - R11
     - An asynchronous reset released while clk is high ended z with no zp, and asserted in mid-s it overlapped switches.
     - minor
     - rst_n sets A and clears B at once, and its release is synchronised to a rising edge. The interlocks order every switch at the forced change.
     - row logic_bench (reset asserted and released in each sub-phase); the release sweep on transistors (Runs outside CI, Reset released in each sub-phase); row reset_field
   * - R12
     - With no pad strays, SC closing before the pad switches drives pad B below vss at start-up.
     - minor
     - zc turns on only once the z gate net is fully on.
     - bench startup with the stray-free sensor; row rail_excess
   * - R13
     - A gap made of 0.24 ns kit delay cells needs about 48 cells.
     - minor
     - The logic makes only the Gray count A, B, and the switch network orders the switches with static interlocks.
     - cell count in the README; row switch_gap
   * - S1
     - With rst_n low and clk stopped, reset never reaches the start of z, so the pads can stay at vs and vss with N floating and the mass sticks.
     - serious
     - rst_n low sets A and clears B at once through the latches' own set and clear inputs, with no clock.
     - row reset_field (bench reset: clock stopped low, stopped high, and power-up with no clock)
   * - T1
     - With SR opened at the end of a, Cc samples Vout 485 ns after the pad kick, while a buffer that settles in 800 ns still has 1.5 mV of a 4 pC kick left, 4.9 mV of offset with 1.5 pF on pad A only.
     - serious
     - SR has its own phase zr, on through a and p, and opens first at the p to c edge, so Cc samples Vout 985 ns after the kick.
     - rows offset and sensitivity; the hold runs at ss_hot and ff_cold comparing Vout at the ends of a and p (Runs outside CI, Vout held from the end of a to the end of p), which miss 20 uV by up to 13 uV with a step at the a to p edge and stay listed
   * - T2
     - A clock stopped in c or i, or vdd_logic lost while the shifters hold c or i, leaves the pads at vs and vss with N floating, and the mass snaps in.
     - serious
     - A timer (rhigh onto cap_cmim, restarted while A is high) forces sub-phase a once s has lasted about 5 us.
     - the freeze runs at ss_hot and ff_cold (Runs outside CI, Clock loss and logic-rail loss), with one case at ff_cold where ngspice stops, listed; figure freeze_stuck of the model bench at every corner, the clock stopped in c and in i
   * - T3
     - A decode of the divider and the clock level passes through a wrong sub-phase at the edge where both change, which can pulse za while zp is on.
     - serious
     - A two-bit Gray count (A while clk is high, B while clk is low), so one decode input changes at any edge. SZ, SP and SH are interlocked pairwise.
     - rows switch_pulse and switch_overlap (pulse_ns and overlap_ns of the loop bench at every corner)
   * - T4
     - The step bench could observe at most 96 us after the step against a 100 us row, and the start-up bench ran 80 us against 200 us.
     - serious
     - Each step case runs 120 us past the step and each start-up case 98 us past reset, the final value is the geometric limit of the samples, and both measures fail when a run ends unsettled.
     - rows settling, overshoot and startup; the unit test of the settling measure at k = 0.125 (104 us, and a failure when cut at 96 us)
   * - T5
     - A preset at the ideal value makes a static point read only 1 - (1 - k)^n of its real error, so a true -1.08 % gain error read -0.97 %.
     - serious
     - Each static point is the geometric limit of its last three end-of-i samples, and a point whose steps do not shrink fails.
     - unit tests of the reader at k = 0.125, 0.15, 0.8 and 1.5 of both signs and on a sequence that does not converge; rows offset, sensitivity, inl, function
   * - T6
     - The CI budget counted the 16 offset samples at tt only.
     - none
     - None needed, because a row with samples and no corners draws its samples at the typical corner.
     - the CI time in the README

Review of the built design
--------------------------

Once every row was met at every corner, the netlists, benches, scripts and documents were read against the specification, and cases that the benches did not run were simulated on a copy. The findings below are where a figure did not come from the delivered circuit, or where a case was untested. V7 to V9 and V14 go with the self-test and are not yet taken.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The three OTA copies of the noise bench shared one 10 uA bias source, so each ran at about a third of its current (gm 36.4 uS against 78.1 uS) and the estimate judged a circuit that is not delivered.
     - serious
     - Each copy has its own bias source.
     - row noise
   * - V2
     - The noise estimate left out the buffer's broadband noise, sampled onto N when SC opens and again when Vout is read, and the noise of the VR divider.
     - serious
     - .noise runs of the buffer with its phase-z load and of the VR divider are added to the estimate, and the bench fails if the kit's resistors make no noise.
     - row noise, with each term printed
   * - V3
     - The stability benches loaded the OTA with an ideal 2 kOhm and 10 pF and the buffer's pad branch with 1 kOhm and 12 pF.
     - serious
     - The OTA bench loads it with the switch array (SZ on) and the caps cell, and the buffer bench with the pad switches, the bench sensor with its strays and the caps cell.
     - rows ota_stability and buffer_stability
   * - V4
     - Device voltages were scanned in the switch network only, and the documents stated a rating without a citation and advised a supply below the specified range.
     - serious
     - Every device of the IP (phase generator, switch network, OTA, caps, buffer) is scanned in every transient bench, each block's largest terminal-pair voltage is printed, and the datasheet states the figures against the kit's process specification and model cards without narrowing the supply range.
     - figures vmax_device_v, vmax_logic_v, vmax_switches_v, vmax_ota_v and vmax_buffer_v of every transient bench
   * - V5
     - cshunt added 30 fF to each reference capacitor of the bench sensor, so each gap was 1.03 pF and a sensor with unequal gaps read off its ratio.
     - serious
     - The sensor keeps each gap's charge on a 1 F reference, and a run of the sensor alone checks each gap's charge against C0/(1 - x) and C0/(1 + x) with unequal C0. A smaller cshunt was tried in the loop (Design failures, Loop and benches).
     - row sensor_charge; rows switch_gap and switch_overlap
   * - V6
     - The runs outside CI predated the OTA's last bias change, the crossings left out the timer, drivers and gates, and the crossings configuration sat where CI runs every configuration but did not run it.
     - serious
     - Every run outside CI is made again on one commit (`make outside`), and the crossings configuration holds the shortest bench and row of every block and is run by `make crossings`, outside the folder that CI runs.
     - Runs outside CI
   * - V10
     - The planted tail slip of the OTA moved Vout by 16 to 43 mV but was caught only through model_agreement at ss_hot.
     - minor
     - A second fault entry for the same slip on the function row.
     - faults ota_tail_slip and ota_tail_slip_function
   * - V11
     - The OTA's PMOS current sources sat at the edge of triode, and ota_output_error read 0.123 mV at ff_cold against 0.15 mV with no mismatch drawn.
     - serious
     - The PMOS sources are drawn 64u/2u and the PMOS cascodes 32u/1u, which leaves 57 to 66 mV of Vds above Vdsat at every corner, and the OTA DC bench runs with mismatch samples.
     - row ota_output_error with 16 mismatch samples; row ota_source_margin of the OTA's own configuration (at least 50 mV over the output and input ranges)
   * - V12
     - With ibias arriving after vs, only the keepers of the level shifters set their power-up state.
     - minor
     - A sequencing case with ibias and vdd_logic 50 us late. It shows the case: gap A reaches 2.39 to 2.63 V before the bias is up. A pull that needs no bias is not built yet, and the case stands in the pending list.
     - Runs outside CI, Power-up with vdd_logic, or vdd_logic and ibias, 50 us late
   * - V13
     - The gap and overlap measures read only the NMOS gate net of each switch, though its PMOS gate net turns one driver stage earlier.
     - minor
     - Both gate nets of every switch are read, and a switch counts as on while either gate turns it on.
     - rows switch_gap, switch_overlap and switch_pulse
