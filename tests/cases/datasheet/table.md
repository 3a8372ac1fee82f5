| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ripple at the filtered pin, peak to peak | at most 10 | 6.2 | mV | fast_hot | 5.0 | 6.2 | met on the schematic |
