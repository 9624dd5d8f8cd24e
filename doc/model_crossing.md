# Lower crossing moved across one code at ff

Written by `make model-crossing` (tools/model_records.py). The model bench runs at ff_125C_1v89 on the extracted core with vref stepped by 2.2 mV, which moves the lower crossing by about 0.1 code a step, and each run fits the model and converts on the transistors.

Command: `signoff sim signoff/toltap.toml model --corner ff_125C_1v89 --samples 0 --at vref=1.18900,1.19120,1.19340,1.19560,1.19780,1.20000,1.20220,1.20440,1.20660,1.20880,1.21100 -j 11`. 11 runs, 0 outside ±2 codes, 5 with c1 differing between the model and the transistors.

| vref | Transistor c1 | Model c1 | Transistor VT code | Model VT code | Difference |
|---|---|---|---|---|---|
| 1.18900 V | 84 | 83 | 113 | 112 | -1 |
| 1.19120 V | 84 | 83 | 113 | 112 | -1 |
| 1.19340 V | 84 | 83 | 113 | 112 | -1 |
| 1.19560 V | 84 | 83 | 113 | 112 | -1 |
| 1.19780 V | 83 | 83 | 112 | 112 | +0 |
| 1.20000 V | 83 | 83 | 110 | 110 | +0 |
| 1.20220 V | 83 | 83 | 110 | 110 | +0 |
| 1.20440 V | 83 | 83 | 110 | 110 | +0 |
| 1.20660 V | 83 | 83 | 110 | 110 | +0 |
| 1.20880 V | 83 | 83 | 110 | 110 | +0 |
| 1.21100 V | 83 | 82 | 110 | 110 | +0 |
