# VT code against a threshold shift on the model

Written by `make model-threshold` (tools/model_records.py) after a whole `signoff run signoff/toltap.toml`. Each corner's parameters are those that the model bench of that run fitted on the extracted core at that corner, and only the model's threshold is moved. An ideal sensor moves its VT code by the shift in codes of 2.34375 mV.

### tt_027C_1v80

Parameters from build/signoff/toltap/spec/model/tt_027C_1v80/model_params.txt.

| Threshold shift | c1 | c2 | VT code | Code move | Shift in codes | Difference |
|---|---|---|---|---|---|---|
| -60 mV | 98 | 176 | 150 | -26 | -25.6 | -0.4 |
| -50 mV | 100 | 178 | 154 | -22 | -21.3 | -0.7 |
| -40 mV | 102 | 180 | 158 | -18 | -17.1 | -0.9 |
| -30 mV | 104 | 182 | 162 | -14 | -12.8 | -1.2 |
| -20 mV | 106 | 184 | 166 | -10 | -8.5 | -1.5 |
| -10 mV | 108 | 186 | 170 | -6 | -4.3 | -1.7 |
| +0 mV | 111 | 189 | 176 | +0 | +0.0 | +0.0 |
| +10 mV | 113 | 191 | 180 | +4 | +4.3 | -0.3 |
| +20 mV | 115 | 193 | 184 | +8 | +8.5 | -0.5 |
| +30 mV | 117 | 195 | 188 | +12 | +12.8 | -0.8 |
| +40 mV | 119 | 197 | 192 | +16 | +17.1 | -1.1 |
| +50 mV | 121 | 199 | 196 | +20 | +21.3 | -1.3 |
| +60 mV | 123 | 201 | 200 | +24 | +25.6 | -1.6 |

### ss_n40C_1v71

Parameters from build/signoff/toltap/spec/model/ss_n40C_1v71/model_params.txt.

| Threshold shift | c1 | c2 | VT code | Code move | Shift in codes | Difference |
|---|---|---|---|---|---|---|
| -60 mV | 118 | 195 | 191 | -26 | -25.6 | -0.4 |
| -50 mV | 121 | 197 | 198 | -19 | -21.3 | +2.3 |
| -40 mV | 123 | 199 | 202 | -15 | -17.1 | +2.1 |
| -30 mV | 125 | 201 | 206 | -11 | -12.8 | +1.8 |
| -20 mV | 128 | 204 | 212 | -5 | -8.5 | +3.5 |
| -10 mV | 129 | 206 | 213 | -4 | -4.3 | +0.3 |
| +0 mV | 131 | 208 | 217 | +0 | +0.0 | +0.0 |
| +10 mV | 133 | 210 | 221 | +4 | +4.3 | -0.3 |
| +20 mV | 135 | 212 | 225 | +8 | +8.5 | -0.5 |
| +30 mV | 138 | 214 | 232 | +15 | +12.8 | +2.2 |
| +40 mV | 140 | 216 | 236 | +19 | +17.1 | +1.9 |
| +50 mV | 142 | 219 | 239 | +22 | +21.3 | +0.7 |
| +60 mV | 144 | 221 | 243 | +26 | +25.6 | +0.4 |

### ff_125C_1v89

Parameters from build/signoff/toltap/spec/model/ff_125C_1v89/model_params.txt.

| Threshold shift | c1 | c2 | VT code | Code move | Shift in codes | Difference |
|---|---|---|---|---|---|---|
| -60 mV | 70 | 148 | 94 | -27 | -25.6 | -1.4 |
| -50 mV | 72 | 150 | 98 | -23 | -21.3 | -1.7 |
| -40 mV | 74 | 152 | 102 | -19 | -17.1 | -1.9 |
| -30 mV | 77 | 154 | 109 | -12 | -12.8 | +0.8 |
| -20 mV | 79 | 156 | 113 | -8 | -8.5 | +0.5 |
| -10 mV | 81 | 158 | 117 | -4 | -4.3 | +0.3 |
| +0 mV | 83 | 160 | 121 | +0 | +0.0 | +0.0 |
| +10 mV | 85 | 163 | 124 | +3 | +4.3 | -1.3 |
| +20 mV | 87 | 165 | 128 | +7 | +8.5 | -1.5 |
| +30 mV | 89 | 167 | 132 | +11 | +12.8 | -1.8 |
| +40 mV | 92 | 169 | 139 | +18 | +17.1 | +0.9 |
| +50 mV | 94 | 171 | 143 | +22 | +21.3 | +0.7 |
| +60 mV | 96 | 173 | 147 | +26 | +25.6 | +0.4 |
