# Runs outside CI

These runs check cases that the rows of CI do not reach. Each was run once with the command shown, from a clean build (`make all`), and its figures are copied from what the bench printed. The freeze run used the schematic of every block. The hold, stiction, sequencing and residue runs used the extracted OTA and switch array, on the design before the 16.2 pF on VR was added, except where a row says the present design. Their benches are listed in signoff/laurel.toml with no row, so `signoff run` leaves them out.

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

