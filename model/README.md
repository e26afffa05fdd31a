# Purlin link model

The link model runs the Verilated logic of both dies, `purlin_tx` and `purlin_rx`, around 18 physical lanes and a forwarded clock whose analogue behaviour comes from the block characterisation at one corner. A host drives both register blocks through the training sequence, then sends random mission words and compares what the receiver delivers. At the end the model estimates each lane's error rate from a statistical eye.

## Building and running

```
make -C model
build/model/purlin_model --params FILE --scenario NAME [--far-params FILE] [--report FILE] [--trace FILE] [--bathtub FILE] [--seed N] [--lane-offsets FILE] [--limit-us US] [--host cpp|firmware] [--record FILE]
```

`make -C model` Verilates every `rtl/*.sv` once per die into `build/model/tx` and `build/model/rx`, and builds `build/model/purlin_model` and the equation test program `build/model/model_test`. The model links the training firmware `fw/train.c`, which `--host firmware` runs. It rebuilds when any RTL file, model source or firmware source changes. A run takes 1 to 10 seconds, and `retrain` and `drift` take up to a minute.

| option | meaning |
|---|---|
| `--params FILE` | characterisation parameters, the `params.txt` written by `benches/characterise.py` |
| `--far-params FILE` | the far end of the drift walk, needed by `drift` only |
| `--scenario NAME` | one of the scenarios below |
| `--report FILE` | writes the figures as `name value` lines |
| `--trace FILE` | writes a CSV of time, lane, trim, deskew code and flags for lanes 0, 3, 5, 7 and 9 every 0.1 µs |
| `--bathtub FILE` | writes lane 0's log10 error rate against sampling phase |
| `--seed N` | seeds the lane stimuli, divider phases, noise and jitter (default 1) |
| `--lane-offsets FILE` | one receiver's measured offsets for lane 0, needed by `offset` only: `vref_step_mv`, `preamp_gain`, then a line of code, even and odd slicer offset in mV for each of the 128 codes |
| `--limit-us US` | stops the run US µs after reset release instead of at the scenario's own limit |
| `--host NAME` | `cpp` (default) for the model's own host, `firmware` for the linked firmware of `fw/` |
| `--record FILE` | writes every lane's LANE and LANE_CODES, FLAGGED, STATUS and both dies' maps as read back at the end of the run |

An unknown scenario or host, a missing or garbled parameter or offset file, `drift` without `--far-params`, `offset` without `--lane-offsets`, or `slip` or `retrain` with `--host firmware` stops the model with exit code 2. A scenario that runs to the end counts its failed assertions in the `failures` figure, prints every figure and writes its report, and exits with 0 when no assertion failed and with 1 when one did, so a script sees the failure and can still read the figures. Each failed assertion prints a line starting `model: FAIL` with what it expected and what it saw. A run that reaches its time limit before its mission words, its walk or its checks have finished counts a failure, whatever else it saw.

`python3 model/plot.py --trace FILE --output trace.png` draws a training trace and `python3 model/plot.py --bathtub FILE --output bathtub.png` a bathtub. Each plot names the run that made it in its title.

## Scenarios

Every scenario starts from the same stimuli. Physical lanes 1 to 17 get a skew of 20 ps rms, a preamp mismatch of 15 mV rms and a residue of 4.5 mV rms at each slicer input, all from the seed. Physical lane 0 has none of them, because it is the twin of the transistor lane. You find each scenario's set-up and the checks after its run in `model/scenarios.cpp`.

