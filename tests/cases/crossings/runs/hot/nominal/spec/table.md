| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Split at sense enable | at least 90 | 71.5 | mV | hot | 71.5 | 71.5 | missed on the schematic |
