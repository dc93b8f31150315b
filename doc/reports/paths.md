# Timed paths

Written by `numpisheet paths --workers 4 --report doc/reports/paths.md` at commit bce77d477f90. OpenSTA's path delay on our SDF against ngspice of the whole netlist, input 50% to output 50%; the error is |OpenSTA - ngspice| / ngspice.

| Library | Paths | Worst error (%) |
|---|---|---|
| hd | 30 | 3.12 |
| hdll | 24 | 3.39 |

| Library | Input | Edge | Output | Edge | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---|---|---|---|
| hd | i1 | rise | o1_1 | rise | 843.0 | 818.9 | 2.95 |
| hd | i1 | rise | o1_2 | rise | 3276.0 | 3244.5 | 0.97 |
| hd | i1 | rise | o1_3 | fall | 6021.8 | 6035.0 | 0.22 |
| hd | i1 | rise | o1_4 | fall | 6022.2 | 6035.4 | 0.22 |
| hd | i1 | fall | o1_1 | fall | 508.2 | 507.8 | 0.08 |
| hd | i1 | fall | o1_2 | fall | 1441.3 | 1475.1 | 2.29 |
| hd | i1 | fall | o1_3 | rise | 5000.6 | 5045.6 | 0.89 |
| hd | i1 | fall | o1_4 | rise | 5000.9 | 5045.9 | 0.89 |
| hd | i2 | rise | o2_1 | fall | 1193.5 | 1157.4 | 3.12 |
| hd | i2 | rise | o2_2 | rise | 4685.9 | 4655.4 | 0.66 |
| hd | i2 | rise | o2_3 | rise | 6249.2 | 6217.6 | 0.51 |
| hd | i2 | rise | o2_4 | rise | 6268.9 | 6237.4 | 0.51 |
| hd | i2 | fall | o2_1 | rise | 1499.8 | 1461.5 | 2.62 |
| hd | i2 | fall | o2_2 | fall | 3900.9 | 3866.1 | 0.90 |
| hd | i2 | fall | o2_3 | fall | 4789.1 | 4796.6 | 0.16 |
| hd | i2 | fall | o2_4 | fall | 4809.8 | 4816.9 | 0.15 |
| hd | i3 | rise | o3_1 | rise | 988.4 | 979.1 | 0.94 |
| hd | i3 | rise | o3_2 | rise | 1812.9 | 1801.3 | 0.64 |
| hd | i3 | rise | o3_3 | fall | 2577.4 | 2579.2 | 0.07 |
| hd | i3 | rise | o3_4 | fall | 2566.8 | 2568.4 | 0.06 |
| hd | i3 | fall | o3_1 | fall | 1737.7 | 1731.0 | 0.39 |
| hd | i3 | fall | o3_2 | fall | 2522.3 | 2509.6 | 0.51 |
| hd | i3 | fall | o3_3 | rise | 3391.3 | 3396.8 | 0.16 |
| hd | i3 | fall | o3_4 | rise | 3380.5 | 3385.9 | 0.16 |
| hd | i4 | rise | o4_1 | fall | 392.7 | 386.5 | 1.60 |
| hd | i4 | rise | o4_2 | fall | 6452.6 | 6498.0 | 0.70 |
| hd | i4 | rise | o4_3 | fall | 6436.0 | 6481.6 | 0.70 |
| hd | i4 | fall | o4_1 | rise | 1919.2 | 1905.6 | 0.71 |
| hd | i4 | fall | o4_2 | rise | 7924.2 | 7994.7 | 0.88 |
| hd | i4 | fall | o4_3 | rise | 7908.1 | 7978.6 | 0.88 |
| hdll | i1 | rise | o1_1 | rise | 966.8 | 938.9 | 2.97 |
| hdll | i1 | rise | o1_2 | rise | 3801.0 | 3770.8 | 0.80 |
| hdll | i1 | rise | o1_3 | fall | 6755.6 | 6764.1 | 0.13 |
| hdll | i1 | rise | o1_4 | fall | 6755.9 | 6764.5 | 0.13 |
| hdll | i1 | fall | o1_1 | fall | 574.0 | 572.6 | 0.24 |
| hdll | i1 | fall | o1_2 | fall | 1610.7 | 1641.3 | 1.86 |
| hdll | i1 | fall | o1_3 | rise | 5739.8 | 5778.9 | 0.68 |
| hdll | i1 | fall | o1_4 | rise | 5740.2 | 5779.2 | 0.68 |
| hdll | i2 | rise | o2_1 | fall | 1379.5 | 1334.4 | 3.39 |
| hdll | i2 | rise | o2_2 | rise | 5278.5 | 5233.7 | 0.86 |
| hdll | i2 | rise | o2_3 | rise | 7058.2 | 7008.7 | 0.71 |
| hdll | i2 | rise | o2_4 | rise | 7078.0 | 7028.4 | 0.71 |
| hdll | i2 | fall | o2_1 | rise | 1741.7 | 1697.0 | 2.63 |
| hdll | i2 | fall | o2_2 | fall | 4362.5 | 4323.0 | 0.91 |
| hdll | i2 | fall | o2_3 | fall | 5324.7 | 5334.4 | 0.18 |
| hdll | i2 | fall | o2_4 | fall | 5345.3 | 5354.6 | 0.17 |
| hdll | i3 | rise | o3_1 | rise | 1073.9 | 1065.4 | 0.80 |
| hdll | i3 | rise | o3_2 | rise | 2042.9 | 2030.9 | 0.59 |
| hdll | i3 | rise | o3_3 | fall | 2919.5 | 2919.5 | 0.00 |
| hdll | i3 | rise | o3_4 | fall | 2908.9 | 2908.8 | 0.00 |
| hdll | i3 | fall | o3_1 | fall | 1819.2 | 1813.8 | 0.30 |
| hdll | i3 | fall | o3_2 | fall | 2735.0 | 2722.7 | 0.45 |
| hdll | i3 | fall | o3_3 | rise | 3743.7 | 3750.1 | 0.17 |
| hdll | i3 | fall | o3_4 | rise | 3732.8 | 3739.3 | 0.17 |
