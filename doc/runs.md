# Runs outside CI

These runs check cases that the rows of CI do not reach. Each was run once with the command shown, from a clean build (`make all`), and its figures are copied from what the bench printed. The freeze run used the schematic of every block. The hold, stiction, sequencing and residue runs used the extracted OTA and switch array, on the design before the 16.2 pF on VR was added, except where a row says the present design. The pad-skew, release and crossing runs used the present design, with the extracted OTA and switch array and the schematic of every other block, as the loop benches do. Their benches are listed in signoff/laurel.toml with no row, so `signoff run` leaves them out. The crossing corners are defined in signoff/crossings.toml, which has no rows and which CI never reads.

## Clock loss and logic-rail loss

The clock stops high in sub-phase c (case 0) or low in sub-phase i (case 1), or vdd_logic falls away in sub-phase c while the clock runs on (case 2). rst_n stays high, so only the clock-loss timer can end phase s. The figure is the time from the start of s until z closes again, and the field left on each pad and on N at 20 us. The pads and N must be back at Vout within 10 us.

| Command | Corner | Case 0 | Case 1 | Case 2 | Largest field at 20 us |
|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml freeze --corner ss_hot` | ss_hot | 6.56 us | 6.56 us | 6.56 us | 4 uV |

## Vout held from the end of a to the end of p

Cc samples Vout when SR opens at the end of sub-phase p, 985 ns after the pad kick, so Vout must not move between the end of a and the end of p. The figure is Vout at the end of p minus Vout at the end of a, in the 12th sample, with a pad A stray alone at x = 0 (case 1) and with both strays at x = -0.5 (case 2) and x = 0.5 (case 3). It must stay below 20 uV.

| Command | Corner | Case 1 | Case 2 | Case 3 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml hold --corner ss_hot` | ss_hot | -18 uV | -15.5 uV | 29 uV, missed |
| `signoff sim signoff/laurel.toml hold --corner ff_cold` | ff_cold | -24 uV, missed | -65.8 uV, missed | 17 uV |
| the same, present design with C_VR | ff_cold | -24 uV, missed | -65.2 uV, missed | 17 uV |

## Both ends of the stretch range

The loop runs at x = -0.8 and 0.8 from its own preset, with both strays. The figures are Vout as a share of vs and the charge on the C1 gap against the charge on the C2 gap, both late in the last sub-phase i. Vout must stay inside 0.1 to 0.9 of vs and the charges must agree within 1 %.

| Command | Corner | x | Vout / vs | Q1 / Q2 - 1 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml stiction --corner tt` | tt | -0.8 | 0.1001 | -0.047 % |
| | tt | 0.8 | 0.8995 | 0.327 % |

## Power-up with vdd_logic 50 us late

vs comes up at 1 us and vdd_logic at 50 us, with clk and rst_n low until the logic rail is up. The figures are taken from 1.5 to 50 us: the largest product of the z and s gate nets (zero when no pad switch pair is ever on together), the largest voltage across either gap, and the largest current from vs. The last figure is Vout minus (1 + x) vs/2 at x = 0.4 once the loop has run 25 us.

| Command | Corner | z times s | Gap A | Gap B | Peak current from vs | Vout error after start |
|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml sequencing --corner tt` | tt | 2.5e-9 V² | 1.3 uV | 1.3 uV | 173 uA | -1.27 mV |

## Residue of the autozero kick on M

When za closes, the OTA output comes from H and kicks C3. The figure is M minus VR at the end of sub-phase a in the 12th sample, at x = 0 (case 1) and x = 0.5 (case 2). The difference is the residue that the autozero leaves, and it reaches Vout about five times larger.

| Command | Corner | Case 1 | Case 2 | Residue at x = 0.5 |
|---|---|---|---|---|
| `signoff sim signoff/laurel.toml residue --corner ss_hot` | ss_hot | 22 uV | 753 uV | 0.73 mV on M |

## Pad-driver skew

SAV and SBG share the gate net s and sb, so a skew between them cannot be set in the product. The skew run, for case R1 of the design review, sets one on purpose in a copy. The patch tests/cases/pad_skew.patch gives SBG and its dummies a gate net of their own (sbg, sbgb) from a second pad driver, whose input is a copy of s_drive through an RC and a comparator. scripts/pad_skew.sh applies it to copies of the switch network and of the cells netlist, then runs the loop at x = 0.4 with both strays twice, once with the copy undelayed and once delayed by 2 ns. Both runs have the same split drive, so only the delay differs between them.

The gate skew is the time from sb falling through vs/2 (the PMOS of SAV closing) to sbg rising through vs/2 (the NMOS of SBG closing), where the 12th sample enters c. Vout is compared with (1 + x)·vs/2 at the end of the 12th sample, where si starts to fall as in the loop benches, and again 5 ns before that clock edge. Vout must move by less than 0.2 mV between the two runs. The last column is the time from sbg falling to z rising, both at 10 % of vs, where the 12th sample enters a. It is printed because the interlock of z reads s and not sbg.

