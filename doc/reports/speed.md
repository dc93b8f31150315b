# Speed against OpenSTA

`numpisheet speed` times our delay calculation and OpenSTA's on the same nets in one run. It draws 10,000 buf_8 nets with the tree generator from seeds 100001 to 110000, inside the tables of sky130_fd_sc_hd__buf_8 at ss_n40C_1v44 and with its A pin as every sink, and drives each net from a buf_8 at an input slew of 100 ps. Both output edges are timed, so a run holds 20,000 net-edges.

On our side a net-edge is the pi reduction of its tree (`reduce_tree`, once a net and shared by both edges), the primary estimator's Ceff and the net timing at that Ceff (`estimate_net`), which gives the driver delay and slew and the wire delay and slew of every sink. The nets are then written as a Verilog netlist and one SPEF file, each wire as one pi section. OpenSTA 3.1.0 runs `sta/speed.tcl` on one thread (`sta -threads 1`). The script reads the kit's hd Liberty, the netlist and the SPEF, sets `dmp_ceff_two_pole` and the input transition, and builds and levelizes the timing graph with `check_setup -loops` before the clock starts. Only `sta::find_delays` is timed, with Tcl's `clock microseconds`, so the parasitic reduction is inside the time on both sides. The command fails unless OpenSTA finds parasitics on every driven net. OpenSTA's delays are not compared with ours.

Note that `find_delays` also times about 35,000 arcs that we do not compute: the wire from each input port and each load's own A-to-X arc into no load. Neither has parasitics, so they are table lookups, and they make OpenSTA's figure somewhat larger than its cost on the 20,000 driver arcs alone.

## Result

With ``current_source`` as the primary estimator, whose Ceff reuses the net model's run on the pi (`estimate_net`) and adds lumped runs of the driver, two runs of `taskset -c 0,1 build/main/numpisheet speed --out build/speed-final` at commit 805b5bd on a quiet machine gave the first two rows below, and the same build with a method file naming ``iterated`` the third.

| Side | Run 1 | Run 2 |
|---|---|---|
| ours, `estimate_net` current_source, a net-edge | 46.7 us | 48.8 us |
| OpenSTA `dmp_ceff_two_pole`, a net-edge | 37.3 us | 35.7 us |
| ratio, ours / OpenSTA | 1.25 | 1.36 |
| ours with ``iterated`` (OpenSTA 37.0 us in that run) | 31.8 us, ratio 0.86 | |

So the more accurate primary costs about half again the time of ``iterated`` and is slower than OpenSTA's calculator here. The lumped rounds take about half of it (design review CS2-11), and this stands in ``signoff/pending`` as ``figure:speed_ratio``.

### Earlier runs

With the current-source driver of the net model, which integrates the pi and every sink's transfer instead of evaluating the closed form of a linear source, the command was `taskset -c 6,7 build/main/numpisheet speed --out build/speed` at commit f80e860, a Release build, while the other six cores ran the main job's ngspice points.

| Side | Run at f80e860 |
|---|---|
| ours (`estimate_ceff` iterated and `net_timing`), a net-edge | 56.0 us (50.0 to 64.6) |
| OpenSTA `dmp_ceff_two_pole`, a net-edge | 72.9 us (61.2 to 86.5) |
| ratio, ours / OpenSTA | 0.77 |

The driver model roughly doubles our time a net-edge against the linear model below, and ours stays faster than OpenSTA's. The runs below were made with the linear source, before the current-source driver.


The command was `taskset -c 6,7 build/main/numpisheet speed`, a Release build, on two cores of a machine whose other six cores were running ngspice. It was run twice, at commit e9cd845 (load average near 7) and at commit d94c471 (load average near 9), which differ only in a guard that no net reaches. Each run times each side three times and gives the median, with the spread of the three in parentheses.

| Side | Run at e9cd845 | Run at d94c471 |
|---|---|---|
| ours (`estimate_ceff` iterated and `net_timing`), a net-edge | 25.7 us (25.6 to 26.1) | 31.5 us (31.2 to 31.7) |
| OpenSTA `dmp_ceff_two_pole`, a net-edge | 42.2 us (40.2 to 62.9) | 77.1 us (76.6 to 77.9) |
| ratio, ours / OpenSTA | 0.61 | 0.41 |

The iterated Ceff took 3.08 rounds on average. Ours is faster than OpenSTA's in both runs, by 1.6 and 2.4 times. The load of the shared machine moves OpenSTA's time more than ours, so the ratio itself varies from run to run.

Before this work the same command, built from the sources of commit 4afdea4 and run three times from its own folder at a load average of 7 to 8, gave 419, 380 and 367 us a net-edge for ours and 66, 72 and 55 us for OpenSTA, so we were about six times slower. Nearly all of that time went into `thevenin_source`, which inverted the relative load slope of one capacitor by a bisection of some forty steps, each with six trip times of a ramp into one RC.

## What changed and what did not

The speed-up changes no method, estimator or bound. We made four changes, each of which leaves every figure within rounding of the old one.

| Change | Effect |
|---|---|
| `thevenin_source` reads TR/tau from a cubic Hermite table of the relative slope and polishes it with one exact slope and a Newton step (bisection kept for rough cells and ramps past TR/tau = 16) | one slope evaluation a round instead of about forty |
| `ramp_k2` runs Newton's method and then halves only a few ulps around its root | 20.6 function evaluations instead of 52.3 where TH/TR lies 0.01 to 100 above 1/2, ending on the bisection's own double in 95% of 2 million random cases and within 3 ulps in the rest |
| crossing times start Newton's method from the ramp delayed by the Elmore delay, or from the slow pole's tail | 6.3 waveform values a crossing instead of 7.4 |
| table lookups build the arc's name only for an error, and the iterated Ceff checks the transition table once | the same results and messages, without a string and a full table check at every lookup |

To show that no figure changed, a scratch program evaluated all six estimators (`evaluate_estimates` with the primary estimator's sinks) on two sets, once linked against the objects of the old sources (commit 3f85c33 for the Ceff, table, delay and response code) and once against those of commit e9cd845, and compared every value printed to 17 digits. The objects of commit d94c471 print the same files bit for bit.

| Set | Points | Values compared | Bit-identical | Largest relative difference |
|---|---|---|---|---|
| every committed tree (fit and unseen) of the nine cells, every arc of its cell from `data/char/ss_n40C_1v44`, both slews of each tree | 4,620 | 133,372 | 76,965 | 1.9e-11 |
| the 20,000 net-edges of the speed run at 100 ps | 20,000 | 573,620 | 313,340 | 1.4e-11 |

The values are Ceff, Rs, delay and slew of every estimate and the wire delay and slew of every sink. The estimates that fail (33 on the committed trees and 1,564 on the speed nets, all thesis_step and thesis_ramp points whose blended Ceff falls off the load axis) fail in both builds with the same message. The unit tests `Ceff.TheveninSourceKeepsTheBisectionValues` and `Ceff.TheveninSourceMatchesTheBisectionOverTheSlopeRange` hold the new source against the bisection's values at ten fixed points and over 601 relative slopes from 1e-4 to 1, both to 1e-9.
