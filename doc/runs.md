# Runs outside CI

These runs check cases that the rows of CI do not reach. Each was run once on the schematic with the command shown, from a clean build (`make all`), and its figures are copied from what the bench printed. Their benches are listed in signoff/laurel.toml with no row, so `signoff run` leaves them out.

## Clock loss and logic-rail loss

The clock stops high in sub-phase c (case 0) or low in sub-phase i (case 1), or vdd_logic falls away in sub-phase c while the clock runs on (case 2). rst_n stays high, so only the clock-loss timer can end phase s. The figure is the time from the start of s until z closes again, and the field left on each pad and on N at 20 us. The pads and N must be back at Vout within 10 us.

| Command | Corner | Case 0 | Case 1 | Case 2 | Largest field at 20 us |
|---|---|---|---|---|---|
| `signoff sim signoff/laurel.toml freeze --corner ss_hot` | ss_hot | 6.56 us | 6.56 us | 6.56 us | 4 uV |
