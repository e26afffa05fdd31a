# The deskew lane's next code at the slow corner and the slice's size

The first version of the deskew lane that worked out both outcomes of a reading held the next code for a pass and for a fail in flops. The slice alone through the flow at a41fbfe, on 3 threads of the developers' 8-core host, missed setup at the slow corner by 0.20 ns from `run_first` to `pass_next`. The path subtracted the run's start from the code under test, compared the length with `fine_run` and `fine_limit`, and added one or two codes, all in one local cycle. `make size` then also gave the slice 2,432 cells against its target of 2,300.

## Fix

The run's length is held a cycle before it is compared, since the state stands still for a whole measurement between records (d09a030). Only the one bit that says whether a pass steps by a single code is held, and the record adds one or two codes to the code under test itself. The step to a failing code tells whether the fail lies right above the last pass, which replaced three comparisons, and runs are compared by their span to the code that closed them, which replaced two subtractions. A run at the top of the line that holds the kept code is taken at the choice instead of at its record.

On the RTL of 83a2007 the slice alone routed with no violation and met setup by 0.06 ns at the slow corner and 1.56 ns at the fast one, and hold by 0.29 and 0.12 ns, in 657 CPU s and 304 s wall on 3 threads of the same host beside other work. `make size` gave 2,284 cells. The run of d09a030 met setup at the slow corner by 0.02 ns. The run of 2f2b764, whose slice had grown to 3,041 cells in the flow, missed it by 0.12 ns on a path of the frame check, from the gearbox's word to `differed`, which none of these changes touched, so placement alone moves the slice's slack by that much.
