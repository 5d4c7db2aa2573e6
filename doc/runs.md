# Runs outside CI

These runs check cases that the rows of CI do not reach. Each was run once on commit 6f3687a after `make all`, by `make -k -j6 outside` (which calls `signoff sim signoff/laurel.toml BENCH --corner CORNER --out build/outside/BENCH.CORNER` for each case) and `make crossings`, and its figures are copied from what the bench printed. Every run simulates the drawn cells extracted, as the loop benches do, which is every cell of the design but the buffer and the caps, and the phase generator as its kit cells. The benches are listed in signoff/laurel.toml with no row, so `signoff run` leaves them out, and the crossings are in runs/crossings.toml.

## Clock loss and logic-rail loss

The clock stops low in sub-phase i (case 0) or high in sub-phase c (case 1), or vdd_logic falls away in sub-phase c while the clock runs on (case 2). rst_n stays high, so only the clock-loss timer can end phase s. The figure is the time from the start of s (7 us) until z closes again, and the field left on each pad and on N at 20 us. The pads and N must be back at Vout within 10 us. The bench runs at reltol 1e-4 (Design failures, Loop and benches).

| Command | Corner | Case 0 | Case 1 | Case 2 | Largest field at 20 us |
|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml freeze --corner ss_hot` | ss_hot | 6.45 us | 6.45 us | 6.45 us | 0 V |
| `signoff sim signoff/laurel.toml freeze --corner ff_cold` | ff_cold | 4.27 us | 4.27 us | 4.27 us | 0 V |

On commit 4380035 ngspice stopped in case 1 at ff_cold with a time step too small as the timer latched. On this commit the same case runs through.

## Vout held from the end of a to the end of p

Cc samples Vout when SR opens at the end of sub-phase p, 985 ns after the pad kick, so Vout must not move between the end of a and the end of p. The figure is Vout at the end of p minus Vout at the end of a, in the 12th sample, with a pad A stray alone at x = 0 (case 1) and with both strays at x = -0.5 (case 2) and x = 0.5 (case 3). It must stay below 20 uV.

| Command | Corner | Case 1 | Case 2 | Case 3 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml hold --corner ss_hot` | ss_hot | -7 uV | 65.3 uV, missed | 14 uV |
| `signoff sim signoff/laurel.toml hold --corner ff_cold` | ff_cold | 0 uV | -21.7 uV, missed | 22 uV, missed |

On commit 9755ecb, before the OTA's PMOS sources and cascodes were widened and the buffer's Miller capacitors grew to 21 um, the same runs gave -7, 6.1 and 33 uV at ss_hot and 0, -21.2 and 22 uV at ff_cold. The step at the a to p edge, where O goes from M to Vout and couples into H, is the same in every sample (Design failures, Layout). The ss_hot case at x = -0.5 grew from 6.1 to 65.3 uV and has not been traced yet.

## Both ends of the stretch range

The loop runs at x = -0.8 and 0.8 from its own preset, with both strays. The figures are Vout as a share of vs and the charge on the C1 gap against the charge on the C2 gap, both late in the last sub-phase i. Vout must stay inside 0.1 to 0.9 of vs and the charges must agree within 1 %.

