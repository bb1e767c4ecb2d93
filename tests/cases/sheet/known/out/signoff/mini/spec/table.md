| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of the block; transistors | at least 2 | 2.5 | ratio | slow | 2.5 | 4.5 | met on the schematic |
| leakage of the block \| both pins; transistors | at most 40 | 35.25 | uA | fast | 25 | 35.25 | met on the schematic |
| offset, 3 sigma over 40 samples; transistors | at least -4, at most 4 | 2 | mV | slow, 3sigma of 40 samples | -1.5 | 2 | met on the schematic |
| largest DNL magnitude; model | at most 1 |  | LSB |  |  |  | not measured |
| failed checks of the logic bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| leak_hot | at most 40 | 38 | uA | fast temp=125 | 38 | 38 | met on the schematic |
