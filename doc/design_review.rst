Design review findings
======================

The plan was reviewed before any block was designed. That review found ten faults (R1 to R10), and the plan was fixed. A second reading of the fixed plan, with nothing simulated, worked three more cases through it (S1 to S3), and each was then checked against the design as built. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where no test covers a fault yet, the row says so, and the part it needs stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a preamp offset of +20 mV and slicer residues of +2 and -2 mV, one slicer reads inside the window and the other saturated, so a loop that steps only when all four majorities agree stalls until its time-out.
     - Fatal
     - Step toward lower offset for whichever slicer is saturated, finish only when both slicers read inside the window, flag at once when they saturate in opposite directions, and take 15 decisions for each majority.
     - None yet. The logic bench case with slicer residues 4 mV apart and the offset bench over 10 seeds wait for the logic and the offset bench.
   * - R2
     - Every bit slip of a PRBS7 stream is a legal PRBS7 stream, so the checker locks at any of 16 slips and a wrong repair map still passes.
     - Fatal
     - Train offset and skew on PRBS7, then align on 128-bit frames whose marker word carries the lane number.
     - None yet. The model scenarios with each slip and a wrong repair map wait for the logic and the model.
   * - R3
     - A ladder Vref on the receiver's rail is up to 36 mV away from the received midpoint when the two dies' rails and resistors sit at opposite ends, more than the half eye at 80 mV.
     - Fatal at opposite corners
     - The mission threshold ``vmid`` is the clock pad's own RC mean, and the ladder gives only Vref and the calibration taps.
     - The lane bench at ss and ff, whose corners put the two 0.5 V rails at opposite ends, with ``vmid`` from the clock pad, carries PRBS7 with no error. The model scenario with the dies at opposite corners waits for the model.
   * - R4
     - With 63 deskew codes, a step of 25 ps at ss leaves only 305 to 550 ps of range at ff.
     - Serious
     - 127 thermometer-switched MIM loads, about 12.5 ps a code at tt.
     - The deskew line is built with 127 loads. Its block deck ``benches/blocks/deskew_steps.sp`` gives 958 ps of range at ff and a largest step of 22.4 ps at ss, monotonic at tt, ss and ff. The sign-off deskew bench is not built yet.
   * - R5
     - A range near 1 UI puts most eyes across both ends, and the centre of the longest run can be 0.19 UI off.
     - Serious
     - A range of 1.7 UI at ff, and the centre of the longest passing run that touches neither end.
     - None yet. The model scenario that sweeps lane skew across one UI waits for the model.
   * - R6
     - A width-ratio trim made hot and run cold drifts from 40 mV of cancelled offset to about 18 mV of residue, because ID/gm rises with temperature at constant current.
     - Serious
     - The preamp tail comes from a replica that holds the input pair's overdrive constant.
     - The preamp is built with the replica bias. The offset drift row waits for the offset bench.
   * - R7
     - At the first budget the preamp gain is 2 to 2.6 at 1.4 GHz, and its 0.4 V output common mode is too low for NMOS-input slicers.
     - Serious
     - A tail of about 1 mA, long-L low trim segments, PMOS-input slicers, and an energy budget of 4.9 pJ/bit.
     - The preamp deck ``benches/preamp_ac.sp`` at tt and ss in ``signoff/purlin.toml`` (rows ``preamp_gain`` and ``preamp_bandwidth``). The gain is 5.4 at ss, but the bandwidth with both StrongARM slicers loading the outputs is 1.15 GHz, so that row stands in ``signoff/pending``.
   * - R8
     - Counting the five-cycle receive pipeline, the first training plan took 16.6 to 18.5 us, and 127 deskew codes would pass 20 us.
     - Serious
     - Trim in strides of 4 codes, then single codes after a reversal, and sweep every second deskew code before refining the edges.
     - None yet. The training time waits for the model with the Verilated logic.
   * - R9
     - With the receiver's control on the forwarded clock, a dead clock lane stops every counter and a register read hangs the host bus.
     - Serious
     - Sequencer, time-outs and registers on the die's local clock, a forwarded-clock detector, and 64 clean clock cycles before the data path leaves reset.
     - None yet. The dead clock scenario and the reset test wait for the logic.
   * - R10
     - Writing the deskew centre code in one step squeezes a clock half period to about 230 ps, and walking the trim in transient at every seed costs about an hour of CI on 2 cores.
     - Serious
     - Move the code one step a cycle and restart the divider and FIFO pointers once it is final, and let the offset bench DC-sweep the preamp instead of walking the trim.
     - None yet. The lane case that ramps the code under data waits for the logic's codes. The CI time is recorded in the README.
   * - S1
     - A slow part trained at 1.71 V can take a late passing run centred near 2 ns, and at 1.89 V the line speeds up by about 15%, which moves the sampling point about 300 ps against a half eye of 188 ps.
     - Serious
     - Take the lowest complete passing run, track a replica of the line in service by single steps, and test the lane with codes trained at the opposite supply and temperature.
     - None yet. The rule is part of the deskew training, which waits for the logic and the model.
   * - S2
     - Bit slipping puts each lane's marker on a word boundary, but lanes whose dividers restart at different phases can deliver word n beside word n-1.
     - Serious
     - After bit slipping, compare marker arrival across all lanes in use and delay early lanes by whole words, and require simultaneous markers in the logic bench, also after repair.
     - None yet. The rule is part of the alignment step, which waits for the logic.
   * - S3
     - At slow process, 1.71 V and -40 C, a constant-overdrive tail raises the preamp's load drop toward 0.75 V and can starve the PMOS slicer, a corner the locked sign-off corners miss.
     - Serious
     - The preamp carries most of its current in NMOS sinks beside the load resistors, driven from the sensed output common mode, so the outputs stay between 0.36 and 0.43 V at every corner. ``benches/blocks/preamp_cm.sp`` keeps the run with the sinks off, which reaches 0.50 V at ``ss_cold``.
     - The review configuration ``signoff/review.toml`` runs the preamp deck and the whole lane at the corner ``ss_cold`` (slow process, 1.71 V, -40 C). Its rows hold the output common mode at 0.377 V, the gain at 7.5 and the lane at 0 errors in 156 bits.
