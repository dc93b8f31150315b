# numpisheet

numpisheet turns the RC trees of a net into the delay of the gate that drives it. Each tree is reduced to a pi model, the effective capacitance (Ceff) that the driver sees is found by the method of Strojwas's thesis (An Algorithm to Efficiently and Accurately Compute the Effective Capacitances of Interconnects Driven By Logic Gates) and our own refinements, and the delay is looked up in tables that we characterise with ngspice. It compares sky130_fd_sc_hdll cells with their sky130_fd_sc_hd twins at ss_n40C_1v44, and every figure it reports is held against ngspice runs of the same driver on the full distributed tree.

Past the driver pin, the cell's own lumped-load waveforms, kept as ECSM-like level tables, act as a current source into the pi, and each sink follows the pin through a transfer fitted to its own three moments. That model gives the pin's slew and every sink's delay and slew. For a netlist with a tree on every net the tool writes SDF 3.0 and Verilog specify blocks, and the `paths` bench holds OpenSTA's path delays on that SDF against ngspice of the whole netlist. The design is in `doc/method.rst`, the review of the design in `doc/design_review.rst`, and the measured figures in `doc/reports/`. The primary Ceff estimator, `current_source`, matches the pi's 50% time with the cell's own current source. Phase 1 covers the buf_8, xor2_1, mux2_1 and o21ai_2 pairs and hd a21oi_2. sky130_fd_sc_hdll__a21oi_2 is left out because `signoff extract` refuses its layout. What is not built or not met yet stands in `signoff/pending`. A unit test whose bound is not met may skip only while a `miss:Suite.Name` row there names it, and it fails once it passes with the row still standing.

## Running

On a fresh machine (Debian, root), from the repository's root:

| Purpose | Command |
|---|---|
| Main job: every cell of the `[library]` in `signoff/numpisheet.toml` on its unseen trees at both slews, writing one report a cell pair (`doc/reports/unseen_KIND.md`), the summary of every cell (`doc/reports/summary.md`) and the pair ratios (`doc/reports/pairs.md`) | `tools/install_packages && tools/main_job` |
| Tests (what `.ci/run` runs after installing packages) | `tools/install_packages && tools/run_tests` |

`tools/install_packages` installs the Debian packages (CMake, g++, ccache for the planted-fault builds, Eigen 3.4 as `libeigen3-dev`, GoogleTest as `libgtest-dev`, zlib). `tools/run_tests` builds, extracts the netlists, runs the unit tests, re-simulates a sample of the committed tables on their own grids into `build/` (the buf_8 pair and one xor2_1 sense file of each library), prints the pending list (`numpisheet pending`, which fails where a row holds back an accuracy gate) and runs `signoff run signoff/numpisheet.toml`. Each step prints its time.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: extraction of the cell netlists, the heldout bench, the re-characterisation comparison, the planted faults. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | characterisation and reference runs, one thread a run |
| OpenSTA 3.1 (`sta`) | reads the small netlists with our SDF in the paths bench and the unit tests; `numpisheet speed` |
| Yosys 0.69 | reads the specify files in the unit tests (`read_verilog -specify`) |
| Icarus Verilog 13 (`iverilog`, `vvp`) | runs one xor2_1 specify module in both senses, and each library's specify view from port to port, in the unit tests |
| sky130A and sky130_fd_sc_hdll in `$PDK_ROOT` | Liberty headers, technology LEF, combined ngspice models |

## Sub-commands

| Command | Does |
|---|---|
| `numpisheet kit` | prints a kit Liberty header as read |
| `numpisheet characterise` | writes the delay, transition, t90 and level-time tables and the input and output pin capacitances of cells, one file an arc |
| `numpisheet compare-tables` | compares two characterisations of the same grids against 0.1% or 0.1 ps, and their output capacitances against 0.1% |
| `numpisheet trees` | generates one cell's tree set from fixed seeds, inside that cell's own tables; `--stub-ohms MIN,MAX --pins-per-leaf K` draws stub trees (a li1 stub ahead of heavy leaves), kept in `tests/cases/stubs` |
| `numpisheet reference` | runs one ngspice reference point |
| `numpisheet ladder` | runs the ladder convergence check (20 against 40 pi-sections) |
| `numpisheet simulate` | runs a whole tree set and writes its points file |
| `numpisheet fit` | fits the Kahng-Muddu numerator and chooses the primary estimator on the fitting set, and reports the net model's figures there |
| `numpisheet heldout` | runs the unseen set and prints the figures (driver delay, sink arrival, driver and sink slew), one line an arc sense and edge, every point past a bound and every slew past the library's `default_max_transition`; `--signoff` under the bench, `--trees-per-cell N` for the fixed sample |
| `numpisheet report` | writes a report from a points file, of every cell or of one cell kind (`--kind xor2_1`) |
| `numpisheet summary` | writes one table of every cell in a points file, one row a cell, with the worst and median delay ratio and the worst Ceff error of each estimator |
| `numpisheet pairs` | runs every arc sense and edge of each hd and hdll pair on a short and a long met1 net at a fast and a slow slew, and writes the hdll/hd delay ratio from ngspice and from the primary estimator |
| `numpisheet pending` | prints `signoff/pending` and fails where a row holds back an accuracy gate: a `[[spec]]` row of the configuration or its includes that is not a stretch row (unless the reason starts with `tool:`), or an `arcs` or `reference` key |
| `numpisheet cells` | prints the `[library]` cells of `signoff/numpisheet.toml`, which `simulate`, `heldout` and the main job take by default |
| `numpisheet small-netlist` | writes the paths bench's netlist of each library (`tests/cases/paths/hd.v`, `hdll.v`), the trees of its nets and the port slews and loads (`hd.sdc`, `hdll.sdc`) |
| `numpisheet sdf` | writes the SDF 3.0 of a netlist and its trees (`--netlist tests/cases/paths/hd.v --out F`) |
| `numpisheet specify` | writes the Verilog modules with specify blocks of a netlist and its trees, whole femtoseconds: one module an instance, whose paths carry the wire into its driven pin, and one an output port with its wire |
| `numpisheet paths` | runs the small netlist of each library in ngspice and in OpenSTA on our SDF and prints every path's error; `--signoff` under the bench |
| `numpisheet speed` | times the Ceff of the primary estimator (`data/method`, or `--method`) and our net timing, and OpenSTA's `dmp_ceff_two_pole` (through `sta/speed.tcl`) on the same 10,000 generated buf_8 nets, one thread each, and prints the time a net and edge of both and their ratio (`doc/reports/speed.md`) |