| Command | Corner | Vout / vs at x = -0.8 | Q1 / Q2 - 1 | Vout / vs at x = 0.8 | Q1 / Q2 - 1 |
|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml stiction --corner tt` | tt | 0.1003 | -0.24 % | 0.8998 | 0.09 % |
| `signoff sim signoff/laurel.toml stiction --corner ss_cold` | ss_cold | 0.1003 | -0.25 % | 0.8999 | 0.07 % |
| `signoff sim signoff/laurel.toml stiction --corner ss_hot` | ss_hot | 0.1007 | -0.48 % | 0.8994 | 0.39 % |
| `signoff sim signoff/laurel.toml stiction --corner ff_cold` | ff_cold | 0.1002 | -0.17 % | 0.8998 | 0.09 % |

## Power-up with vdd_logic, or vdd_logic and ibias, 50 us late

vs comes up at 1 us and vdd_logic at 50 us, with clk and rst_n low until the logic rail is up. In case 0 ibias ramps with vs, and in case 1 it arrives with vdd_logic, 50 us late. The figures are taken from 1.5 to 50 us: the largest product of the z and s gate nets (zero when no pad switch pair is ever on together), the largest voltage across either gap, and the largest current from vs. The last figure is Vout minus (1 + x) vs/2 at x = 0.4 once the loop has run 25 us.

| Command | Corner | Case | z times s | Gap A | Gap B | Peak current from vs | Vout error after start |
|---|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml sequencing --corner tt` | tt | 0 | 1.3e-9 V² | 2.7 uV | 2.7 uV | 173 uA | 0.18 mV |
| | tt | 1 | 2.2e-4 V² | 2.63 V | 1.42 V | 2404 uA | 0.18 mV |
| `signoff sim signoff/laurel.toml sequencing --corner ss_cold` | ss_cold | 0 | 8.2e-12 V² | 0.27 mV | 0.26 mV | 150 uA | 0.14 mV |
| | ss_cold | 1 | 2.6e-4 V² | 2.39 V | 1.23 V | 1700 uA | 0.01 mV |
| `signoff sim signoff/laurel.toml sequencing --corner ss_hot` | ss_hot | 0 | 2.5e-7 V² | 1.68 mV | 1.65 mV | 170 uA | -0.60 mV |
| | ss_hot | 1 | 1.8e-4 V² | 2.39 V | 1.26 V | 1356 uA | -0.79 mV |
| `signoff sim signoff/laurel.toml sequencing --corner ff_cold` | ff_cold | 0 | 4.1e-9 V² | 0.28 uV | 0.28 uV | 177 uA | 0.33 mV |
| | ff_cold | 1 | ngspice stopped with a time step too small at 4.9 us | | | | |

With ibias present, no pad switch pair conducts before vdd_logic and no field of any weight reaches the gaps: the largest gap voltage, 1.7 mV at ss_hot, pulls with (1.7 mV / 2.72 V)² = 4e-7 of the pull-in force. With ibias late as well (case 1, case V12 of the review of the built design), the level shifters' power-up pull, which is a mirror of ibias, is missing, and gap A reaches 2.39 to 2.63 V, close to the pull-in voltage of 2.72 V, with up to 2.4 mA drawn from vs. The loop still starts once the logic rail and the bias are up. The case stands in the pending list.

## Residue of the autozero kick on M

When za closes, the OTA output comes from H and kicks C3. The figure is M minus VR at the end of sub-phase a in the 12th sample, at x = 0 (case 1) and x = 0.5 (case 2). The difference is the residue that the autozero leaves, and it reaches Vout about five times larger, so 0.27 mV on M is about 1.3 mV at Vout, 0.18 % of the 0.75 V that x = 0.5 puts on Vout. That is inside the 0.35 % of the sensitivity budget that case R7 of the design review sets aside for it.

| Command | Corner | Case 1 | Case 2 | Residue at x = 0.5 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml residue --corner ss_hot` | ss_hot | 7 uV | 268 uV | 0.26 mV on M |

## Pad-driver skew

SAV and SBG share the gate net s and sb, so a skew between them cannot be set in the product. The skew run, for case R1 of the design review, sets one on purpose in a copy. The patch tests/cases/pad_skew.patch gives SBG and its dummies a gate net of their own (sbg, sbgb) from a second pad driver, whose input is a copy of s_drive through an RC and a comparator. scripts/pad_skew.sh applies it to copies of the switch network and of the cells netlist, then runs the loop at x = 0.4 with both strays twice, once with the copy undelayed and once delayed by 2 ns. Both runs have the same split drive, so only the delay differs between them.

The gate skew is the time from sb falling through vs/2 (the PMOS of SAV closing) to sbg rising through vs/2 (the NMOS of SBG closing), where the 12th sample enters c. Vout is compared with (1 + x)·vs/2 at the end of the 12th sample, where si starts to fall as in the loop benches, and again 5 ns before that clock edge, where the bench reads its own supply. Vout must move by less than 0.2 mV between the two runs. The last column is the time from sbg falling to z rising, both at 10 % of vs, where the 12th sample enters a. It is printed because the interlock of z reads s and not sbg.

| Command | Corner | Case | Gate skew | Vout error at the sample | Vout error 5 ns before the edge | SBG off to z on |
|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml pad_skew --corner tt` | tt | undelayed | 0.363 ns | 0.3110 mV | 0.1709 mV | 3.67 ns |
| | tt | delayed | 2.377 ns | 0.3107 mV | 0.1706 mV | 1.59 ns |

