Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan. Each finding below is a failing case that they showed, with the fix taken into the design and the run that covers it. A second review added case S1.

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
     - rows offset and offset_drift; the skew run at tt (not run yet, listed in signoff/pending)
   * - R2
     - The OTA is autozeroed near VR and integrates near H, so its output resistance leaves (H - VR)/A0 at the input, about 4.9 times that at Vout.
     - serious
     - OTA error at most 0.15 mV over 0.2 to 0.8 of vs at every corner (A0 of 75 dB or more).
     - bench ota_dc; rows sensitivity and inl
   * - R3
     - In phase z the buffer drives 36 to 40 pF and a pad kick of up to 4 pC, not 25 pF.
     - serious
     - Phase margin of 60 degrees or more from 20 to 40 pF over the whole input range, class-AB output.
     - row buffer_stability; row supply_current
   * - R4
     - Outputs that stop at 0.75 to 0.8 of vs leave the charges unbalanced at x = 0.8, and the mass snaps in.
     - serious
     - O, H and Vout span 0.1 to 0.9 of vs at every corner, and the model clips at the measured ranges.
     - rows no_stiction and inl_wide (model, not built yet)
   * - R5
     - Phase gaps made of kit delay cells cost 7.7 s of CPU per us, so CI would take over an hour.
     - serious
     - Presets on C4, reading Vout at the end of s of the last two cycles, at most 15 logic cells, ordering delays as current-starved HV stages, rate measured.
     - the rate and CI time in the README
   * - R6
     - With C4 = 25 pF the loop gain reaches 1.04 at ff_cold with no strays, and the benches only had full strays.
     - serious
     - C4 of 32.5 pF, and the step bench runs with strays at maximum and absent.
     - rows settling and overshoot
   * - R7
     - The OTA output node kicks C3 when z starts, and 2.6 time constants in za leave 2.5 mV at Vout.
     - serious
     - C_O of 60 fF or less with its switches, gm of 60 uS or more at ss_hot.
     - row sensitivity; the residue run at ss_hot (not run yet, listed)
   * - R8
     - At vs = 3.6 V the switch gates, level shifters and pad drivers see 3.6 V against a 3.3 V rating.
     - serious
     - No node beyond the rails. Every transient bench prints the largest device voltage, and the datasheet states the overstress.
     - figure vmax_device_v of every transient bench at ff_cold
   * - R9
     - With vs up and vdd_logic absent a level-shifter latch settled with both outputs high, so pad switches conducted 0.84 mA and the gaps saw a DC field.
     - serious
     - The level shifters come up in the reset state (z, za, zc on) without vdd_logic.
     - bench level_shifter (powerup_ok); the sequencing run with vdd_logic 50 us late (not run yet, listed)
   * - R10
     - A level shifter sized at tt never switched at ss_cold with a 1.08 V input.
     - serious
     - Level-shifter bench at all four corners before landing, and the gaps set from the skews at ss_cold and ff_cold.
     - bench level_shifter at four corners; min_gap_ns of every transient bench
   * - R11
     - An asynchronous reset released while clk is high ended z with no zp, and asserted in mid-s it overlapped switches.
     - minor
     - The release of rst_n is synchronised to clk and lands on a rising edge, where clk already asks for z.
     - the logic bench (not built yet, listed); the release sweep on transistors (not run yet, listed)
   * - R12
     - With no pad strays, SC closing before the pad switches drives pad B below vss at start-up.
     - minor
     - At the start of z the pad switches close before SC.
     - bench startup with the stray-free sensor
   * - R13
     - A gap made of 0.24 ns kit delay cells needs about 48 cells.
     - minor
     - The logic makes only z and s with a short non-overlap, and the switch network makes the ordering.
     - cell count in the README; min_gap_ns
   * - S1
     - With rst_n low and clk stopped, reset never reaches the start of z, so the pads can stay at vs and vss with N floating and the mass sticks.
     - serious
     - rst_n low forces the request for z at once, ahead of the non-overlap pair, and only its release is synchronised.
     - the phase-generator run with clk stopped at each level (not in CI yet, listed)
