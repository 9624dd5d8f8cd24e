# VT code against a threshold shift on the model

Written by `make model-threshold` (tools/model_records.py) after a whole `signoff run signoff/toltap.toml`. Each corner's parameters are those that the model bench of that run fitted on the extracted core at that corner, and only the model's threshold is moved. An ideal sensor moves its VT code by the shift in codes of 2.34375 mV.

### tt_027C_1v80

Parameters from build/signoff/toltap/spec/model/tt_027C_1v80/model_params.txt.

| Threshold shift | c1 | c2 | VT code | Code move | Shift in codes | Difference |
|---|---|---|---|---|---|---|
| -60 mV | 98 | 176 | 147 | -30 | -25.6 | -4.4 |
| -50 mV | 100 | 178 | 152 | -25 | -21.3 | -3.7 |
| -40 mV | 102 | 180 | 156 | -21 | -17.1 | -3.9 |
| -30 mV | 104 | 182 | 161 | -16 | -12.8 | -3.2 |
| -20 mV | 106 | 184 | 166 | -11 | -8.5 | -2.5 |
| -10 mV | 108 | 187 | 172 | -5 | -4.3 | -0.7 |
| +0 mV | 111 | 189 | 177 | +0 | +0.0 | +0.0 |
| +10 mV | 113 | 191 | 182 | +5 | +4.3 | +0.7 |
| +20 mV | 115 | 193 | 186 | +9 | +8.5 | +0.5 |
| +30 mV | 117 | 195 | 191 | +14 | +12.8 | +1.2 |
| +40 mV | 119 | 197 | 196 | +19 | +17.1 | +1.9 |
| +50 mV | 121 | 199 | 200 | +23 | +21.3 | +1.7 |
| +60 mV | 123 | 201 | 205 | +28 | +25.6 | +2.4 |

### ss_n40C_1v71

Parameters from build/signoff/toltap/spec/model/ss_n40C_1v71/model_params.txt.

| Threshold shift | c1 | c2 | VT code | Code move | Shift in codes | Difference |
|---|---|---|---|---|---|---|
| -60 mV | 119 | 195 | 192 | -29 | -25.6 | -3.4 |
| -50 mV | 121 | 197 | 196 | -25 | -21.3 | -3.7 |
| -40 mV | 123 | 199 | 201 | -20 | -17.1 | -2.9 |
| -30 mV | 125 | 201 | 206 | -15 | -12.8 | -2.2 |
| -20 mV | 128 | 204 | 213 | -8 | -8.5 | +0.5 |
| -10 mV | 129 | 206 | 217 | -4 | -4.3 | +0.3 |
| +0 mV | 131 | 208 | 221 | +0 | +0.0 | +0.0 |
| +10 mV | 133 | 210 | 226 | +5 | +4.3 | +0.7 |
| +20 mV | 136 | 212 | 231 | +10 | +8.5 | +1.5 |
| +30 mV | 138 | 214 | 236 | +15 | +12.8 | +2.2 |
| +40 mV | 140 | 216 | 240 | +19 | +17.1 | +1.9 |
| +50 mV | 142 | 219 | 247 | +26 | +21.3 | +4.7 |
| +60 mV | 144 | 221 | 252 | +31 | +25.6 | +5.4 |

### ff_125C_1v89

Parameters from build/signoff/toltap/spec/model/ff_125C_1v89/model_params.txt.

| Threshold shift | c1 | c2 | VT code | Code move | Shift in codes | Difference |
|---|---|---|---|---|---|---|
| -60 mV | 70 | 148 | 82 | -28 | -25.6 | -2.4 |
| -50 mV | 72 | 150 | 87 | -23 | -21.3 | -1.7 |
| -40 mV | 74 | 152 | 91 | -19 | -17.1 | -1.9 |
| -30 mV | 77 | 154 | 96 | -14 | -12.8 | -1.2 |
| -20 mV | 79 | 156 | 101 | -9 | -8.5 | -0.5 |
| -10 mV | 81 | 158 | 106 | -4 | -4.3 | +0.3 |
| +0 mV | 83 | 160 | 110 | +0 | +0.0 | +0.0 |
| +10 mV | 85 | 163 | 117 | +7 | +4.3 | +2.7 |
| +20 mV | 87 | 165 | 122 | +12 | +8.5 | +3.5 |
| +30 mV | 89 | 167 | 126 | +16 | +12.8 | +3.2 |
| +40 mV | 92 | 169 | 131 | +21 | +17.1 | +3.9 |
| +50 mV | 94 | 171 | 136 | +26 | +21.3 | +4.7 |
| +60 mV | 96 | 173 | 140 | +30 | +25.6 | +4.4 |
