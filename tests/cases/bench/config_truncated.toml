# Made-up signoff configuration that ends inside the cells array.
[library]
cells = ["sky130_fd_sc_hd__buf_8",
