# Runs outside CI

These runs check cases that the rows of CI do not reach. Each was run once with the command shown, on commit 4380035 after `make all`, and its figures are copied from what the bench printed. Every run simulates the drawn cells extracted, as the loop benches do, which is every cell of the design but the buffer and the caps. The benches are listed in signoff/laurel.toml with no row (the crossings in signoff/crossings.toml), so `signoff run` leaves them out.

## Clock loss and logic-rail loss

The clock stops low in sub-phase i (case 0) or high in sub-phase c (case 1), or vdd_logic falls away in sub-phase c while the clock runs on (case 2). rst_n stays high, so only the clock-loss timer can end phase s. The figure is the time from the start of s (7 us) until z closes again, and the field left on each pad and on N at 20 us. The pads and N must be back at Vout within 10 us. The bench runs at reltol 1e-4 (Design failures, Loop and benches).

| Command | Corner | Case 0 | Case 1 | Case 2 | Largest field at 20 us |
|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml freeze --corner ss_hot` | ss_hot | 6.45 us | 6.45 us | 6.45 us | 1 uV |
| `signoff sim signoff/laurel.toml freeze --corner ff_cold` | ff_cold | 4.27 us | ngspice stops at 11.25 us | 4.27 us | 0 uV in cases 0 and 2 |

At ff_cold ngspice stops in case 1 as the timer latches, with a time step too small. On commit f5c55b9, with the timer and the gates still simulated from their schematics, the same bench ran all three cases at ff_cold (4.14 us each, no field left). The case stays open in the pending list.

## Vout held from the end of a to the end of p

Cc samples Vout when SR opens at the end of sub-phase p, 985 ns after the pad kick, so Vout must not move between the end of a and the end of p. The figure is Vout at the end of p minus Vout at the end of a, in the 12th sample, with a pad A stray alone at x = 0 (case 1) and with both strays at x = -0.5 (case 2) and x = 0.5 (case 3). It must stay below 20 uV.

| Command | Corner | Case 1 | Case 2 | Case 3 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml hold --corner ss_hot` | ss_hot | -8 uV | 5.8 uV | 33 uV, missed |
| `signoff sim signoff/laurel.toml hold --corner ff_cold` | ff_cold | 0 uV | -21.2 uV, missed | 21 uV, missed |

After the OTA's cascode bias diode was widened (Design failures, Model), both runs were made again on commit 9755ecb after `make all`:

| Command | Corner | Case 1 | Case 2 | Case 3 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml hold --corner ss_hot` | ss_hot | -7 uV | 6.1 uV | 33 uV, missed |
| `signoff sim signoff/laurel.toml hold --corner ff_cold` | ff_cold | 0 uV | -21.2 uV, missed | 22 uV, missed |

Vout has recovered from the pad kick by the end of a in every case (it moves by less than 1 uV over the last 50 ns of a). The difference is a step at the a to p edge, where O goes from M to Vout and couples into H, and at ss_hot a further shift of Vout against H once SP loads it with the OTA's output current. Both are the same in every sample. The three layouts tried and their figures are in Design failures (Layout, H stepped at the a to p edge).

## Both ends of the stretch range

The loop runs at x = -0.8 and 0.8 from its own preset, with both strays. The figures are Vout as a share of vs and the charge on the C1 gap against the charge on the C2 gap, both late in the last sub-phase i. Vout must stay inside 0.1 to 0.9 of vs and the charges must agree within 1 %.

| Command | Corner | Vout / vs at x = -0.8 | Q1 / Q2 - 1 | Vout / vs at x = 0.8 | Q1 / Q2 - 1 |
|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml stiction --corner tt` | tt | 0.1003 | -0.23 % | 0.8998 | 0.12 % |
| `signoff sim signoff/laurel.toml stiction --corner ss_cold` | ss_cold | 0.1003 | -0.25 % | 0.8998 | 0.08 % |
| `signoff sim signoff/laurel.toml stiction --corner ss_hot` | ss_hot | 0.1006 | -0.45 % | 0.8990 | 0.67 % |
| `signoff sim signoff/laurel.toml stiction --corner ff_cold` | ff_cold | 0.1002 | -0.16 % | 0.8998 | 0.09 % |

## Power-up with vdd_logic 50 us late

vs comes up at 1 us and vdd_logic at 50 us, with clk and rst_n low until the logic rail is up. The figures are taken from 1.5 to 50 us: the largest product of the z and s gate nets (zero when no pad switch pair is ever on together), the largest voltage across either gap, and the largest current from vs. The last figure is Vout minus (1 + x) vs/2 at x = 0.4 once the loop has run 25 us. No pad switch pair conducts, because z and s are never both above a threshold (a product of 2.5e-7 V² is 0.5 mV on one gate at vs). The largest gap voltage, 1.6 mV at ss_hot, pulls with (1.6 mV / 2.72 V)² = 3.5e-7 of the pull-in force, so no field of any weight reaches the gaps.