The delay added 2.014 ns of skew at the gates. Vout moved by -0.29 uV at the sample and 5 ns before the edge, far inside 0.2 mV. The bench compares Vout at the sample with vs at the same instant, where vs dips by 0.33 mV at the clock edge, so its first reading is about 0.14 mV above its second. The loop benches read vs 50 ns ahead of the sample for that reason (Design failures, Loop and benches).

## Reset released in each sub-phase

This run covers the release in case R11 of the design review. The clock starts at 1 us in sub-phase a, and rst_n is released in mid p (1.75 us), mid c (2.25 us), mid i (2.75 us) or mid a (3.25 us). The release is synchronised to the first rising edge that follows a low clock, so the first sub-phase a starts at 2, 3, 3 and 4 us. benches/release.spice writes one raw file for each case, and `scripts/figures.py release` times the gates from the release on. A case fails if any sub-phase after the release lacks one of its edges, so every printed case came in order.

The figures are the smallest break-before-make gap, the shortest pulse on any gate net, the longest time for which z and s are on together, the same for any two of SZ, SP and SH, and Vout - (1 + x)·vs/2 at x = 0.4 as the limit of the last three samples of a 28.1 us run. The rows that apply are switch_gap (at least 1 ns), switch_pulse (at least 400 ns), switch_overlap (0 ns) and function (±15 mV).

