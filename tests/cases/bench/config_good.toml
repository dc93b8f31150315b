# Made-up signoff configuration for the reader of [library] cells.
include = "signoff/numpisheet.limits.toml"

[models]
cells = ["not_these"]

[library]
parasitics = "c"
cells = [
    "sky130_fd_sc_hd__buf_8",   # drivers, "quoted # in a comment"
    "sky130_fd_sc_hdll__xor2_1",
    "sky130_fd_sc_hd__mux2_1",
]

[[bench]]
name = "heldout"
cell = ["sky130_fd_sc_hd__buf_8"]
