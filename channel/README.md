# Package channel

`package.spice` is the project's own model of one package trace between the two dies. `gen_package.py` writes it, and `make channel` runs the generator and draws `doc/plots/channel_loss.png`. Do not edit the netlist by hand, because `make check-generated` compares it with the generator's output.

The trace is 12 mm of 50 ohm line with skin and dielectric loss, built from twelve 1 mm sections, with a 40 ohm via of 0.6 mm at its end. It loses 4.0 dB at 1 GHz between 50 ohm ports, via included. The pads, ESD diodes and terminations are not in the channel. The lane and the characterisation put them at each end from `spice/`.

| subcircuit | ports | what it is |
|---|---|---|
| `package` | near far vss | the whole trace with its via, near end at the transmitter pad |
| `package_section` | in out vss | one 1 mm section with its skin and dielectric branches |

The header of `package.spice` lists the length, impedance, loss, via, delay, DC resistance and the loss model's corners.

![Package insertion loss](../doc/plots/channel_loss.png)
