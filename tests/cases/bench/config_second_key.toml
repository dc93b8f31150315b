# Made-up signoff configuration with two cells keys.
[library]
cells = ["sky130_fd_sc_hd__buf_8"]
cells = ["sky130_fd_sc_hdll__buf_8"]