| Command | Corner | Release in | First a | Smallest gap | Shortest pulse | z with s | SZ, SP, SH | Vout error |
|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml release --corner tt` | tt | p | 2 us | 1.94 ns | 486 ns | 0 ns | 0 ns | 0.085 mV |
|  | tt | c | 3 us | 1.94 ns | 486 ns | 0 ns | 0 ns | 0.084 mV |
|  | tt | i | 3 us | 1.94 ns | 486 ns | 0 ns | 0 ns | 0.084 mV |
|  | tt | a | 4 us | 1.94 ns | 486 ns | 0 ns | 0 ns | 0.085 mV |
| `signoff sim signoff/laurel.toml release --corner ss_hot` | ss_hot | p | 2 us | 3.17 ns | 477 ns | 0 ns | 0 ns | -0.771 mV |
|  | ss_hot | c | 3 us | 3.17 ns | 477 ns | 0 ns | 0 ns | -0.770 mV |
|  | ss_hot | i | 3 us | 3.17 ns | 477 ns | 0 ns | 0 ns | -0.770 mV |
|  | ss_hot | a | 4 us | 3.17 ns | 477 ns | 0 ns | 0 ns | -0.760 mV |
| `signoff sim signoff/laurel.toml release --corner ff_cold` | ff_cold | p | 2 us | 1.30 ns | 490 ns | 0 ns | 0 ns | 0.248 mV |
|  | ff_cold | c | 3 us | 1.30 ns | 490 ns | 0 ns | 0 ns | 0.247 mV |
|  | ff_cold | i | 3 us | 1.30 ns | 490 ns | 0 ns | 0 ns | 0.247 mV |
|  | ff_cold | a | 4 us | 1.30 ns | 490 ns | 0 ns | 0 ns | 0.247 mV |

At tt the Vout error agrees with that of the loop bench in the CI run (0.084 mV) within 1 uV, so the release point leaves no trace once the loop runs. The gaps read both gate nets of each switch.

## Crossings of the ranges

The locked corners put slow transistors with the low supply and worst-case passives, and fast transistors with the high supply and best-case passives. The crossing runs combine the ends of the ranges in the other ways that the specification allows. ss_cold is the locked corner of that name. Each passive corner keeps the supply and temperature of the transistor corner it comes from.

| Corner | Transistors | vs | vdd_logic | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 125 C | bcs |
| ss_cold_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ss_hot_bcs | ss | 3.0 V | 1.08 V | 125 C | bcs |
| ff_cold_wcs | ff | 3.6 V | 1.32 V | -40 C | wcs |

`make crossings` ran `signoff run runs/crossings.toml`, the shortest bench of every block at each of these corners, judged by the rows of each block's own configuration with the same limits. It ended SIGNOFF PASS, with all 23 rows met at every crossing.

| Bench, figure | Row, limit | ss_cold | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| ota_dc, out_error_mv | ota_output_error, at most 0.15 mV | 0.022 mV | 0.021 mV | 0.022 mV | 0.021 mV | 0.081 mV |
| ota_ac, phase_margin_deg | ota_stability, at least 60 deg | 86.7 deg | 85.8 deg | 86.0 deg | 85.9 deg | 86.6 deg |
| buffer_ac, phase_margin_deg | buffer_stability, at least 60 deg | 78.5 deg | 62.0 deg | 63.8 deg | 62.1 deg | 80.4 deg |
| buffer_tran, settle_ns | buffer_recovery, at most 800 ns | 434 ns | 341 ns | 350 ns | 458 ns | 431 ns |
| level_shifter_delay, delay_ns | shifter_delay, at most 3 ns | 1.71 ns | 1.80 ns | 1.71 ns | 2.47 ns | 0.89 ns |
| level_shifter_low_delay, delay_ns | shifter_low_delay, at most 3 ns | 1.60 ns | 1.68 ns | 1.60 ns | 2.29 ns | 0.84 ns |
| clock_timer_act, act_us | clock_timer_act, 2 to 50 us | 8.99 us | 3.06 us | 4.48 us | 3.21 us | 8.50 us |
| pad_driver_edge, edge_ns | pad_driver_edge, at most 2 ns | 0.38 ns | 0.51 ns | 0.35 ns | 0.56 ns | 0.32 ns |
| sw_driver_edge, edge_ns | sw_driver_edge, at most 2 ns | 0.36 ns | 0.39 ns | 0.36 ns | 0.49 ns | 0.24 ns |
| sw_inv_delay, delay_ns | sw_inv_delay, at most 1 ns | 0.37 ns | 0.36 ns | 0.37 ns | 0.41 ns | 0.29 ns |
| sw_nand2_delay, delay_ns | sw_nand2_delay, at most 1 ns | 0.39 ns | 0.38 ns | 0.39 ns | 0.44 ns | 0.33 ns |
| sw_nand3_delay, delay_ns | sw_nand3_delay, at most 1 ns | 0.40 ns | 0.38 ns | 0.40 ns | 0.44 ns | 0.33 ns |
| sw_nand4_delay, delay_ns | sw_nand4_delay, at most 1 ns | 0.49 ns | 0.46 ns | 0.49 ns | 0.54 ns | 0.39 ns |
| sw_nor2_delay, delay_ns | sw_nor2_delay, at most 1 ns | 0.34 ns | 0.31 ns | 0.34 ns | 0.37 ns | 0.26 ns |
| sw_aoi21_delay, delay_ns | sw_aoi21_delay, at most 1 ns | 0.29 ns | 0.26 ns | 0.29 ns | 0.32 ns | 0.22 ns |
| sw_sense_delay, delay_ns | sw_sense_delay, at most 1 ns | 0.46 ns | 0.47 ns | 0.46 ns | 0.53 ns | 0.39 ns |
| sw_array, settle_tau_ns | switch_settling, at most 100 ns | 68.9 ns | 55.2 ns | 68.9 ns | 82.8 ns | 33.5 ns |
| loop, vm_error_mv | function, ±15 mV | 0.020 mV | -0.090 mV | 0.351 mV | -0.015 mV | -0.029 mV |
| loop, min_gap_ns | switch_gap, at least 1 ns | 2.19 ns | 2.37 ns | 2.15 ns | 3.08 ns | 1.33 ns |
| loop, edge_ns | switch_edge, at most 30 ns | 18.2 ns | 20.5 ns | 17.8 ns | 26.0 ns | 11.8 ns |
| loop, pulse_ns | switch_pulse, at least 400 ns | 485 ns | 483 ns | 485 ns | 478 ns | 490 ns |
| loop, overlap_ns | switch_overlap, 0 ns | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| loop, pad_overlap_ns | none (z with s) | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| loop, rail_excess_v | rail_excess, at most 0.1 V | 0.069 V | 0.044 V | 0.073 V | 0.032 V | 0.055 V |
| loop, vmax_device_v | none (Device voltages in the datasheet) | 3.05 V | 3.04 V | 3.05 V | 3.03 V | 3.66 V |

The buffer keeps the least margin, 62.0 deg at ff_hot_low and 62.1 deg at ss_hot_bcs, each with 40 pF at mid-range input and the strays present. Its Miller capacitors are kit MIM, which best-case passives make about 10 % smaller, and they were widened from 20 to 21 um when these crossings first gave 59.8 deg (Design failures, Noise and stability benches). The clock-loss timer acts after 3.06 us at ff_hot_low, the shortest, inside its 2 to 50 us. At ff_cold_wcs the largest device voltage is 3.66 V, at vs = 3.6 V.
