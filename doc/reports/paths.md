# Timed paths

Written by `numpisheet paths --workers 4 --report doc/reports/paths.md` at commit d27218c8c8ab. OpenSTA's path delay on our SDF against ngspice of the whole netlist, input 50% to output 50%; the error is |OpenSTA - ngspice| / ngspice.

| Library | Paths | Worst error (%) |
|---|---|---|
| hd | 30 | 3.02 |
| hdll | 24 | 3.30 |

| Library | Input | Edge | Output | Edge | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---|---|---|---|
| hd | i1 | rise | o1_1 | rise | 824.6 | 818.9 | 0.70 |
| hd | i1 | rise | o1_2 | rise | 3256.6 | 3244.5 | 0.37 |
| hd | i1 | rise | o1_3 | fall | 6002.4 | 6035.0 | 0.54 |
| hd | i1 | rise | o1_4 | fall | 6002.7 | 6035.4 | 0.54 |
| hd | i1 | fall | o1_1 | fall | 510.5 | 507.8 | 0.53 |
| hd | i1 | fall | o1_2 | fall | 1443.4 | 1475.1 | 2.15 |
| hd | i1 | fall | o1_3 | rise | 5001.8 | 5045.6 | 0.87 |
| hd | i1 | fall | o1_4 | rise | 5002.1 | 5045.9 | 0.87 |
| hd | i2 | rise | o2_1 | fall | 1192.4 | 1157.4 | 3.02 |
| hd | i2 | rise | o2_2 | rise | 4679.0 | 4655.4 | 0.51 |
| hd | i2 | rise | o2_3 | rise | 6230.7 | 6217.6 | 0.21 |
| hd | i2 | rise | o2_4 | rise | 6250.4 | 6237.4 | 0.21 |
| hd | i2 | fall | o2_1 | rise | 1499.2 | 1461.5 | 2.58 |
| hd | i2 | fall | o2_2 | fall | 3898.3 | 3866.1 | 0.83 |
| hd | i2 | fall | o2_3 | fall | 4787.1 | 4796.6 | 0.20 |
| hd | i2 | fall | o2_4 | fall | 4807.8 | 4816.9 | 0.19 |
| hd | i3 | rise | o3_1 | rise | 988.2 | 979.1 | 0.93 |
| hd | i3 | rise | o3_2 | rise | 1813.3 | 1801.3 | 0.67 |
| hd | i3 | rise | o3_3 | fall | 2576.8 | 2579.2 | 0.09 |
| hd | i3 | rise | o3_4 | fall | 2566.1 | 2568.4 | 0.09 |
| hd | i3 | fall | o3_1 | fall | 1737.5 | 1731.0 | 0.37 |
| hd | i3 | fall | o3_2 | fall | 2520.0 | 2509.6 | 0.41 |
| hd | i3 | fall | o3_3 | rise | 3380.0 | 3396.8 | 0.50 |
| hd | i3 | fall | o3_4 | rise | 3369.1 | 3385.9 | 0.50 |
| hd | i4 | rise | o4_1 | fall | 390.3 | 386.5 | 0.98 |
| hd | i4 | rise | o4_2 | fall | 6431.5 | 6498.0 | 1.02 |
| hd | i4 | rise | o4_3 | fall | 6414.9 | 6481.6 | 1.03 |
| hd | i4 | fall | o4_1 | rise | 1914.8 | 1905.6 | 0.48 |
| hd | i4 | fall | o4_2 | rise | 7902.0 | 7994.7 | 1.16 |
| hd | i4 | fall | o4_3 | rise | 7885.9 | 7978.6 | 1.16 |
| hdll | i1 | rise | o1_1 | rise | 944.8 | 938.9 | 0.63 |
| hdll | i1 | rise | o1_2 | rise | 3778.1 | 3770.8 | 0.19 |
| hdll | i1 | rise | o1_3 | fall | 6731.9 | 6764.1 | 0.48 |
| hdll | i1 | rise | o1_4 | fall | 6732.2 | 6764.5 | 0.48 |
| hdll | i1 | fall | o1_1 | fall | 575.3 | 572.6 | 0.47 |
| hdll | i1 | fall | o1_2 | fall | 1612.1 | 1641.3 | 1.78 |
| hdll | i1 | fall | o1_3 | rise | 5740.1 | 5778.9 | 0.67 |
| hdll | i1 | fall | o1_4 | rise | 5740.4 | 5779.2 | 0.67 |
| hdll | i2 | rise | o2_1 | fall | 1378.3 | 1334.4 | 3.30 |
| hdll | i2 | rise | o2_2 | rise | 5269.7 | 5233.7 | 0.69 |
| hdll | i2 | rise | o2_3 | rise | 7034.1 | 7008.7 | 0.36 |
| hdll | i2 | rise | o2_4 | rise | 7053.8 | 7028.4 | 0.36 |
| hdll | i2 | fall | o2_1 | rise | 1741.1 | 1697.0 | 2.60 |
| hdll | i2 | fall | o2_2 | fall | 4360.4 | 4323.0 | 0.86 |
| hdll | i2 | fall | o2_3 | fall | 5322.6 | 5334.4 | 0.22 |
| hdll | i2 | fall | o2_4 | fall | 5343.2 | 5354.6 | 0.21 |
| hdll | i3 | rise | o3_1 | rise | 1073.8 | 1065.4 | 0.79 |
| hdll | i3 | rise | o3_2 | rise | 2043.3 | 2030.9 | 0.61 |
| hdll | i3 | rise | o3_3 | fall | 2917.6 | 2919.5 | 0.07 |
| hdll | i3 | rise | o3_4 | fall | 2907.0 | 2908.8 | 0.06 |
| hdll | i3 | fall | o3_1 | fall | 1818.9 | 1813.8 | 0.28 |
| hdll | i3 | fall | o3_2 | fall | 2732.3 | 2722.7 | 0.35 |
| hdll | i3 | fall | o3_3 | rise | 3731.3 | 3750.1 | 0.50 |
| hdll | i3 | fall | o3_4 | rise | 3720.5 | 3739.3 | 0.50 |
