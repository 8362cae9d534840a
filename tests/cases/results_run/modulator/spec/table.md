| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SVMA1 open-loop DC gain, lowest over differential outputs within +-0.3 V | at least 46 | 55.4 | dB | slow_hot | 55.4 | 61.5 | met on the schematic |
| Transistors, untrimmed: triangle-weighted bitstream mean error at +0.5 FS, every corner | at most 0.02 | 0.0038 | FS | fast_hot | 0.0019 | 0.0038 | met on the schematic |
