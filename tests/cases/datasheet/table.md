Test input for tests/test_datasheet.py, in the form of spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak-to-peak resonant noise, passive over switched, high band (1.5 nH, 100 MHz) | at least 6 | 3.8538 | dB | ss_hot band=1 | 3.8538 | 7.4548 | missed on the schematic |
| Quiescent current on a quiet rail, reference current included | at most 400 | 216.76 | uA | tt | 216.76 | 216.76 | met on the schematic |
| Model suppression minus transistor suppression, high band | at least -1.5, at most 1.5 |  | dB |  |  |  | not measured |
