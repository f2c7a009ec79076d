| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least vds - vdsat over every saturated transistor | at least 50 | 50.85 | mV | cold | 50.85 | 50.85 | met on the schematic |
