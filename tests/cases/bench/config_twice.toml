# Made-up signoff configuration that lists a cell twice.
[library]
cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_8"]
