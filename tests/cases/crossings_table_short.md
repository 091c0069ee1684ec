| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up after a supply ramp | at most 5 | 3.1 | ms | cold_3v3 ramp=1u | 0 | 3.1 | met on the schematic |
| Test-path error, own supply | at most 12 | 0.25 | mV | cold_3v3 | 0.25 | 0.25 | met on the schematic |
