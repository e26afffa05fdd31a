# Benches

Every bench here runs under `signoff`, which supplies the corner's models, temperature, supplies and cells, or under `tools/run_deck.py` for the block decks. Each ngspice run has one thread and its own folder. `signoff/purlin.toml` names the sign-off benches and the rows they serve.

## Sign-off benches

| bench | file | what it prints |
|---|---|---|
| `lane` | `lane.py` | PRBS7 errors and bits compared through the whole transistor lane at the codes the logic found on the model, the eye at the receiver pad, energy a bit and `vmid` settling |
| `model` | `model_bench.py` | training time as the worst over seeds 1 to 10 of `normal`, `repair`, `calfail`, `retrain_spares` (training and retrain) and `slowest`, and of `retrain_edge` at seed 1, with the failed checks of those runs, the estimated error rate and the failed checks of the model's scenarios at the corner |
| `logic` | `logic_bench.py` | failed checks of every scenario of the logic around the model, and the lanes flagged where calibration cannot succeed |
| `reset` | `reset_test.py` | outputs still unknown after reset in Icarus |
| `offset` | `offset.py` | each sample's input offset after trim, before trim and at the other end of temperature, with the code the logic's loop chose |
| `deskew` | `deskew_run.py`, `deskew.sp`, `deskew_figures.py` | the deskew line's range and its largest and smallest step over every code, loaded as in the lane |
| `deskew_model` | `deskew_model.py` | failed checks of the model's skew scenario trained on the deskew line measured alone at the corner, and the line's range |
| `deskew_ramp` | `deskew_ramp.py` | the shortest slicer-clock half period and the divider's miscounts while the code ramps one step a logic cycle |
| `cal_window` | `cal_window.py` | the calibration readings of both slicers over every start of their window, straight and swapped, at the two trim codes nearest 8 mV either side of zero, with the real forwarded clock path, and how many can differ while the offset lies outside ±6 mV |
| `rl` | `rl.sp` | return loss at the transmitter pad in both driver states and at the receiver pad |
| `preamp` | `preamp_ac.sp` | the preamp's gain, bandwidth and output common mode at code 64, loaded by both slicers |

`characterise.py` measures the link model's parameters at the corner for the lane, model and logic benches. Each bench characterises for itself, and none reads what another bench wrote. `operating_point.py` runs a deck's operating point with the default solver and then the deck under KLU from there, which the lane, the characterisation's transients, the offset bisections, the deskew bench and the ramp use. `model_run.py` runs the built model and takes the figures of a run whose checks failed, which the model ends with exit code 1, `measure.py` holds the eye and bit-compare measurements, and `sources.py` writes the clock and data sources with their source resistance and edges. `offset_link.txt` is the hand-made link on which the offset bench runs the logic's loop, the deskew model bench trains on its measured line and `make train` compares the firmware with the sequencer. `firmware_cases.py` runs those comparisons for `make train` and the logic bench.

## Other configurations

| file | what it runs | how |
|---|---|---|
| `drift.toml` | two lanes trained at one end of temperature and supply and simulated at the other | `make drift` |
| `lane_ramp.toml` | the whole lane carrying PRBS7 while the deskew code ramps from 0 to 127 at ss, by `lane_ramp.py` | `make lane-ramp` |
| `crossed.toml` | every block deck at four crossed corners, with `block_figures.py` turning the decks' text into figures | `make crossed` |

`blocks/` holds the block decks, one a leaf, each with its own pass and fail lines. Run one with `python3 tools/run_deck.py benches/blocks/DECK.sp --corner tt`. `slicer_decision.sp` is the slicer's bench of `signoff/frontend.toml`. It times four alternating 5 mV decisions and then checks a run of seven that keep their sign for three and four edges.
