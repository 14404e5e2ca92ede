| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Margin, mean minus 3 sigma | at least 60 | 250.1 | mV | cold, 3sigma of 3 samples | 250.1 | 262.4 | met on the schematic |
| Margin, stretch | at least 400 | 255 | mV | cold | 255 | 255 | missed on the schematic (stretch) |
