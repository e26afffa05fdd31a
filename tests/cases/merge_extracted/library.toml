# Cells of the hand-written netlists, listed as a signoff configuration lists its cells
[library]
cells = ["fingers", "differing", "multiplied", "capacitors", "garbled", "mirror", "absent"]
