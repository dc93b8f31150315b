# Made-up signoff configuration whose cells array is not closed.
[library]
cells = ["sky130_fd_sc_hd__buf_8",
    "sky130_fd_sc_hdll__buf_8"

[models]
