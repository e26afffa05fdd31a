# Purlin

Purlin is a die-to-die PHY slice for chiplets on an organic package, built on SKY130 at 1.8 V. A slice carries 16 data lanes at 2 Gb/s NRZ, two spare lanes and a forwarded half-rate clock at 1 GHz. Each receiver trims its own input offset at power-up by the cross-connected window method: a 7-bit segmented PMOS input pair is stepped until the receiver, looking at two reference taps 6 mV apart once straight and once swapped, gives different answers.

This release holds the first lane on transistors. One data bit and the forwarded-clock path run from the serialiser inputs through the driver, pads and package model to the deserialiser outputs, with every block of the data path built from kit devices. The logic, the link model, the training firmware, the layout and the datasheet are not built yet, and `signoff/pending` lists each of them.

## Block diagram

```
 transmitter die                                   receiver die
 d0..d7 (250 Mb/s) -> ser_flop x8                   rx pad -> pad_esd, term50
   -> ser_mux2 x4 (ck250) -> ser_mux2 x2 (ck500)     -> rx_input (pad against vmid, or ladder taps straight or swapped)
   -> mux2_hr (ck1g) -> sst_driver -> pad_esd         -> preamp (trim[6:0]) -> slicer even (sclk), slicer odd (sclk_b)
   -> package (12 mm, 4 dB at 1 GHz, 40 ohm via) ->   -> deser4 x2 (lclk 250 MHz) -> 2 x 4-bit words

 clock lane: ck1g -> mux2_hr (tied 1 and 0) -> sst_driver -> pad_esd -> package
   -> pad_esd, term50 -> vmid_filter -> vmid (mission threshold of every lane)
                      -> clk_rx -> fclk -> deskew_line (127 MIM loads) -> sclk, sclk_b -> div4 -> lclk
                                        -> div4 -> rclk250 (logic clock)
 vref_ladder on vddq_rx: vref, vref_hi, vref_lo (calibration taps)
```

The leaf blocks and their ports are listed in `spice/README.md`. The levels above them are in `spice/top/`, and the package model is in `channel/`.

## Results

RESULTS_TABLE

## Tools you need

The project needs ngspice 45, Python 3.11 with numpy, scikit-rf, matplotlib and pytest, GNU make, and `signoff`, the sign-off command installed on this machine. Only a run of `signoff run` whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which is where this release is.

On a fresh machine, these two commands set up the project, run the lane at the typical corner and run the tests:

```
python3 -m pip install numpy scikit-rf matplotlib pytest
make lane CORNER=tt && make test
```

## Commands

| command | what it does |
|---|---|
| `make lane CORNER=tt` | carries PRBS7 through the transistor lane at one corner (tt, ss or ff) through `signoff sim` and prints its figures |
| `make preamp CORNER=ss` | runs the preamp gain and bandwidth deck at one corner |
| `make test` | runs the project's tests (`python3 -m pytest -q tests`) |
| `make check-generated` | regenerates the sizing tables and the package netlist and compares them with the committed files |
| `make tables`, `make channel` | regenerate the sizing tables and the package netlist with its loss plot |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `python3 tools/run_deck.py DECK --corner X` | runs one block deck from `benches/blocks/` at a locked corner |

`make blocks`, `make model`, `make train`, `make layout` and `make datasheet` are not built yet and say so.

## The lane bench

`benches/lane.py` is the sign-off bench `lane`. It reads the corner header and the cell netlist that `signoff` passes in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, builds the whole transistor deck, and runs ngspice with one thread in three steps.

1. A short run of two deskew lines 32 codes apart, each loaded as in the lane, gives the delay step per code at the corner.
2. A search run of 24 ns at the middle code 64 finds where the preamp's differential eye is centred against the slicer clock's rising edges, and moves the code by that offset divided by the step. It also takes the clock pad's mean as the settled `vmid`.
3. The lane run carries 190 bits of PRBS7 at that code, with `vmid` started at its settled value by `.ic`.

The deskew code comes from this search, not from the logic running on the model, because the logic is not built yet. The trim code is 64 and the receiver runs in mission mode against `vmid`. Clocks and data come from sources with 100 ohm of source resistance and 40 ps edges, and the three transmit clocks rise together.

The bench compares the deserialised bits with the bits sent. A self-synchronising PRBS7 checker locks after 16 correct predictions, and every later bit is compared with the transmitted sequence at the latency found at lock. The even and odd deserialisers' words are interleaved in the order in which the checker locks. The eye is the inner opening at the receiver pad against the transmitted bits, taken after 20 ns. Energy counts every supply of the data lane, the clock lane, the clock receiver with its divider, the reference ladder, and the charge that the bench's clock and data sources deliver into the serialiser, over whole words from 30 ns on.

| figure | meaning |
|---|---|
| `errors` | bits that differ from those sent, after the checker locked |
| `bits` | bits compared after lock |
| `eye_height_mv`, `eye_width_ui` | inner eye at the receiver pad |
| `energy_pj_per_bit` | energy per bit of the lane with its whole clock path |
| `deskew_code`, `vmid_mv` | the code and threshold the run used |
| `cpu_s_per_bit` | ngspice CPU seconds of all three runs per bit |

## Continuous integration

`.ci/run` installs the packages it uses, confirms that the generated tables and netlist are their generators' output, runs `make test`, and then runs `signoff run` on each configuration in `signoff/`: `purlin.toml`, which includes the locked limits, and `review.toml`, which holds the cases of the second design review at their own corner. It prints `signoff/pending` at the end.

CI_TIME

## Design notes

`doc/design_review.rst` keeps the review findings with the run that covers each. Each design failure met so far has a short note in `doc/notes/`.
