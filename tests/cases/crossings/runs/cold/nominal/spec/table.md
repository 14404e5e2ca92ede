| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Split at sense enable | at least 90 |  | mV |  |  |  | not measured |
