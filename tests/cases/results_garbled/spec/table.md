| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The bias block starts on a fast and a slow supply ramp | at least 1 | 0 |  | tt sample 1 | 0 | 0 | missed on the schematic |
| vmid | at least 0.85, at most 0.95 | 0.89701 | V | tt | 0.89701 | 0.89701 | met on the schematic |
| Integrated rms jitter | at most 1.5 |  | ps |  |  |  | not measured |
| Stretch goal | at most 1.1 |  | ps |  |  |  | not measured (stretch) |
| failing and pending | at least 5 | 0.85218 |  | ss_hot | 0.85218 | 0.94186 | missed on the schematic |
| failing row | at most 0.5 | 0.94186 | V | ff_cold | 0.85218 | 0.94186 | missed on the schematic |
| figure never printed | at most 0.5 |  |  |  |  |  | not measured |
