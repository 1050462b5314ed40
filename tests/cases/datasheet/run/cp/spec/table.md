| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Up/down current mismatch of the drawn pump over vctrl 0.4-1.3 V, on its extraction | at most 2 | 0.62307 | % | fs | 0.19883 | 0.62307 | met |