| scenario | what changes | what it asserts |
|---|---|---|
| `normal` | nothing | LINK_UP, no lane flagged, zero errors over 4000 words a lane, training within 20 µs |
| `repair` | lane 5 stuck at 0 | lane 5 flagged and mapped out, every lane in use trained and clean |
| `calfail` | lane 9 offset +90 mV, beyond the trim range | lane 9 flagged with CAL_FAIL and mapped out, link clean |
| `slicer_gap` | lane 3 slicer residues 4 mV apart input-referred, lane 7 residues ±20 mV | lane 3 trains with both slicers inside the window, lane 7 flagged CAL_OPPOSITE at code 64 |
| `skew` | lanes 1 to 17 skewed across one UI | each lane's trained code within 2 codes of the eye centre the model computes, no NO_COMPLETE_RUN, and for a lane whose eye edge lies at code 0 the centre of that eye or of the next one up |
| `slip` | lanes 1 to 16 delayed by 0 to 15 whole bits | link clean and slips consistent with each lane's delay, then a second run with logical lanes 2 and 3 swapped in the transmitter map must end in WRONG_LANE or FAILED |
| `align` | lane p's divider always restarts at phase p mod 4 | every lane delivers its word in the same cycle, seen through rx_data at one latency |
| `deadclock` | no forwarded clock | CLOCK_DEAD and FAILED within 20 µs, registers still readable |
| `opposite` | transmitter rail +5% (pulse and vmid), receiver rail -5% (ladder) | link clean with vmid, and reports what the ladder threshold leaves |
| `drift` | lane 5 stuck and lane 9 beyond trim, so both spares carry data; every parameter walks linearly to `--far-params` over 400 µs in service, then holds 10 µs | zero errors with tracking on, and the walk and hold run to their end within the limit of 450 µs |
| `retrain` | after the first LINK_UP the host retrains four times by the steps in Purlin logic, section Retraining, once from LINK_UP and once each restarted again in TRIM, in DESKEW and in ALIGN. The same runs follow with lane 5 stuck (one spare) and with lane 9 beyond trim too (both spares) | every training reaches LINK_UP within 20 µs with the first training's flagged lanes and map, each lane in use with its trim within 4 codes and its trained deskew code within 1 code of the first training and the same lane flags, zero errors over 1000 words a lane after each training |
| `retrain_spares` | lane 5 stuck and lane 9 beyond trim, so both spares carry data, and after 1000 mission words the host retrains once from LINK_UP at 40 µs after reset release | as `retrain` for its one retrain, and that the first mission ended before 40 µs |
| `clockstop` | after 500 mission words the forwarded clock stops after edge 0, 2, 3, 5 or 7 of a word, counted from the edge whose rclk250 edge raises `rx_valid`, one run each, and the run goes on 10 µs | LINK_UP and clean mission data before the stop, FAILED and CLOCK_DEAD after it, and `rx_valid` 0 from 264 local cycles after the stop on, the clock detector's 256 and 8 for its synchroniser and the registered LINK_UP; prints `valid_after_stop_ns`, the latest time after a stop at which `rx_valid` still read 1 |
| `toomanybad` | lanes 5 and 11 stuck and lane 9 beyond trim, one more bad lane than there are spares | FAILED with TOO_MANY_BAD and those three lanes flagged, MAP k naming the good lanes in order, 31 in the one entry that no good lane fills, no physical lane twice, and zeros on every logical lane of `rx_data` |
| `slowest` | lanes 5 stuck and 9 beyond trim, so both spares carry data; lane 3 trimmed toward code 118 with its slicers 11 mV apart; lane 13 skewed so that its lowest complete run ends as high in the line as the corner allows; the replica's delay shifted so that the lock's R' lies at its highest code below 121, all placed from the corner's parameters | as `repair`, with both lanes flagged and mapped out; prints where it placed lane 13 and R' |
| `retrain_edge` | lane 13 skewed so that the lower edge of its eye lies at code 0, where the sweep's one read is random, and five retrains from LINK_UP | as `retrain` for each retrain: the first training's map and flags, trims within 4 codes and trained deskew codes within 1 code |
| `offset` | lane 0 decides from the measured offsets of `--lane-offsets`, with the ladder step and preamp gain given there | lane 0 ends with both slicers within 1 mV of the window when some code puts them inside it, and is flagged otherwise; prints `offset_code`, `offset_flagged`, `offset_even_mv` and `offset_odd_mv` |

Every scenario whose training ends in LINK_UP asserts that it took at most 20 µs, retrains included. Every scenario that trains also asserts that each lane in use was trimmed inside the calibration window, with both slicers' residual offsets at the trained code within ±(2 × `vref_step_mv` + 1 mV). The extra millivolt allows for the majority of 15 noisy decisions at the window's edge. In `retrain` the trim may differ from the first training's by one stride of the offset loop, because the loop stops at the first code inside the window and a lane at the window's edge stops there or one stride later depending on the noise.

The model's eye centre for `skew` is the middle of the lowest complete run of codes, scanned every 0.1 code, at which both slicers see an open eye without noise at the thresholds that the deskew training used. Those are the trimmed thresholds moved by the logic's SWEEP register, which the model reads back, except on a lane flagged by the offset loop, which keeps its code. That is the run the logic's rule should find. The sweep reads code 0 once, in a 64-bit window, to tell whether a lane's lowest run touches the end of the line. When the noise-free slack at code 0, the worse of the two slicers, lies within three times the decision's noise there, that read is random, so the check accepts the centre of the next eye up as well, or of the run from code 0 taken from code 1 when code 0 passes. It prints each such lane. The noise is the slicers' and preamp's noise with 2 ps rms of jitter on the eye's slope at code 0 (`doc/notes/deskew_eye_at_code_zero.md`).

## Hosts

The C++ host (`--host cpp`) is the model's own, and lives with the link run in `model/link_run.cpp`. It writes CTRL read-modify-write, answers WANT_FRAMED and WANT_MAP as soon as it reads them, and in `slip` and `retrain` does what a firmware does not: it writes a wrong map on purpose and restarts a training inside TRIM, DESKEW and ALIGN.

