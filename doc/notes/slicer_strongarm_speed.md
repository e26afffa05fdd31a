# StrongARM slicer too slow at ss

The first slicer was a StrongARM with a PMOS input pair, PMOS cross-coupled devices stacked on the pair, NMOS cross-coupled devices to ground, and a NAND latch behind two inverters. In an early version of `benches/blocks/slicer_resolve.sp` (1 kOhm source, 0.25 V common mode) it resolved 5 mV in 586 to 628 ps at ss. With a 4/8 um clock inverter, nfet_01v8_lvt cross-coupled devices and a 16/0.25 um pair it still took 313 to 358 ps, against a budget of 200 ps.

The cause is the PMOS stack at 1.71 V. The pfet_01v8 threshold is about 0.85 V at ss, so the drains of the input pair must charge from ground by a full PMOS threshold before the cross-coupled PMOS conduct, and the outputs then regenerate around 0.6 V where those PMOS have almost no overdrive. Regeneration alone took about 150 ps.

The fix replaces the StrongARM by a double-tail comparator. The PMOS pair integrates onto two lightly loaded nodes, which switch nfet_01v8_lvt devices under a separate latch between the rails, so no PMOS stack has to conduct. The port list, the clock sense and the set-reset output are unchanged. In `benches/blocks/slicer_resolve.sp` the slicer now resolves 5 mV in 198 ps at ss and 0.35 V common mode, behind a 2.5 kOhm source.
