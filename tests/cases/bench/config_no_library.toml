# Made-up signoff configuration without a [library] table.
[models]
cells = ["sky130_fd_sc_hd__buf_8"]
