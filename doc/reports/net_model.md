Source of the net model
=======================

Two sources for the linear model of the net, on the same 1320 fitting points. Both were replaced by the current-source driver of the level tables, whose figures on the same points are in `doc/reports/fit.md`. The points were simulated by `numpisheet simulate --set fit --out build/fit/points.csv --runs build/fit/runs --workers 6 at commit 48f4aab29cba-dirty`, which was commit 48f4aab with the changes of c4a3360 not yet committed. The reference deck has not changed since. Each table was written by `numpisheet fit --points P --trees tests/cases/trees --char data/char/ss_n40C_1v44` at the commit named, and is copied here unchanged. Each ratio is |model - ngspice| / max(2 ps, 5% of ngspice) of the iterated estimator's net. "past 1" counts the pin slews, sink arrivals and sink slews of a cell over their bound.

The iterated estimator's own source (commit c4a3360), fitted at Ceff to the table's 20-80 time and its slope with load:

| cell | points | sinks | driver slew worst | median | sink arrival worst | median | sink slew worst | median | past 1 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 160 | 432 | 18.814 | 1.482 | 1.409 | 0.056 | 7.814 | 1.575 | 383 |
| sky130_fd_sc_hdll__buf_8 | 160 | 432 | 17.409 | 1.388 | 1.249 | 0.055 | 7.673 | 1.482 | 361 |
| sky130_fd_sc_hd__xor2_1 | 160 | 384 | 0.546 | 0.058 | 0.133 | 0.014 | 0.552 | 0.058 | 0 |
| sky130_fd_sc_hdll__xor2_1 | 160 | 416 | 1.279 | 0.153 | 0.304 | 0.018 | 1.314 | 0.134 | 79 |
| sky130_fd_sc_hd__mux2_1 | 160 | 400 | 1.623 | 0.152 | 0.243 | 0.034 | 1.684 | 0.124 | 32 |
| sky130_fd_sc_hdll__mux2_1 | 160 | 336 | 0.581 | 0.113 | 0.091 | 0.020 | 0.593 | 0.133 | 0 |
| sky130_fd_sc_hd__o21ai_2 | 120 | 372 | 2.274 | 0.195 | 0.446 | 0.057 | 2.289 | 0.206 | 18 |
| sky130_fd_sc_hdll__o21ai_2 | 120 | 276 | 2.613 | 0.235 | 0.689 | 0.078 | 2.760 | 0.435 | 33 |
| sky130_fd_sc_hd__a21oi_2 | 120 | 324 | 1.410 | 0.114 | 0.617 | 0.033 | 1.510 | 0.115 | 13 |

The waveform source (commit 3f85c33), fitted at Ceff to the table's 20-80 time and its tail from 50% to 90%:

| cell | points | sinks | driver slew worst | median | sink arrival worst | median | sink slew worst | median | past 1 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 160 | 432 | 3.637 | 0.414 | 0.444 | 0.050 | 2.554 | 0.223 | 75 |
| sky130_fd_sc_hdll__buf_8 | 160 | 432 | 3.662 | 0.371 | 0.447 | 0.036 | 2.116 | 0.226 | 69 |
| sky130_fd_sc_hd__xor2_1 | 160 | 384 | 0.175 | 0.007 | 0.127 | 0.013 | 0.182 | 0.006 | 0 |
| sky130_fd_sc_hdll__xor2_1 | 160 | 416 | 0.562 | 0.017 | 0.251 | 0.018 | 0.549 | 0.023 | 0 |
| sky130_fd_sc_hd__mux2_1 | 160 | 400 | 0.387 | 0.059 | 0.152 | 0.028 | 0.282 | 0.047 | 0 |
| sky130_fd_sc_hdll__mux2_1 | 160 | 336 | 0.245 | 0.051 | 0.091 | 0.020 | 0.259 | 0.051 | 0 |
| sky130_fd_sc_hd__o21ai_2 | 120 | 372 | 0.503 | 0.027 | 0.391 | 0.047 | 0.539 | 0.021 | 0 |
| sky130_fd_sc_hdll__o21ai_2 | 120 | 276 | 0.346 | 0.029 | 0.311 | 0.078 | 0.436 | 0.020 | 0 |
| sky130_fd_sc_hd__a21oi_2 | 120 | 324 | 0.325 | 0.026 | 0.493 | 0.032 | 0.393 | 0.021 | 0 |

The waveform source was kept. It leaves 144 figures past 1, all on the buf_8 pair, against 919 on seven cells. The remaining misses are the falling pin slew on shielded met1 nets (down to -18.3%) and the rising sink slew on li1 stubs (up to +12.8%), described in `doc/method.rst`.
