| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least vds - vdsat over every saturated transistor | at least 50 | 26.03 | mV | hot | 26.03 | 26.03 | missed on the schematic |
