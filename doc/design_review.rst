Design review findings
======================

The plan was reviewed before any block was designed. That review found ten faults (R1 to R10), and the plan was fixed. A second reading of the fixed plan, with nothing simulated, worked three more cases through it (S1 to S3), and each was then checked against the design as built. After the first transistor lane, a further review of the plan against its measured figures found six faults (S1m and R11 to R15), which the rows after S3 hold. The transistor lane then showed one more (L1). A third review of the trained and drawn slice found C1 to C11, and a review of the plan revised after it found D1 to D5. A fourth review of the hardened logic found E1 to E8. Rows E2 to E6 hold the faults of the receive logic that were mended on its module boundaries of that time. Row E1 is mended in part, since the receiver is now built from a lane slice that has been hardened alone, and its flow in CI is still to come. Rows E7 and E8 hold the work still to come. A fifth review of the registered controls, the lane slice and the receiver's flow found G1 to G8. Rows G1 to G5 are mended, and rows G6 to G8 hold the work still to come. Row H1 holds a later fault of the drawn slicer, still open. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where no test covers a fault yet, the row says so, and the part it needs stands in ``signoff/pending``.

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
     - The logic bench (bench ``logic``, scenario ``slicer_gap``) trains a lane whose slicer residues lie 4 mV apart with both slicers inside the window, and flags a lane whose slicers saturate in opposite directions at once. ``rtl/tb/tb_offset_loop.sv`` checks the step rule in ``tests/test_rtl_control.py``. Bench ``offset`` runs 10 fixed-seed mismatch samples at tt, ss and ff (row ``offset_trimmed``), with the code picked by the Verilated loop from each sample's preamp and slicer tables. In the 30 samples of the CI run of eefe7a5 the untrimmed front end stayed inside the window at code 64, so the transistor samples did not make the loop step. Earlier runs, whose Magic netlists drew one mismatch value a finger, drew other samples, and there the loop chose codes 60 to 64. The stepping, the stall case and the flag are covered by the model's ``offset`` scenario in ``tests/test_offset.py`` and by the logic bench.
   * - R2
     - Every bit slip of a PRBS7 stream is a legal PRBS7 stream, so the checker locks at any of 16 slips and a wrong repair map still passes.
     - Fatal
     - Train offset and skew on PRBS7, then align on 128-bit frames whose marker word carries the lane number.
     - The logic bench (scenario ``slip``) finds each of the 16 bit slips and ends FAILED, never LINK_UP, when the host writes a wrong transmitter map. ``rtl/tb/tb_round_trip.sv`` finds the marker at all 16 slips.
   * - R3
     - A ladder Vref on the receiver's rail is up to 36 mV away from the received midpoint when the two dies' rails and resistors sit at opposite ends, more than the half eye at 80 mV.
     - Fatal at opposite corners
     - The mission threshold ``vmid`` is the clock pad's own RC mean, and the ladder gives only Vref and the calibration taps.
     - The lane bench at ss and ff, whose corners put the two 0.5 V rails at opposite ends, with ``vmid`` from the clock pad, carries PRBS7 with no error. The logic bench (scenario ``opposite``) trains the link model with the two dies' rails 5% apart in opposite directions and reports what the ladder threshold would leave of the margin.
   * - R4
     - With 63 deskew codes, a step of 25 ps at ss leaves only 305 to 550 ps of range at ff.
     - Serious
     - 127 thermometer-switched MIM loads, about 12.5 ps a code at tt.
     - The deskew line is built with 127 loads. Its block deck ``benches/blocks/deskew_steps.sp`` gives 958 ps of range at ff and a largest step of 22.4 ps at ss, monotonic at tt, ss and ff. The sign-off bench ``deskew`` (``benches/deskew_run.py`` with ``benches/deskew.sp``) steps through every code in one run loaded by the lane's slicers, deserialisers and divider, with the slicers extracted (rows ``deskew_range``, ``deskew_step`` and ``deskew_monotonic``). In the CI run of eefe7a5 it gave 1583, 2581 and 954 ps of range, largest steps of 14.4, 22.5 and 9.6 ps and smallest steps of 8.8, 14.3 and 2.0 ps at tt, ss and ff.
   * - R5
     - A range near 1 UI puts most eyes across both ends, and the centre of the longest run can be 0.19 UI off.
     - Serious
     - A range of 1.7 UI at ff, and the centre of the longest passing run that touches neither end.
     - The link model's ``skew`` scenario spreads 17 lanes across one UI and requires each trained code within 2 codes of the eye centre with no NO_COMPLETE_RUN status. It runs in the logic bench at tt and in bench ``model`` at tt, ss and ff (row ``model_skew_centre``). At ss the model's fail band between eyes is narrower than one code, so the training now runs at a threshold moved by 24 trim codes, where the band spans several codes (``doc/notes/deskew_sweep_sub_code_band.md``). In CI at 7492f8b the scenario then passed at tt, ss and ff with every lane on a complete run, and the logic bench passed every scenario. A lane whose eye edge lies at code 0 within three times the decision's noise may take that eye or the next one up, because the sweep's one read of code 0 is then random, and the check accepts either for that lane alone (``doc/notes/deskew_eye_at_code_zero.md``). A copy of the logic that takes every run from code 0 as complete still fails it in ``tests/test_model.py``.
   * - R6
     - A width-ratio trim made hot and run cold drifts from 40 mV of cancelled offset to about 18 mV of residue, because ID/gm rises with temperature at constant current.
     - Serious
     - The preamp tail comes from a replica that holds the input pair's overdrive constant.
     - The preamp is built with the replica bias. Bench ``offset`` measures each trimmed sample again at the other end of the temperature range and prints ``drift_mv`` (stretch row ``offset_drift``), at tt, ss and ff over 10 samples each.
   * - R7
     - At the first budget the preamp gain is 2 to 2.6 at 1.4 GHz, and its 0.4 V output common mode is too low for NMOS-input slicers.
     - Serious
     - A tail of about 1 mA, long-L low trim segments, PMOS-input slicers, and an energy budget of 4.9 pJ/bit.
     - The preamp deck ``benches/preamp_ac.sp`` at tt and ss in ``signoff/purlin.toml`` (rows ``preamp_gain`` and ``preamp_bandwidth``). The gain is 5.4 at ss, but the bandwidth with both StrongARM slicers loading the outputs is 1.15 GHz, so that row stands in ``signoff/pending``.
   * - R8
     - Counting the five-cycle receive pipeline, the first training plan took 16.6 to 18.5 us, and 127 deskew codes would pass 20 us.
     - Serious
     - Trim in strides of 4 codes, then single codes after a reversal, and sweep every second deskew code before refining the edges.
     - Bench ``model`` reports the training time at tt, ss and ff (row ``training_time``) with every control change passing the Verilated receive pipeline cycle by cycle.
   * - R9
     - With the receiver's control on the forwarded clock, a dead clock lane stops every counter and a register read hangs the host bus.
     - Serious
     - Sequencer, time-outs and registers on the die's local clock, a forwarded-clock detector, and 64 clean clock cycles before the data path leaves reset.
     - The logic bench (scenario ``deadclock``) ends CLOCK_DEAD and FAILED within the time-out and reads the registers afterwards. Bench ``reset`` holds reset with every input unknown and counts unknown outputs in Icarus (row ``logic_reset``).
   * - R10
     - Writing the deskew centre code in one step squeezes a clock half period to about 230 ps, and walking the trim in transient at every seed costs about an hour of CI on 2 cores.
     - Serious
     - Move the code one step a cycle and restart the divider and FIFO pointers once it is final, and let the offset bench DC-sweep the preamp instead of walking the trim.
     - The deskew training moves each code one step a logic cycle and restarts the dividers and FIFOs once the codes are final, which the logic bench runs in every scenario. Bench ``deskew_ramp`` ramps the code one step a logic cycle under the running forwarded clock, codes 111 to 127 at ss in CI and 0 to 127 with ``make ramp``, and checks the shortest slicer-clock half period and the divider's count (rows ``deskew_ramp_half_period`` and ``deskew_ramp_count``). The slicer inputs are held in that bench. ``make lane-ramp`` ramps the code from 0 to 127 through the whole transistor lane at ss while it carries PRBS7 (``benches/lane_ramp.toml``, rows ``lane_ramp_half_period`` and ``lane_ramp_count``), in four segments of 32 steps that each start from the codes below them settled. On a clean clone of a63a98c it ended SIGNOFF PASS with a shortest half period of 481.9 ps and every one of 254 lclk periods four sclk periods long. Bench ``offset`` DC-sweeps the preamp and never walks the trim in transient. The CI time is recorded in the README.
   * - S1
     - A slow part trained at 1.71 V can take a late passing run centred near 2 ns, and at 1.89 V the line speeds up by about 15%, which moves the sampling point about 300 ps against a half eye of 188 ps.
     - Serious
     - Take the lowest complete passing run, track a replica of the line in service by single steps, and test the lane with codes trained at the opposite supply and temperature.
     - The deskew training takes the lowest complete passing run and the replica line tracks in service. The logic bench (scenario ``drift``) walks the die from 125 C and 1.71 V to -40 C and 1.89 V in service after repair has used both spares and counts errors, and ``make drift`` runs two transistor lanes of ``benches/drift.toml`` trained at one end and simulated at the other, outside CI. At commit 78981c1 ``make drift`` passed both lanes on the schematic. The lane trained hot at code 23 and tracked to 34 carried 161 bits cold with no error, and the lane trained cold at code 49 and tracked to 37 carried 160 bits hot with no error. The model's sampling margin after the walk was 225 and 238 ps. An earlier run, with a walk of 100 us, made 3 errors in 141 bits hot, which led to the slower walk (``doc/notes/replica_tracking_walk_rate.md``).
   * - S2
     - Bit slipping puts each lane's marker on a word boundary, but lanes whose dividers restart at different phases can deliver word n beside word n-1.
     - Serious
     - After bit slipping, compare marker arrival across all lanes in use and delay early lanes by whole words, and require simultaneous markers in the logic bench, also after repair.
     - The logic bench (scenario ``align``) restarts the dividers at random phases and requires every lane to deliver the same word in the same cycle. Every scenario that reaches LINK_UP, repair included, compares all 16 logical lanes with the transmitted words at one common latency.
   * - S3
     - At slow process, 1.71 V and -40 C, a constant-overdrive tail raises the preamp's load drop toward 0.75 V and can starve the PMOS slicer, a corner the locked sign-off corners miss.
     - Serious
     - The preamp carries most of its current in NMOS sinks beside the load resistors, driven from the sensed output common mode, so the outputs stay between 0.36 and 0.43 V at every corner. ``benches/blocks/preamp_cm.sp`` keeps the run with the sinks off, which reaches 0.50 V at ``ss_cold``.
     - The review configuration ``signoff/review.toml`` runs the preamp deck and the whole lane at the corner ``ss_cold`` (slow process, 1.71 V, -40 C). Its rows hold the output common mode at 0.377 V, the gain at 7.5 and the lane at 0 errors in 156 bits.
   * - S1m
     - Measured on the first lane at tt, the slicer clock runs about 1.4 ns plus the code's delay behind the data, so a 10 to 15% delay drift across temperature and supply moves the sampling point by 0.4 to 0.6 UI.
     - Serious (measured)
     - Track each lane's code in service from a replica of the deskew line, two leaves in series fed by ``fclk``, locked at two points half a clock period apart, moving each code by at most one step a logic cycle.
     - The logic bench (scenario ``drift``) and the two lanes of ``benches/drift.toml``.
   * - R11
     - Nothing tied the logic's bit order to the circuits': a gearbox assuming another mux order, or odd before even, would shuffle PRBS7 on silicon while the model, the logic bench and a lane that finds its own order all pass.
     - Fatal on silicon
     - One table, ``tables/bit_order.csv``, from which the logic's and the model's headers are generated. The lane bench drives the serialiser and decodes the deserialisers in that table's order and never searches for it.
     - ``tests/test_lane.py`` sends PRBS7 through the table and a model of the serialiser and deserialisers built from the circuits, and fails when the serialiser or deserialiser side of two bits is swapped. ``tests/test_rtl_datapath.py`` does the same through both gearboxes. ``make check-generated`` compares the generated headers with the table. The first table put the even slicer's bit first, and the transistor lane at tt did not lock until the table took the odd slicer's bit first, as ``deser4`` loads its words (``doc/notes/bit_order_odd_first.md``).
   * - R12
     - Without the lane's own search, ``vmid`` would start about 45 mV off the received midpoint and still be off at the end of the run.
     - Serious
     - The characterisation measures the clock pad's mean with a short run of the clock lane alone, the lane starts both sections of the ``vmid`` filter there, and it prints ``vmid`` at its start and its end.
     - Row ``lane_vmid_settled`` in ``signoff/purlin.toml`` holds the movement of ``vmid`` under 1 mV at tt, ss and ff, measured over the same PRBS7 bits one pattern period apart because ``vmid`` also follows the data (row L1). The lane starts both sections of the filter at the characterised mean. In CI at 05d2d8d, with the front end extracted, ``vmid`` settled by 1.44 mV at ss from the data lane's own coupling. With the 92 pF filter of row L1 it settled by 0.14, 0.07 and 0.97 mV at tt, ss and ff in CI at 30d38ec. The lane now also holds ``vmid`` at the characterised mean until the receiver's reset ends (row C2), and it settled by 0.10, 0.04 and 0.22 mV in the CI run of eefe7a5, where the row is met.
   * - R13
     - With lane 5 stuck and a second lane beyond the trim range, both spares carry data, so tracking through a spare lane would stop and every lane would drift 200 to 300 ps between hot and cold.
     - Serious
     - Track with the replica line, which belongs to no lane.
     - The logic bench (scenario ``drift``) walks the die after repair has used both spares.
   * - R14
     - At the measured CPU cost a bit, two drift lanes, a characterisation in every lane and model bench, and a whole deskew ramp at every corner would pass 30 minutes of CI.
     - Serious
     - Keep the characterisation short, run the ramp only in part in CI, and move the drift lanes to a make target if CI passes 30 minutes.
     - The CI time and the cost a bit are recorded in the README. CI ramps the deskew code over 16 steps at ss, and ``make ramp`` runs the whole ramp.
   * - R15
     - Halving the deskew line's insertion delay still leaves about 1.3 ns of drifting clock path at a code near 55, and 15% of it is more than half the eye.
     - Serious
     - Tracking is required. A shorter line would only be an addition to it.
     - The drift lanes and the logic bench's ``drift`` scenario. The line's insertion delay is unchanged.
   * - L1
     - The preamp's input pair couples each lane's data onto ``vmid`` through the gate of its ``inn`` half. One lane moves ``vmid`` by about 4 mV peak to peak with its pattern, and 18 lanes sending the same bits would move it by tens of millivolts by a charge-sharing estimate.
     - Serious
     - The second capacitor of ``vmid_filter`` grows from 4 to 76 pF and the first from 4 to 16 pF, with the resistors scaled to 640 and 130 ohm so that ``vmid`` settles as before. A local filter on each lane would need the same total capacitance (``doc/notes/vmid_lane_kickback.md``).
     - ``benches/blocks/vmid_kickback.sp`` runs one lane and 18 lanes in lockstep on one ``vmid``, on the schematic. With the old filter 18 lanes moved a lane's threshold at its slicer instants by 46.1, 41.7 and 48.4 mV at tt, ss and ff, and with the new one by 4.37, 4.87 and 4.39 mV (``python3 tools/run_deck.py`` at each corner, recorded in the note). No ``signoff`` row runs the deck yet, because 18 extracted preamps, some 7,500 transistors, would by estimate take hours a corner, so the finding stays in ``signoff/pending``. The lane prints ``vmid_ripple_mv`` and measures settling over the same bits one PRBS7 period apart (``doc/notes/vmid_data_kickback.md``).
   * - C1
     - Each characterisation was kept in a store in the run's output folder, so the model and logic benches took the lanes' results, and a bench run alone, under ``--only`` or under a fault did not make its figures from its own simulations.
     - Breaks the sign-off rules
     - The store is gone. Every bench characterises what it uses, and the offset bench simulates only the preamp, the slicers and the ladder it needs.
     - ``benches/characterise.py`` holds no store and ``tests/test_characterise.py`` no store case. The CI run of eefe7a5 recorded in the README characterised in every lane, model and logic bench on its own, thirteen characterisations with the planted fault's rerun.
   * - C2
     - The package's 6.7 ps T lines capped the lane's time step and rejected a quarter of its time points, the kit's cards gave 9917 equations for 1661 transistors, and Magic extracted one device a finger, so the lane cost 12 to 16 CPU seconds a bit and CI 3638 to 5366 s.
     - Serious (CI over budget)
     - Six package sections of 13.4 ps with the via lumped (row D1), KLU from the default solver's operating point in the same run (``benches/operating_point.py``), the front end's parallel fingers merged (``tools/merge_extracted.py``), the trapezoidal rule at steps of at most 6 ps so that the deskew line stays within 3 ps of a 1 ps reference (``doc/notes/lane_time_step.md``), ``vmid`` held through reset because KLU starts the transmitters differently (``doc/notes/klu_start_up.md``), and ``nice`` on the offset samples and the deskew ramp. The deskew bench ran under ``nice`` in a first CI run, where it waited for the lanes and delayed the end, so it keeps the lanes' priority (``doc/notes/ci_time_lane_bound.md``).
     - ``doc/notes/lane_time_step.md`` judges the decks against a 1 ps reference of a 12 ns tt slice: the deck as the lane now runs it stays within 2.4 ps on every edge, the deck before was 8.2 ps off at sclk. ``doc/notes/lane_cost_before_after.md`` sets every figure of the README before and after. In the CI run of eefe7a5 the lane run cost 4.53, 4.06 and 4.87 CPU seconds a bit at tt, ss and ff and 5.27 at ss_cold with the cores shared, and ``make lane CORNER=tt`` on a fresh clone of eeb270b with nothing else running 4.27, against 4 aimed at. CI took 2716 s on 8 cores, 16 s past the 45 minutes. After the planted logic fault was aimed at the short ``deskew_model`` bench, the logic built on 8 jobs and the tests moved beside the sign-off runs, CI took 2157 s for 0bba004, inside the 45 minutes. The lane's cost stands in ``signoff/pending`` as ``lane_cost``.
   * - C3
     - The ``drift`` scenario walked 400 us and held 10 us but stopped at 200 us, 47% of the way, and passed, so the drift lanes ran at codes from the middle of the walk.
     - Serious
     - The run's limit is the walk, the hold and 40 us, and a scenario that stops before its mission, walk, hold or checks have finished counts a failure.
     - ``tests/test_model.py`` runs ``drift`` with a 100 us limit and requires both failure lines. The logic bench runs ``drift`` to the end of its hold. ``make drift`` on a clean clone of commit eeb270b ran both transistor lanes on the extracted front end at the codes of the whole walk and ended SIGNOFF PASS. The lane trained hot at code 26 and tracked to 53 carried 145 bits cold with no error, and the lane trained cold at code 50 and tracked to 21 carried 144 bits hot with no error, with 198 and 171 ps of model margin.
   * - C4
     - Clearing START and setting it again during DESKEW left ``sweep_biased`` set and the deskew trainer sweeping, so the retrain trimmed every lane 4 to 24 codes low, up to 26 mV of residual offset, and the model reported no failure.
     - Serious
     - A new start or a data-path reset clears the bias and aborts the deskew sweep and the alignment (``abort`` inputs of ``rx_deskew_train`` and ``rx_align``).
     - The logic bench's ``retrain`` scenario restarts in TRIM, DESKEW and ALIGN and after LINK_UP on the normal set-up, on ``repair`` and with both spares in use, and every scenario checks that each lane in use ends with its residual offset inside the window. With the bias fix reverted in a scratch copy, ``retrain`` failed 143 checks, among them lane 13 left at +21.5 mV. ``rtl/tb/tb_deskew_train.sv`` aborts a sweep and checks that a stray acknowledge moves nothing.
   * - C5
     - The README's set-up command ``make lane CORNER=tt`` stopped at once on a fresh clone, because the layout it simulates was drawn only by ``make layout`` and CI.
     - Serious
     - Every make target that simulates the front end has ``make frontend`` as a prerequisite, which draws it and merges its extraction.
     - The README's two set-up commands, the ``pip`` install and ``make lane CORNER=tt && make test``, ran on a fresh clone of commit eeb270b with an empty HOME. The lane drew and merged the front end first, carried PRBS7 with 0 errors in 145 bits at trim code 64 and deskew code 36, and 363 tests passed.
   * - D1
     - One T line for the whole package delay missed the channel, and a 4 ps via line still capped the step.
     - Fatal as first written
     - Six sections of 13.4 ps, each with its skin and dielectric branches in front of a lossless T line, the via lumped as 160.8 pH with 50.25 fF at each end, and the DC resistance solved for 4.00 dB on the netlist's own structure.
     - ``tests/test_channel.py`` holds the loss at 1 GHz, the pulse against an IFFT of S21 and every T line at 13 ps or more. The far-end pulse moved 0.66 mV rms from the twelve-section netlist (``doc/notes/package_sections.md``).
   * - D2
     - The CPU targets did not add up, and a probe's 2.3 ps edge shift already broke a 2 ps bound, while the deck in use moved 13 mV between a 20 ps and a 1 ps step.
     - Serious
     - The lane at most 4 CPU s a bit on an idle host, CI at most 45 minutes on 8 cores, the 2-core time stated with its cuts, and a before and after table judged against a 1 ps reference run with 3 ps on edges.
     - ``doc/notes/lane_time_step.md`` judges today's deck and the new one against the 1 ps reference, and ``doc/notes/lane_cost_before_after.md`` tabulates every figure of the README before and after. The README's CPU table gives each bench's CPU seconds from the CI run.
   * - D3
     - After LINK_UP on ``repair``, FRAMED_READY and MAP_WRITTEN stayed set and the transmitter kept its map, so a retrain by START aligned on the wrong pattern and 11 lanes read WRONG_LANE.
     - Serious
     - The sequencer clears FRAMED_READY and MAP_WRITTEN when it leaves IDLE, and ``rtl/README.md`` gives the host's retrain steps: training pattern and identity map on the transmitter, then START.
     - The ``retrain`` scenario on ``repair`` and with both spares in use follows those steps. With the clear reverted in a scratch copy it failed 27 checks, the first retrain of every set-up ending FAILED. The training firmware ``fw/train.c`` retrains by the same steps, and ``make train FW=fw/train.c`` and the logic bench compare its codes and maps with the sequencer's under the model's own host on ``normal``, ``repair`` and a retrain with both spares in use (``retrain_spares``). A test patch that keeps the repair map in the transmitter on a retrain makes the firmware's case fail (``tests/test_firmware.py``).
   * - C6
     - Drawn wiring gives each slicer latch node 20 fF and the preamp outputs 31 and 35 fF, which makes the extracted slicer 1.5 to 1.8 times slower than its schematic, and the preamp pair is not common-centroid.
     - Serious
     - Compact mirrored slicer halves, a common-centroid preamp array with dummies and mirrored outputs, and the slicer's sizes returned to the schematic's.
     - None yet. ``signoff/frontend.toml`` holds the rows ``slicer_decision`` and ``preamp_bandwidth``, which miss, and ``signoff/pending`` lists them and ``review_frontend_layout``.
   * - C7
     - The deskew line steps 27.2 ps at ss and -40 C, on the nodes driven by its weaker pull-ups.
     - Serious (specification limit)
     - Balance the drive of the odd and even nodes.
     - None yet in sign-off. ``make crossed`` measures it on the block deck, and ``signoff/pending`` lists the miss as ``crossed:spec:deskew_line_step_*``.
   * - C8
     - Sixteen mismatch samples of the clock receiver at ss_cold spread from 46.5% to 53.9% duty, one outside 50 ± 3%.
     - Serious
     - Size or correct the clock receiver.
     - None yet. ``signoff/pending`` lists ``review_clock_duty``.
   * - C9
     - The model's pad waveform is fitted to the same transistor channel, so ``model_agreement`` at the pad cannot miss, and the model treats the preamp as a pure delay.
     - Serious (a row that cannot fail)
     - Form the model's eye at the slicer input with the preamp's measured response and compare the lane there.
     - None yet. ``signoff/pending`` lists ``review_model_slicer_input``.
   * - C10
     - The slicer clock passes about 2 ns of CMOS on the receiver's supply, which moves it 1.6 to 2.2 ps per mV, and nothing budgets supply noise.
     - Serious
     - Measure the clock path's sensitivity, state a supply noise and carry its jitter into the model's margins.
     - None yet. ``signoff/pending`` lists ``review_clock_supply``.
   * - C11
     - The transistor lane's twin in the model has no mismatch, so every lane runs at the loop's starting code.
     - Serious
     - A recorded lane at tt with a fixed mismatch seed whose offset makes the loop move.
     - None yet. ``signoff/pending`` lists ``review_trimmed_lane``.
   * - D4
     - A supply-noise lane that only prints errors and the pad eye could not fail.
     - Serious
     - The lane prints the movement of the slicer clocks against fclk beside the deck's sensitivity times the amplitude, and the eye at the slicer input.
     - None yet, with row C10.
   * - D5
     - The flow and firmware work could not close before the front end's fixes, and later edits would break the circuit faults' patches.
     - Serious
     - The pending list names the rows that the front-end and clock-path work is to mend, and any change to a patched file brings its patch up to date and reruns the faults.
     - A planning fault. ``signoff/pending`` names the design review row that carries each open row. Two circuit faults stand in ``signoff/purlin.toml``: the deskew line's odd loads tied off (``tests/faults/deskew_odd_loads_tied_off.patch``), caught by the model row ``deskew_model_skew``, and a termination of 15 segments (``tests/faults/term50_half_segments.patch``), caught by ``return_loss_rx``. Work that changes ``spice/deskew_line.spice`` or ``spice/term50.spice`` brings its patch up to date.
   * - E1
     - The receive logic is 47,000 cells and 3,071 ports, 78% of it copied for each lane, and its flow cannot finish within a CI run.
     - Serious
     - A lane slice, ``rx_lane_slice``, holds what runs once a lane: the data path, the offset, deskew and alignment state with their own decisions and code steppers, the lane's registered controls, its retimed settings and the ``clk125`` copies of its results. The top keeps the shared controllers and one measurement sequencer, ``rx_measure``. The slice is to be hardened once and placed 18 times by the stock flow, with the flow a bench of ``signoff/purlin.toml``.
     - So far three runs. ``make size`` (``flow/size.tcl``, ``tests/test_size.py``) synthesises the slice at 2,240 cells and the top at 8,774 at commit f57146d, against their targets of 2,300 and 10,000. ``python3 flow/flow_bench.py --design rx_lane_slice`` hardened the slice alone with no routing violation at 45% and at 30% utilisation at 98b2251, and at 1864c7f with setup and hold met at both corners, and ``flow/README.md`` records its slacks and stage times. ``tools/compare_training.py --base c96ebe2`` found all 23 trainings of the link model on ``tests/cases/tt_hand.txt`` the same as before the split, at 98b2251 and at f57146d. The flow bench ``flow/flow_bench.py`` now hardens the slice, places it 18 times through the stock flow's ``BLOCKS`` with its slow and fast views in every session, fails on any instance without Liberty, and runs the crossing check on the slice and the top. At 49fd291 both routed with no violation and met hold, and the top missed setup by 4.42 ns (``flow/README.md``, ``doc/notes/receiver_top_flow_cost.md``). The top's detailed routing took 73 minutes on 3 threads, so the bench is not yet in CI, and ``signoff/pending`` holds the four flow rows, ``flow`` and ``review_logic_slice``.
   * - E2
     - The deskew enables were a combinational decode of the code registers at the logic's outputs. A tracking step across a carry, 63 to 64, could pass through other codes and switch dozens of 12.5 ps loads while an edge of the 1 GHz clock is in the line, and the replica's 127 loads had only a 7-bit code with no decoder built.
     - Serious
     - Every control of the front end leaves the logic straight from a flip-flop. Each lane's deskew thermometer and the replica lines' new 127-bit ``replica_en`` shift by one bit with each step of their code, so a step switches exactly one load, and ``trim``, ``cal`` and ``lane_rst`` are registered.
     - ``tests/test_netlist_check.py`` synthesises the receiver with Yosys (``read_slang``) through ``tools/netlist_check.py`` and fails unless every bit of ``trim``, ``deskew_en``, ``deskew_code``, ``replica_code``, ``replica_en``, ``lane_rst``, ``cal``, ``swap`` and ``refsel`` is driven by a flip-flop. On the RTL of 93047b9 in a scratch copy it failed. ``tb_deskew_train`` and ``tb_replica_track`` hold the enables to the thermometer of the code in every cycle, and each catches enables that never step down. The link model takes every code from the enables and fails any run in which they disagree with the binary code.
   * - E3
     - When the forwarded clock stopped in mission, STATUS read FAILED CLOCK_DEAD 2.09 us later, but ``rx_valid`` froze at its last value, 1 in three of five stop phases, because only the data-path reset cleared it and that needs ``rclk250``.
     - Serious
     - The registered LINK_UP of the local clock clears ``rx_valid`` asynchronously. Its release cannot upset the flop, whose input the synchronised LINK_UP holds at 0 for two more cycles.
     - The logic bench's ``clockstop`` scenario stops the clock after edges 0, 2, 3, 5 and 7 of a mission word and requires ``rx_valid`` to read 0 from 264 local cycles after the stop on, with FAILED and CLOCK_DEAD. On the hand-made link at 991a0a2 the latest ``rx_valid`` high came 2,061 ns after a stop, against 2,112 ns allowed. With the old clear in a scratch copy the scenario failed 3 checks, at edges 0, 2 and 3, where ``rx_valid`` still read 1 ten microseconds after the stop.
   * - E4
     - With lanes 5 and 11 stuck and lane 9 beyond the trim range, the link ended FAILED TOO_MANY_BAD, but the receive MAP read ``15:0``, so physical lane 0 appeared twice.
     - Minor
     - An entry that no good lane fills reads 31, which ``doc/register_map.rst`` states.
     - The logic bench's ``toomanybad`` scenario runs that case and checks the map against a walk over the good lanes, 31 in the unfilled entry, and no physical lane twice. With the old map in a scratch copy it failed 2 checks. ``tb_repair`` checks every map of up to four flagged lanes and 5,000 random ones for a lane named twice, and catches an unfilled entry that reads lane 0.
   * - E5
     - ``flow/purlin_rx/crossings.tcl`` named ``u_sequencer.state*`` as the register that crosses into the link-up synchroniser, but since d78f43d that register is ``link_up_local`` at the top, so the flow bench's crossing check could not pass.
     - Serious
     - The list names ``link_up_local``, which now also clears ``rx_valid``.
     - ``tests/test_netlist_check.py`` finds every register that starts a path into another clock in the synthesised receiver, fails on any that the list does not name and on any pattern that names no register. It found ``link_up_local`` unlisted and ``u_sequencer.state*`` stale on the RTL of 93047b9. The flow bench runs the same check on the routed receiver with its timing, but CI does not run the flow yet (``flow`` in ``signoff/pending``).
   * - E6
     - The slip, word delay, expected lane and map shift crossed into ``rclk250`` logic through combinational selects under the SDC's 4 ns bound, and the slip path missed it by 3.8 ns at adf41e7.
     - Serious
     - Each lane loads an ``rclk250`` copy of its slip, word delay and expected lane at every ``meas_start``, and each ``rx_data`` word a copy of its map shift, while the control holds them, so each crossing is register to register.
     - ``tests/test_netlist_check.py`` fails unless every ``rclk250`` register that those settings reach takes them straight from the launching register with no gate between. The flow's ``logic_setup`` row, which times those paths at the slow corner, stands in ``signoff/pending`` until CI runs the flow.
   * - E7
     - In the CI run's 30 offset samples the loop never leaves code 64, because every untrimmed front end already lies inside the window, so the cross-connected window trim steps only on the model.
     - Serious
     - The offset bench also walks the logic's loop against each corner's transistor tables with +45 mV and -45 mV added at the input, and confirms each residual by bisecting the whole front end at the code the loop lands on.
     - None yet, with ``review_trim_walk`` in ``signoff/pending``.
   * - E8
     - The eye plot, the crossed-corner ``vmid`` rows and several figures of the README name no run or come from runs before the package, the extraction and the 92 pF filter, and two misses are not in ``signoff/pending``.
     - Serious
     - Plots made by a committed script from a named run, stale figures rerun or marked superseded, and the misses listed.
     - None yet, with ``review_stale_figures`` in ``signoff/pending``.
   * - G1
     - On the parameters that CI's model bench characterised, training at ff passed 20 us in most seeds whenever a lane had failed (up to 21.9 us, 22.6 us on a retrain), the logic took about 25 cycles a tested deskew code and 38 a trim step, its own worst case was 34 us, and CI read one seed of ``normal``.
     - Serious
     - Each acknowledge records its reading and requests the next in the same cycle. One CAL measurement reads straight and swapped, with ``swap`` raised 8 local cycles after the request. The deskew lanes work out both outcomes of a reading while it runs. The replica lock scans at two cycles a code, and DESKEW waits for it or sets NO_LOCK. The high refinement is skipped where the closing fail already lies above the last pass. Every scenario that ends in LINK_UP checks 20 us, and the model's ``slowest`` scenario builds the slowest training that still ends in LINK_UP.
     - The model bench (row ``training_time``) takes the worst over seeds 1 to 10 of ``normal``, ``repair``, ``calfail``, ``retrain_spares`` with its retrain, and ``slowest``, and of ``retrain_edge`` at seed 1, at tt, ss and ff, and row ``model_seed_sweep`` holds their checks to zero. On the RTL of e5345e1 and parameters characterised from the schematic blocks at each corner, ``normal``, ``calfail``, ``retrain_spares`` and ``slowest`` with seeds 1 to 10 and ``retrain_edge`` at seed 1 passed every check at every corner, and the worst training was 11.9, 10.0 and 16.3 us at tt, ss and ff (``slowest``), against an aim of 16 us at ff. The CI run of c2ed680 gave the same worst figures, 11.9, 10.0 and 16.3 us, with row ``model_seed_sweep`` at 0 at every corner. A trim step takes about 18 local cycles against the plan's 15 and a tested deskew code about 12.5 against 13. ``rtl/README.md`` gives the cycle table. A training that creeps through all 40 trim steps would take about 19.4 us at ff, and no scenario builds one. ``tb_offset_loop`` catches ``swap`` raised too early, ``tb_replica_track`` a sample read for the wrong code, and ``tb_deskew_train`` a choice made while a reading is in flight. A scratch build with ``swap`` raised at 7 and at 9 cycles trained ``slowest`` at ss and ff, seeds 1 to 3, to the same times with no failed check.
   * - G2
     - In 5 of 40 ``retrain_spares`` runs at ff a lane moved by 66 codes, one UI, to its other eye on the retrain, and in 13 its NO_COMPLETE_RUN flag changed, because a noisy read at an end of the 1.9 UI line picked the eye.
     - Minor
     - A retrain keeps each lane in the eye that holds its last trained code while that eye is complete. A run that touches an end counts as that eye when the last training's eye also came within two codes of the same end, and the lane keeps the last training's NO_COMPLETE_RUN with it.
     - The model's ``retrain_edge`` scenario skews lane 13 so that its eye edge lies at code 0 within 0.01 mV at the sweep's threshold and retrains it five times, and the model bench runs it at every corner under row ``model_seed_sweep``. A scratch build without the kept eye failed it at ff in seeds 1, 2 and 3, with lanes moving between codes 30 and 96 and NO_COMPLETE_RUN changing. ``tb_deskew_train`` retrains eyes whose ends touch code 0 and code 126 with those ends read the other way, and catches a retrain that forgets the eye.
   * - G3
     - After TOO_MANY_BAD, ``rx_data`` carried the lanes of ALIGN, logical 15 from physical 15 although MAP 15 read 31, where the text promised zeros.
     - Minor
     - ``rx_data`` carries zeros whenever the synchronised LINK_UP is low.
     - The ``toomanybad`` scenario checks every logical lane of ``rx_data`` for zeros after FAILED, in the logic bench and in ``tests/test_model.py``. A scratch build with the old ``rx_data`` failed it at tt and ff with 14 logical lanes carrying data.
   * - G4
     - The model printed its failed checks and exited 0, so a script that ran it saw success.
     - Minor
     - The model exits 1 after a failed check and still prints every figure and writes its report, and the benches take the figures of such a run.
     - ``tests/test_model.py`` requires exit code 1 with the figures from ``normal`` stopped at 5 us, and every whole-scenario test holds the exit code to its failures figure. ``benches/model_run.py`` refuses a run whose exit code and failures figure disagree.
   * - G5
     - ``make lane``, ``make model`` and ``make blocks`` printed their ``signoff sim`` line and then nothing for minutes, and the README did not name the log.
     - Minor
     - ``tools/follow_bench.sh`` runs ``signoff sim`` and shows each bench's command log on the terminal as it grows, then signoff's summary, and passes on signoff's exit status. The README names the log.
     - ``make model CORNER=tt SCEN=normal`` showed the characterisation's progress from its first seconds and exited 0, and ``make model CORNER=nokit`` exited 2. ``make lane`` and a whole ``make blocks`` were not run with it.
   * - G6
     - The slice's abstract has no antenna data on its 315 signal pins, and the flow bench reports 0 violations with 3 antenna violations left.
     - Serious
     - The abstract carries each pin's antenna areas, and the bench counts the last antenna check's violations.
     - None yet, with ``review_antenna_edge`` in ``signoff/pending``.
   * - G7
     - The receiver's top costs 11,095 CPU s of detailed routing on 8 threads, three times what CI can give the flow.
     - Serious
     - Routability-driven placement, broadcast nets registered near each row, the clock root clear of the band's centre, antenna repair that does not rerun the whole route, and the slow corner's boundary paths registered.
     - None yet, with ``review_flow_cost`` in ``signoff/pending``.
   * - G8
     - The README's flow section, sizes and test counts, the datasheet's pending section and two CPU figures disagree with the runs.
     - Minor
     - The documents are brought to the flow bench's CI run.
     - None yet, with ``review_stale_documents`` in ``signoff/pending``.
   * - H1
     - At ss the drawn slicer leans against its last decision, so CAL readings can differ with the offset 8 mV outside the window.
     - Minor
     - None kept, because each repair decided over a tenth slower.
     - Rows ``cal_window_outside`` and ``slicer_held``, both pending.
