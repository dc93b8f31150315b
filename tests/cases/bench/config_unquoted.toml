# Made-up signoff configuration with a name that is not quoted.
[library]
cells = ["sky130_fd_sc_hd__buf_8", sky130_fd_sc_hdll__buf_8]
