| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error after each kick | at most 1 | 0.5 | mV | slow | 0.2 | 0.5 | met on the schematic |
| Output level before the kicks | at least 1.164, at most 1.236 | 1.23 | V | slow | 1.17 | 1.23 | met on the schematic |
| Average AVDD current with kicks running | at most 80 | 60 | uA | typical | 60 | 60 | met on the schematic |
| Output slew rate | at least 10 | 12.5 | V/us | slow | 12.5 | 12.5 | met on the schematic |
| Box temperature coefficient | at most 60 | 20 | ppm/C | typical vdd=3.3 | 10 | 20 | met on the schematic |
| Box temperature coefficient over mismatch | at most 60 | 40 | ppm/C | typical, 3sigma of 30 samples | 10 | 40 | met on the schematic |
| Model settling time against the transistors | at most 20 |  | % |  |  |  | not measured |
| INL from reference droop, predicted by the model | at most 0.25 | 0.4 | LSB | typical | 0.4 | 0.4 | missed on the schematic (stretch) |
| Failed checks of the controller bench | at most 0 | 0 | count | typical | 0 | 0 | met |
| Force-mode tracking error | at most 10 | 7 | mV | fast | 5 | 7 | met on the schematic |