The firmware host (`--host firmware`) runs `purlin_power_up` of the linked firmware at the instant the C++ host would start, and `purlin_retrain` where a scenario retrains. The firmware runs as a coroutine on its own stack (`model/firmware_host.cpp`, ucontext). Each register access becomes one APB op on the same queue as the C++ host's, and the firmware resumes when the op completes. A wait for N local cycles resumes it at the Nth rising edge of the local clock that follows, and a wait for a time at the first rising edge at or after it. The model follows the training through the firmware's reads of STATUS, starts mission data when the firmware sets the transmitter to MODE 0 after LINK_UP, and reads each training's registers itself once the firmware returns. It also counts an access that answers with `pslverr` as a failure. `fw/README.md` describes the firmware.

A run's noise depends on when START is written, because every slicer decision draws its noise at its own instant. The firmware writes the same register sequence up to START as the C++ host, so both START at the same local cycle and train to the same codes. `retrain_spares` retrains at a set time for the same reason, where `retrain` retrains as soon as the mission ends, whose end depends on the host.

## Equations

**Transmitter.** The TX logic's `ser_d` is captured on every clk250 rising edge. Chunk bit k of the capture leaves from serialiser input `d` named by the bit-order table, and its slot starts 3500 ps + 500 ps × k after the capture. ck1g rises with every clk250 rise and every 1 ns after it, and the forwarded clock pad crosses vmid `clock_pad_ps` after each ck1g rise.

**Channel.** The pad of physical lane p is

    v_p(t) = pulse_low_mv + Σ_n b_n · pulse(t - slot_n - skew_p)

where `pulse` is read from `pulse_mv` by linear interpolation, starting `pulse_start_ps` after the slot start in steps of `pulse_step_ps`, and is zero outside the samples. A stuck lane stays at `pulse_low_mv`.

**Receiver input.** In mission mode the input is v_p - vmid_mv, or v_p - vref_mv while REFSEL is set. With `cal` set it is +2 × vref_step_mv straight and -2 × vref_step_mv swapped.

**Slicers.** Slicer k of lane p decides 1 when

    input - (preamp_offset_mv[trim] + mismatch_p + residue_k / preamp_gain) + noise > 0

The noise is Gaussian with σ = sqrt(preamp_noise² + (slicer noise / preamp_gain)²).

**Clock path.** fclk rises `clock_rx_ps` after each pad crossing. Lane p's even slicer samples the pad at fclk + deskew_sclk_ps(code) - front_end_ps and its odd slicer at fclk + deskew_sclk_b_ps(code) - front_end_ps, each interpolated over `deskew_codes`, with the code read from the logic's `deskew_en` at the fclk edge. The model checks that `deskew_en` is a thermometer of `deskew_code`, and fails a run where the two ever disagree.

**Deserialisers.** Each deserialiser loads its word on lclk retimed by its own clock, as `deser4` does. The odd word holds the decisions of the four sclk_b rises before the sclk rise that made lclk, and the even word those of the four sclk rises up to and including it, q0 the oldest in each, so the odd q0 is the oldest bit of the chunk. lclk rises `div4_ps` after every fourth sclk rise. When `lane_rst` falls the divider restarts at a random one of the four sclk phases. At each lclk rise the logic samples the old words and then the new ones appear. rclk250 is fclk divided by four at a random fixed phase, also `div4_ps` late. The receiver's local clk125 is a separate oscillator of 8001.3 ps with a random phase.

**Replica.** The replica delay is `replica_ps` at the code that the logic's `replica_en` holds, which the model checks against `replica_code` as it checks the deskew enables. The rising-sampled flop reads 1 when the delayed fclk is high at the fclk rising edge, the falling-sampled flop when it is high at the falling edge, `clock_duty` of a period later. Both samples carry the assumed jitter, so a sample right at a transition is random.

**Drift.** In `drift` every parameter is the linear blend of `--params` and `--far-params`, recomputed every 50 ns of the walk. The far pulse is resampled on the near pulse's grid.

## Figures

| figure | meaning |
|---|---|
| `training_us` | reset release to the host's first read of LINK_UP (to FAILED in `deadclock` and `toomanybad`) |
| `train_cycles` | TRAIN_CYCLES of the first training |
| `retrain_us`, `retrain_cycles` | the slowest retrain, START to the host's read of LINK_UP, and its TRAIN_CYCLES, in scenarios that retrain |
| `log10_ber` | the worst lane in use, from its statistical eye |
| `eye_height_mv`, `eye_width_ui` | lane 0's eye at the pad over one PRBS7 period, as `benches/measure.py` measures the transistor lane |
| `margin_ps`, `margin_mv` | lane 0's distance from its final sampling instants to where its eye closes at its own threshold, and from that threshold to the nearest level, the worse of its two slicers |
| `lane0_trim`, `lane0_deskew` | lane 0's final trim and deskew codes |
| `lane0_deskew_trained` | lane 0's trained deskew code c0 |
| `errors`, `bits` | mission bits compared after the common latency was found, and those that differed |
| `timeouts_flagged` | lanes flagged with CAL_FAIL, at the end of the trim range or the step limit |
| `failures` | failed assertions of the scenario |
| `margin_mv_ladder`, `log10_ber_ladder` | `opposite` only: lane 0's margin and error rate had the ladder Vref been the threshold |

