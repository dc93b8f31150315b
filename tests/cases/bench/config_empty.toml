# Made-up signoff configuration with no cell.
[library]
cells = []
