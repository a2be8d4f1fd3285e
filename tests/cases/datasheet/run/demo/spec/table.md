| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached | at most 3.2 | 3.1672 | GHz | fast | 2.8689 | 3.1672 | met on the schematic |
| largest \|Iup - Idn\|, every mismatch sample | at most 4 | 1.25 | uA | typical sample 3 | 0.5 | 1.25 | met on the schematic |
| least phase margin (model) | at least 50 | 56.52 | deg | fast | 56.52 | 57.34 | not measured |
| power from both supplies in lock | at most 100 |  | mW |  |  |  | not measured |
| calibration ramp over its nominal | at least 0.75, at most 1.3 | 1.237 |  | slow | 0.783 | 1.237 | met on the schematic |