The statistical eye takes each lane's final sampling instants. The decided bit at an instant is the one with the largest cursor there. Over the 127 PRBS7 patterns of the cursors, each pattern's distance from the slicer's threshold is divided by its total noise, sqrt(σ² + (slope × jitter)²) with the local slope of that pattern's waveform, and the lane's error rate is the mean of the Q function over the patterns and both slicers.

## Noise and jitter assumed

The characterisation gives the preamp's input-referred noise (`preamp_noise_uv`). Two figures are assumed and printed beside every result that uses them.

| quantity | assumed value |
|---|---|
| slicer noise at the slicer input | 2.0 mV rms |
| random jitter on every sampling instant and replica sample | 2.0 ps rms |

## Where each parameter comes from

| parameter | used for | source |
|---|---|---|
| `pulse_start_ps`, `pulse_step_ps`, `pulse_low_mv`, `pulse_mv` | every pad voltage, eye and error rate | the lane's driver, package and termination at the corner |
| `vmid_mv` | mission threshold | the clock pad's mean |
| `clock_pad_ps`, `clock_duty`, `clock_rx_ps` | fclk timing and replica sampling | the clock lane and clock receiver |
| `deskew_codes`, `deskew_sclk_ps`, `deskew_sclk_b_ps` | each slicer's sampling instant | the lane-loaded deskew line |
| `replica_codes`, `replica_ps` | replica flops | two replica lines in series |
| `front_end_ps` | sampling instant on the pad's time base | the front end's delay to the slicer decision |
| `div4_ps` | lclk and rclk250 timing | the divider |
| `preamp_gain`, `preamp_offset_mv`, `preamp_noise_uv` | slicer decisions and noise | the preamp at code 64 and its offset at all 128 codes |
| `vref_mv`, `vref_step_mv` | REFSEL threshold and calibration input | the reference ladder |
| `ui_ps` | must be 500 | the plan |
| `corner`, `process`, `temp_c`, `vdd_v`, `vddq_tx_v`, `vddq_rx_v`, `preamp_bandwidth_ghz` | printed and carried, not used in the equations | the corner |

The model treats the front end as a pure delay. The slicers see the pad waveform itself, so the eye they decide on is the pad eye, which is wider than the eye at the preamp output.

## Source files

The model's sources in `model/` divide its work as follows.

| file | what it holds |
|---|---|
| `main.cpp` | the options and `main` |
| `scenarios.h`, `scenarios.cpp` | the scenario list, each scenario's set-up, and the checks, figures and record after the run |
| `link_run.h`, `link_run.cpp` | the register map, the link run with its event loop, clocks, lanes and APB, and both hosts |
| `link.h`, `link.cpp` | the link equations |
| `params.h`, `params.cpp` | the characterisation parameters and their reader |
| `firmware_host.h`, `firmware_host.cpp` | the coroutine that runs the linked firmware |
| `bit_order.h` | the serialiser's bit order, generated by `tools/bit_order.py` |
| `test_main.cpp` | the equation test program `model_test` |
| `plot.py` | the trace and bathtub plots |

## Tests

`tests/test_model.py` builds the model and its test program and checks the equations against known answers: pulse interpolation and superposition, the eye of a trapezoid pulse (80 mV high and 0.98 UI wide by hand), agreement with `benches/measure.py` on a PRBS7 waveform, the Q function, the error rate over the 127 PRBS7 patterns with and without jitter, and the deserialisers' bit order and lclk timing at all four divider phases. It also checks that garbled parameters, a missing file, an unknown scenario, `drift` without `--far-params` and a `--limit-us` that is not a number fail with exit code 2. Three tests run whole scenarios on the hand-made parameters: `drift` stopped at 100 µs must report failures for its unfinished walk, `normal` stopped at 5 µs must report a failure for its unfinished training, and `retrain` must pass with no failure. `tests/cases/tt_hand.txt` and `tests/cases/tt_hand_far.txt` are hand-made inputs at plausible tt values, not characterisations.

`tests/test_firmware.py` checks the firmware host: an unknown host and the two scenarios that need the C++ host fail with exit code 2, the firmware trains `normal` and prints its report, and its codes and maps match the C++ host's.
