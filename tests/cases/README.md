# Recorded ngspice output

Every `.txt` and `.cfg` file here was written by ngspice 45 from the deck beside it, run as `ngspice -b DECK` in the deck's own folder with `set num_threads=1` in `.spiceinit`. We keep them so that the readers are tested against the simulator's real output and not only against files that the tests write.

| Deck | Files written | Known answer |
|---|---|---|
| `rc.sp` | `rc_ac.txt`, `rc_tran.txt` | 1 kΩ and 159 pF low-pass, driven by 1 V AC and by a 1 MHz sine |
| `sparam/pads.sp` | `sparam_att0.txt` to `sparam_att24.txt` | matched Π pads of N + 0.8 dB with 0.3 pF on each port |
| `twotone/twotone_cubic.sp` | `twotone_cubic.txt`, `twotone_cubic.cfg` | y = x + (0.4/3) x³ at -10 dBm per tone, IIP3 +20 dBm |
| `compress/compress_tanh.sp` | `compress_tanh.txt`, `compress_tanh.cfg` | tanh limiter with a 1 V ceiling, stepped from -4 to +16 dBm |
| `settled/settled_pad.sp` | `settled_pad_-4.txt`, `settled_pad_6.txt` and their `.cfg`, `pad_ac.txt` | linear 6 dB pad with resistive bias feeds, started 0.6 mV and 0.2 mV above VDD, so each level's further movement undoes its shift; the AC run gives the gain |
| `hvgate/hvgate_pulses.sp` | `hvgate_first.txt`, `hvgate_second.txt` and their `.cfg` | every node of the gate-voltage reader at 0 V but for VCN at 0.2 V and pulses on one shifter's output bar and on the gate of S1, 2.9 and 2.6 V in the first record and 2.5 and 2.8 V in the second, with a 3.5 V pulse after the window |

The files show a few details that decks must match. A complex vector's name is repeated over its real and imaginary columns. Vectors from an earlier AC plot keep their plot prefix in the header (`ac5.v1f`), which the readers ignore because they go by column order. The sidecars are written from the control block with `echo "key value" > NAME.cfg`, and ngspice prints numbers there with six digits (`1.02E+09`).

The folders `sheet/` and `plots/` hold hand-written inputs instead: a made-up configuration with its limits and a signoff run's `values.csv` and `table.md` for the datasheet table, and a `model_codes.csv` in the layout that the model bench writes for the trim plot.
