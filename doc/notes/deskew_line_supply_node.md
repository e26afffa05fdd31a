# Deskew line without supply in the first bench

The first bench for the deskew line named its 1.8 V rail `vdd`, as the other benches do. Every node of the line then sat at 0 V and the supply drew no current.

The cause is ngspice's parameter substitution. The corner header defines `.param vdd`, and on an instance line with more than about 96 nodes ngspice replaces a node token that matches a parameter name by the parameter, so the instance's `vdd` port was connected to a new node called `{vdd}`. A test subcircuit with 95 ports kept its rail and one with 100 ports lost it. The deskew line has 132 ports.

The fix names the rail node `supply` in `benches/blocks/deskew_steps.sp` and `benches/blocks/deser_chain.sp`. A level above that instantiates `deskew_line` must do the same or check the line's supply current.

The first whole lane met the same fault one level up. `spice/top/lane_rx.spice` passed its own port `vdd` to the deskew line, so the line had no supply and the slicer clocks stayed at 0 V. The receiver's supply port is now called `vdd_rx`.
