# Logic paths too long for the slow corner

The first runs of the stock flow (`flow/`, commit e75896a) timed the logic after the clock tree at the slow corner (`ss_100C_1v60`, 8 ns local clock) and found four faults in the RTL that no sizing could close.

| path | found | cause | fix in commit d78f43d |
|---|---|---|---|
| receive registers, `paddr` to `prdata` | -23.8 ns | each lane's field was a part-select at an offset computed from the address, which Yosys builds as long shifters and adders | every lane's LANE and LANE_CODES word and every MAP word is built at a fixed offset and picked by index |
| rescale, trained code to `quotient` | -23.6 ns | the lane's code was a computed part-select feeding the multiply, the absolute value and the rounding add in one cycle | the code is picked by index and held in a new START state, so the select and the multiply fall in separate cycles |
| transmit lane source, map to word | -0.32 ns | the search of all 16 map entries and the 16-to-1 word select shared one `clk125` cycle | the search is registered, so a new map takes effect one cycle after its write |
| sequencer `link_up` into its synchroniser | no slack figure | a state decode went straight into `rx_sync2`, and a glitch of the decode could be synchronised | `link_up` is registered on `clk125` before it crosses |

The transmitter fell from 10,693 to 6,999 synthesised cells with the registered search. Every model scenario on the hand-made link `tests/cases/tt_hand.txt`, `make train FW=fw/train.c` and `make test` (473 tests) passed on the new RTL before the CI run of a81469c. The register map test, which reads and writes every address of both dies, passed unchanged, so the new read path returns the same fields. The rescale takes one more local cycle a lane, 342 cycles a round instead of 324, which the replica tracking's single steps do not notice.

The flow's run on d78f43d, stopped before routing ended (`flow/README.md`), shows that these changes are not enough. After the tree the receiver still missed setup at the slow corner by 27.9 ns before repair and 17.5 ns after, over 6,370 endpoints. Its worst paths now end in the sequencer's repair map and failure flags, which it computes over all 18 lanes in one cycle, and in the rescale's quotient, whose 8-bit product, absolute value and rounding add still share a cycle. The transmitter missed by 0.37 ns on its lane word select. Each needs a pipeline stage, or a multicycle path that the logic guarantees by holding its inputs, and the model's scenarios must pass again after it.

## Third round

Commits de96f50, 04c304a, adf41e7 and 0a3edd2 pipeline the paths that the run on d78f43d found, and the ones that a timing run of each placed netlist showed next (OpenROAD with the slow Liberty and placement parasitics, ideal clocks).

| path | cause | fix |
|---|---|---|
| repair map into the sequencer's map, flags and state, about 25 ns | the count of good lanes below each lane was one chain of adders over 18 lanes, even written as separate sums | `rx_repair` counts within groups of six, adds the groups' bases and forms the map in three registered stages, and the sequencer takes the map in its fourth cycle in REPAIR |
| transmit lane word | every `tx_data` bit reached all 18 lane selects, a 16-to-1 crossbar whose wiring crowded routing | MAP entry k reaches lanes k, k + 1 and k + 2 and the two spares, so a data lane selects from three logical lanes |
| `rx_data` | an 18-to-1 select of lane words at `rclk250` | a 3-to-1 select from a shift registered on the local clock |
| `prdata`, `pslverr` on both dies | the read select ran from the address ports to the data ports in one cycle | the read data and the address check are taken at the end of the setup phase |
| rescale product and result | multiply, absolute value, rounding add and range checks in one cycle | a shift-and-add multiply over eight cycles, a sign cycle and a rounding cycle |
| deskew sweep decisions | run lengths against `fine_run`, the stop over all lanes and the arrival check over all lanes fed the state in one cycle | stop conditions and next codes held in a SWEEP_CHECK cycle, the arrival check held from every code within one step of its target, `fine_run` registered |
| offset loop decisions | lane results, step arithmetic and range checks in one cycle | decisions and next codes held in a PREPARE cycle |
| alignment's common cycle | a search over eight cycles and 18 lanes before the word delays | held in a PICK cycle |
| lane gearbox and marker search | slip select, word delay select and the frame check's compare in one `rclk250` cycle, and the marker search's reduction | the gearbox word is registered, and the marker hits pass two registered stages |

Each fix keeps what the logic decides. Every model scenario on `tests/cases/tt_hand.txt` passes with 0 failed checks, `make train` gives 0 differences and `make test` passes 477 tests, and training takes 10.3 us in `normal` instead of 10.0 us. A first version spent two cycles more on each deskew step and measurement and pushed training at ff past 20 us, which `doc/notes/deskew_eye_at_code_zero.md` describes.

The worst setup slack after the tree and its repair went from -17.5 ns at d78f43d to -4.0 ns at adf41e7, still over 7,156 endpoints. A timing run of the placed netlist of adf41e7 before the tree names what is left. The static slip setting of each lane crosses from the local clock through the 16-to-1 slip select within the 4 ns crossing bound and misses by 3.8 ns on its worst path. The register read select and the rescale's divide step miss by up to 6.5 ns, and the deskew sweep's next codes, the offset loop's next codes and the `trim` and `deskew_en` outputs to the front end by 4.6 to 5.7 ns. Most of these paths cross a sparse core placed without timing, so a retimed copy of each static setting beside its lane, registered front-end outputs and timing-driven placement are the next steps.
