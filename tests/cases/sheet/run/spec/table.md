| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11, worst setting | at most -12 | -12.41 | dB | ss_hot | -13.2 | -12.41 | met on the schematic |
| IIP3 at 1 GHz | at least 20 | 24.49 | dBm | ss_hot | 24.49 | 39.07 | met on the schematic |
| IIP3 at 1.2 GHz | at least 26 |  | dBm |  |  |  | not measured (stretch) |
| IIP3, every mismatch sample | at least 20 | 34.88 | dBm | tt sample 2 | 34.88 | 35.47 | met on the schematic |
| Quiescent current | at most 10 | 0.781 | uA | tt | 0.781 | 0.781 | met on the schematic |
| Model against transistors | at most 3 |  | dB |  |  |  | not measured |
| Decoder bench mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Loss of the 24 dB branch | at least 25, at most 26.1 | 26.02 | dB | ss_hot | 25.53 | 26.02 | met |