| Command | Corner | Case | Gate skew | Vout error at the sample | Vout error 5 ns before the edge | SBG off to z on |
|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml pad_skew --corner tt` | tt | undelayed | 0.366 ns | 0.2193 mV | -0.00748 mV | 3.67 ns |
| | tt | delayed | 2.367 ns | 0.2127 mV | -0.00751 mV | 1.64 ns |

The delay added 2.001 ns of skew at the gates. Vout moved by -6.6 uV at the sample and by -0.04 uV 5 ns before the edge, both well inside 0.2 mV.

The two readings differ by about 0.23 mV in both runs, mostly because vs dips by 0.35 mV at the clock edge, while the network draws its switching current through the 1 Ohm of the bench fixture, and the error is taken against vs at that instant. The -6.6 uV shift follows the difference of that dip between the runs (0.354 and 0.345 mV). The loop benches read their samples at the same instant, so the function figure at tt (0.212 mV) contains the same dip.

## Reset released in each sub-phase

This run covers the release in case R11 of the design review. The clock starts at 1 us in sub-phase a, and rst_n is released in mid p (1.75 us), mid c (2.25 us), mid i (2.75 us) or mid a (3.25 us). The release is synchronised to the first rising edge that follows a low clock, so the first sub-phase a starts at 2, 3, 3 and 4 us. benches/release.spice writes one raw file for each case, and `scripts/figures.py release` times the gates from the release on. A case fails if any sub-phase after the release lacks one of its edges, so every printed case came in order.

The figures are the smallest break-before-make gap, the shortest pulse on any gate net, the longest time for which z and s are on together, the same for any two of SZ, SP and SH, and Vout - (1 + x)·vs/2 at x = 0.4 as the limit of the last three samples of a 28.1 us run. The rows that apply are switch_gap (at least 1 ns), switch_pulse (at least 400 ns), switch_overlap (0 ns) and function (±15 mV).

| Command | Corner | Release in | First a | Smallest gap | Shortest pulse | z with s | SZ, SP, SH | Vout error |
|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml release --corner tt` | tt | p | 2 us | 2.69 ns | 486 ns | 0 ns | 0 ns | 0.212 mV |
| | tt | c | 3 us | 2.69 ns | 486 ns | 0 ns | 0 ns | 0.212 mV |
| | tt | i | 3 us | 2.69 ns | 486 ns | 0 ns | 0 ns | 0.212 mV |
| | tt | a | 4 us | 2.67 ns | 486 ns | 0 ns | 0 ns | 0.212 mV |
| `signoff sim signoff/laurel.toml release --corner ss_hot` | ss_hot | p | 2 us | 4.38 ns | 478 ns | 0 ns | 0 ns | -0.622 mV |
| | ss_hot | c | 3 us | 4.38 ns | 478 ns | 0 ns | 0 ns | -0.621 mV |
| | ss_hot | i | 3 us | 4.38 ns | 478 ns | 0 ns | 0 ns | -0.621 mV |
| | ss_hot | a | 4 us | 4.38 ns | 478 ns | 0 ns | 0 ns | -0.612 mV |
| `signoff sim signoff/laurel.toml release --corner ff_cold` | ff_cold | p | 2 us | 1.81 ns | 490 ns | 0 ns | 0 ns | 0.494 mV |
| | ff_cold | c | 3 us | 1.81 ns | 490 ns | 0 ns | 0 ns | 0.494 mV |
| | ff_cold | i | 3 us | 1.81 ns | 490 ns | 0 ns | 0 ns | 0.494 mV |
| | ff_cold | a | 4 us | 1.81 ns | 490 ns | 0 ns | 0 ns | 0.494 mV |

Over the four cases the longest switch edge was 16.0 ns at tt, 25.4 ns at ss_hot and 11.0 ns at ff_cold, and the largest rail excess 0.044, 0.038 and 0.052 V. These figures agree with those of the loop bench at the same corner (Laurel-Balance, Results) within 0.02 mV and 0.1 ns, so the release point leaves no trace once the loop runs.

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
| buffer_tran, settle_ns | none yet (the buffer-recovery budget of 800 ns is open) | 386 ns | 423 ns | 359 ns | 461 ns | 389 ns |
| level_shifter, slowest rise or fall of either shifter | none | 1.38 ns | 1.47 ns | 1.38 ns | 2.00 ns | 0.73 ns |
| level_shifter, powerup_ok | none (sub-phase a without vdd_logic) | 1 | 1 | 1 | 1 | 1 |
| sw_array, settle_tau_ns | switch_settling, at most 100 ns | 68.9 ns | 55.2 ns | 68.9 ns | 82.8 ns | 33.5 ns |
| loop, vm_error_mv | function, ±15 mV | 0.161 mV | 0.0077 mV | 0.463 mV | 0.070 mV | 0.285 mV |
| loop, min_gap_ns | switch_gap, at least 1 ns | 2.99 ns | 3.30 ns | 2.86 ns | 4.21 ns | 1.89 ns |
| loop, edge_ns | switch_edge, at most 30 ns | 17.3 ns | 19.5 ns | 16.9 ns | 24.7 ns | 11.3 ns |
| loop, pulse_ns | switch_pulse, at least 400 ns | 485 ns | 483 ns | 485 ns | 478 ns | 490 ns |
| loop, overlap_ns | switch_overlap, 0 ns | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| loop, rail_excess_v | rail_excess, at most 0.1 V | 0.071 V | 0.042 V | 0.067 V | 0.039 V | 0.052 V |
| loop, vmax_device_v | none (3.3 V rating) | 3.05 V | 3.04 V | 3.05 V | 3.04 V | 3.65 V |

The buffer keeps the least margin. Its phase margin falls to 62.0 deg at ss_hot_bcs and 62.2 deg at ff_hot_low, in both cases with 40 pF at mid-range input. Its Miller capacitors are kit MIM capacitors with rhigh resistors in series, and best-case passives take 15 deg of margin at ss_cold (79.7 against 64.3 deg). The OTA, level-shifter and switch-array figures in the table are the same at ss_cold and ss_cold_bcs, because the only kit resistors and capacitors in their benches are the VR divider of the OTA and its capacitor. At ff_cold_wcs the largest device voltage is 3.65 V, the overstress at vs = 3.6 V that Laurel-Balance states under Results.
