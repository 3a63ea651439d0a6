| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer phase margin, extracted buffer | at least 60 | 70 | deg | fast | 70 | 75 | met |
