# Package channel

`package.spice` is the project's own model of one package trace between the two dies. `gen_package.py` writes it, and `make channel` runs the generator and draws `doc/plots/channel_loss.png`. Do not edit the netlist by hand, because `make check-generated` compares it with the generator's output.

The trace is 12 mm of 50 ohm line with skin and dielectric loss, built from six 2 mm sections, with a 40 ohm via of 0.6 mm at its end. Each section holds its skin and dielectric branches in front of a lossless T line of 13.4 ps. The via is lumped as 160.8 pH with 50.25 fF at each end, because a T line shorter than the simulator's step caps that step and costs rejected time points. The generator solves the DC resistance on the netlist's own ladder, so the netlist loses 4.00 dB at 1 GHz between 50 ohm ports, via included. The pads, ESD diodes and terminations are not in the channel. The lane and the characterisation put them at each end from `spice/`.

| subcircuit | ports | what it is |
|---|---|---|
| `package` | near far vss | the whole trace with its via, near end at the transmitter pad |
| `package_section` | in out vss | one 2 mm section with its skin and dielectric branches and its T line |

The header of `package.spice` lists the length, impedance, loss, via, delay, sections, DC resistance and the loss model's corners.

To see how a change moves the far end, save the old netlist and compare it with the regenerated one. The comparison prints the loss at 1 GHz of both, the far-end pulse into 50 ohm with and without 0.1 pF beside it, and the time points of 20 ns runs at the lane's 10 ps step.

```
git show HEAD:channel/package.spice > /tmp/package_old.spice
python3 channel/gen_package.py --compare /tmp/package_old.spice
```

![Package insertion loss](../doc/plots/channel_loss.png)