| Command | Corner | z times s | Gap A | Gap B | Peak current from vs | Vout error after start |
|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml sequencing --corner tt` | tt | 1.3e-9 V² | 4.9 uV | 4.7 uV | 173 uA | 0.16 mV |
| `signoff sim signoff/laurel.toml sequencing --corner ss_cold` | ss_cold | 7.8e-12 V² | 0.24 mV | 0.23 mV | 150 uA | 0.13 mV |
| `signoff sim signoff/laurel.toml sequencing --corner ss_hot` | ss_hot | 2.5e-7 V² | 1.61 mV | 1.58 mV | 169 uA | -0.60 mV |
| `signoff sim signoff/laurel.toml sequencing --corner ff_cold` | ff_cold | 4.1e-9 V² | 0.25 uV | 0.25 uV | 177 uA | 0.31 mV |

## Residue of the autozero kick on M

When za closes, the OTA output comes from H and kicks C3. The figure is M minus VR at the end of sub-phase a in the 12th sample, at x = 0 (case 1) and x = 0.5 (case 2). The difference is the residue that the autozero leaves, and it reaches Vout about five times larger, so 0.27 mV on M is about 1.35 mV at Vout, 0.18 % of the 0.75 V that x = 0.5 puts on Vout. That is inside the 0.35 % of the sensitivity budget that case R7 of the design review sets aside for it.

| Command | Corner | Case 1 | Case 2 | Residue at x = 0.5 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml residue --corner ss_hot` | ss_hot | 9 uV | 279 uV | 0.27 mV on M |

## Pad-driver skew

SAV and SBG share the gate net s and sb, so a skew between them cannot be set in the product. The skew run, for case R1 of the design review, sets one on purpose in a copy. The patch tests/cases/pad_skew.patch gives SBG and its dummies a gate net of their own (sbg, sbgb) from a second pad driver, whose input is a copy of s_drive through an RC and a comparator. scripts/pad_skew.sh applies it to copies of the switch network and of the cells netlist, then runs the loop at x = 0.4 with both strays twice, once with the copy undelayed and once delayed by 2 ns. Both runs have the same split drive, so only the delay differs between them.

The gate skew is the time from sb falling through vs/2 (the PMOS of SAV closing) to sbg rising through vs/2 (the NMOS of SBG closing), where the 12th sample enters c. Vout is compared with (1 + x)·vs/2 at the end of the 12th sample, where si starts to fall as in the loop benches, and again 5 ns before that clock edge, where the bench reads its own supply. Vout must move by less than 0.2 mV between the two runs. The last column is the time from sbg falling to z rising, both at 10 % of vs, where the 12th sample enters a. It is printed because the interlock of z reads s and not sbg.

| Command | Corner | Case | Gate skew | Vout error at the sample | Vout error 5 ns before the edge | SBG off to z on |
|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml pad_skew --corner tt` | tt | undelayed | 0.364 ns | 0.2840 mV | 0.1440 mV | 3.67 ns |
| | tt | delayed | 2.377 ns | 0.2840 mV | 0.1440 mV | 1.59 ns |

The delay added 2.013 ns of skew at the gates. Vout moved by -0.04 uV at the sample and by -0.05 uV 5 ns before the edge, both far inside 0.2 mV. The bench compares Vout at the sample with vs at the same instant, where vs dips by 0.33 mV at the clock edge, so its first reading is about 0.14 mV above its second. The loop benches read vs 50 ns ahead of the sample for that reason (Design failures, Loop and benches). This run was made on commit 4380035 with the delay resistor at 2.65 kOhm, its value in the committed patch.

## Reset released in each sub-phase

This run covers the release in case R11 of the design review. The clock starts at 1 us in sub-phase a, and rst_n is released in mid p (1.75 us), mid c (2.25 us), mid i (2.75 us) or mid a (3.25 us). The release is synchronised to the first rising edge that follows a low clock, so the first sub-phase a starts at 2, 3, 3 and 4 us. benches/release.spice writes one raw file for each case, and `scripts/figures.py release` times the gates from the release on. A case fails if any sub-phase after the release lacks one of its edges, so every printed case came in order.

The figures are the smallest break-before-make gap, the shortest pulse on any gate net, the longest time for which z and s are on together, the same for any two of SZ, SP and SH, and Vout - (1 + x)·vs/2 at x = 0.4 as the limit of the last three samples of a 28.1 us run. The rows that apply are switch_gap (at least 1 ns), switch_pulse (at least 400 ns), switch_overlap (0 ns) and function (±15 mV).

| Command | Corner | Release in | First a | Smallest gap | Shortest pulse | z with s | SZ, SP, SH | Vout error |
|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml release --corner tt` | tt | p | 2 us | 2.73 ns | 486 ns | 0 ns | 0 ns | 0.058 mV |
|  | tt | c | 3 us | 2.73 ns | 486 ns | 0 ns | 0 ns | 0.058 mV |
|  | tt | i | 3 us | 2.73 ns | 486 ns | 0 ns | 0 ns | 0.058 mV |
|  | tt | a | 4 us | 2.73 ns | 486 ns | 0 ns | 0 ns | 0.058 mV |
| `signoff sim signoff/laurel.toml release --corner ss_hot` | ss_hot | p | 2 us | 4.39 ns | 477 ns | 0 ns | 0 ns | -0.765 mV |
|  | ss_hot | c | 3 us | 4.39 ns | 477 ns | 0 ns | 0 ns | -0.765 mV |
|  | ss_hot | i | 3 us | 4.39 ns | 477 ns | 0 ns | 0 ns | -0.765 mV |
|  | ss_hot | a | 4 us | 4.39 ns | 477 ns | 0 ns | 0 ns | -0.756 mV |
| `signoff sim signoff/laurel.toml release --corner ff_cold` | ff_cold | p | 2 us | 1.86 ns | 490 ns | 0 ns | 0 ns | 0.227 mV |
|  | ff_cold | c | 3 us | 1.87 ns | 490 ns | 0 ns | 0 ns | 0.227 mV |
|  | ff_cold | i | 3 us | 1.87 ns | 490 ns | 0 ns | 0 ns | 0.227 mV |
|  | ff_cold | a | 4 us | 1.87 ns | 490 ns | 0 ns | 0 ns | 0.227 mV |

