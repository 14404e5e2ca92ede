| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Margin, mean minus 3 sigma | at least 60 | 211.38 | mV | hot, 3sigma of 3 samples | 211.38 | 247.83 | met on the schematic |
| Margin, stretch | at least 400 | 236.2 | mV | hot | 236.2 | 236.2 | missed on the schematic (stretch) |
