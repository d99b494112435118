| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim | at least 2410, at most 2470 | 2430.1 | MHz | ss_hot | 2430.1 | 2449.1 | met |
| Insertion loss at 2.44 GHz | at most 3.5 | 2.6123 | dB | tt | 2.45 | 2.6123 | met |
| Insertion loss at 2.44 GHz, mismatch samples | at most 3.5 | 2.31 | dB | tt sample 2 | 2.27 | 2.31 | met |
| Tone gain, typical | at least -3.5 | -2.29 | dB | tt | -2.29 | -2.29 | met |
| \|S21\| at 2.44 GHz, model against transistors | at most 0.5 | 0.0091 | dB | ss_hot | 0.007 | 0.0091 | met |
| Rejection at 1.5 GHz | at least 15 | 12.5 | dB | ss_hot | 12.5 | 25.77 | missed (stretch) |
| Cases the self-checking bench ran | at least 4 |  |  |  |  |  | not measured |
| Input rating, made up | at least 0 | 1.5 | dBm | ss_hot | 1.5 | 3.2 | met |