At tt the Vout error agrees with that of the loop bench (0.057 mV) within 1 uV, so the release point leaves no trace once the loop runs.

## Crossings of the ranges

The locked corners put slow transistors with the low supply and worst-case passives, and fast transistors with the high supply and best-case passives. The crossing runs combine the ends of the ranges in the other ways that the specification allows. ss_cold is the locked corner of that name. Each passive corner keeps the supply and temperature of the transistor corner it comes from.

| Corner | Transistors | vs | vdd_logic | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 125 C | bcs |
| ss_cold_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ss_hot_bcs | ss | 3.0 V | 1.08 V | 125 C | bcs |
| ff_cold_wcs | ff | 3.6 V | 1.32 V | -40 C | wcs |

The shortest bench of each block was run once at each corner with `signoff sim signoff/crossings.toml BENCH --corner CORNER`, with the bench of the row and the corner of the column. Every row is met at every crossing.

| Bench, figure | Row, limit | ss_cold | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| ota_dc, out_error_mv | ota_output_error, at most 0.15 mV | 0.024 mV | 0.022 mV | 0.024 mV | 0.022 mV | 0.083 mV |
| ota_ac, phase_margin_deg | ota_stability, at least 60 deg | 86.7 deg | 86.5 deg | 86.7 deg | 86.7 deg | 86.6 deg |
| buffer_ac, phase_margin_deg | buffer_stability, at least 60 deg | 79.7 deg | 62.2 deg | 64.3 deg | 62.0 deg | 82.3 deg |
| buffer_tran, settle_ns | buffer_recovery, at most 800 ns | 386 ns | 423 ns | 359 ns | 461 ns | 389 ns |
| level_shifter, slowest rise or fall of either shifter | none | 1.75 ns | 1.85 ns | 1.75 ns | 2.52 ns | 0.91 ns |
| level_shifter, powerup_ok | none (sub-phase a without vdd_logic) | 1 | 1 | 1 | 1 | 1 |
| sw_array, settle_tau_ns | switch_settling, at most 100 ns | 68.9 ns | 55.2 ns | 68.9 ns | 82.8 ns | 33.5 ns |
| loop, vm_error_mv | function, ±15 mV | 0.009 mV | -0.122 mV | 0.325 mV | -0.052 mV | -0.048 mV |
| loop, min_gap_ns | switch_gap, at least 1 ns | 3.05 ns | 3.33 ns | 2.95 ns | 4.29 ns | 1.93 ns |
| loop, edge_ns | switch_edge, at most 30 ns | 17.6 ns | 19.7 ns | 17.2 ns | 25.2 ns | 11.4 ns |
| loop, pulse_ns | switch_pulse, at least 400 ns | 485 ns | 483 ns | 485 ns | 478 ns | 490 ns |
| loop, overlap_ns | switch_overlap, 0 ns | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| loop, pad_overlap_ns | none (z with s) | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| loop, rail_excess_v | rail_excess, at most 0.1 V | 0.069 V | 0.044 V | 0.069 V | 0.033 V | 0.055 V |
| loop, vmax_device_v | none (3.3 V rating) | 3.05 V | 3.04 V | 3.05 V | 3.03 V | 3.66 V |

The buffer keeps the least margin. Its phase margin falls to 62.0 deg at ss_hot_bcs and 62.2 deg at ff_hot_low, in both cases with 40 pF at mid-range input. Its Miller capacitors are kit MIM capacitors with rhigh resistors in series, and best-case passives take 15 deg of margin at ss_cold (79.7 against 64.3 deg). The OTA, level-shifter and switch-array figures in the table are the same at ss_cold and ss_cold_bcs, because the only kit resistors and capacitors in their benches are the VR divider of the OTA and its capacitor. At ff_cold_wcs the largest device voltage is 3.66 V, the overstress at vs = 3.6 V that Laurel-Balance states under Results.
