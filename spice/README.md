# Leaf blocks

Each file in this folder holds one hand-written subcircuit of the Purlin lane, built from SKY130 kit devices only. Levels above sit in `top/` and only instantiate leaves. Estimated wire loads are capacitors at the level above, never inside a leaf.

Every block takes its supplies as its last ports. `vdd` is the 1.8 V core rail of its die, `vss` is ground, and `vddq` is the die's 0.5 V rail (`vddq_tx` on the transmitter, `vddq_rx` on the receiver). Logic levels are full swing between `vss` and `vdd`.

## Ports

| block | ports, in order | function |
|---|---|---|
| ser_flop | d ck q vdd vss | static D flip-flop, q takes d on the rising edge of ck |
| ser_mux2 | d0 d1 ck q vdd vss | serialiser stage mux at 250 or 500 MHz, q is d0 while ck is high and d1 while ck is low |
| mux2_hr | d0 d1 ck q vdd vss | half-rate 2:1 mux at 1 GHz, same select sense as ser_mux2, drives the driver input |
| sst_driver | d pad vddq vdd vss | single-ended SST driver, pad pulled to vddq through 50 ohm while d is high, to vss while d is low |
| pad_esd | pad vdd vss | kit ESD diodes of one pad |
| term50 | pad vss | 50 ohm kit poly resistor from the receiver pad to ground |
| vref_ladder | vref vref_hi vref_lo vddq vss | res_high_po ladder, vref is vddq/4, taps at vref plus and minus 3 mV |
| vmid_filter | pad vmid vss | two sections of poly resistor and MIM capacitor, 92 pF in all, that take the clock pad's mean and hold the lanes' kickback |
| rx_input | pad vmid vref vref_hi vref_lo cal swap refsel inp inn vdd vss | NMOS pass gates that pick the preamp inputs |
| preamp | inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss | trimmed PMOS-input preamplifier, outp rises when inp rises |
| slicer | inp inn clk q qb vdd vss | StrongARM comparator with PMOS inputs and SR latch, decides on the rising edge of clk, q high when inp is above inn |
| clk_rx | pad vmid fclk vdd vss | clock receiver, fclk high while the pad is above vmid |
| div4 | ck rst q vdd vss | divide-by-four with synchronous reset, active high |
| deskew_line | ck en0 ... en126 sclk sclk_b vdd vss | inverter chain with 127 thermometer-switched MIM loads, sclk follows ck, sclk_b is its complement |
| deser4 | d sclk lclk q0 q1 q2 q3 vdd vss | four flops loaded in turn on sclk, output register on lclk retimed by the next rising edge of sclk, q0 holds the oldest bit |

## Receiver modes

| cal | swap | refsel | inp | inn |
|---|---|---|---|---|
| 0 | x | 0 | pad | vmid |
| 0 | x | 1 | pad | vref |
| 1 | 0 | x | vref_hi | vref_lo |
| 1 | 1 | x | vref_lo | vref_hi |

The preamp trim code is `trim6` (most significant) to `trim0`. Code 64 is the middle of the range. Raising the code by one lowers the input-referred offset by one LSB, which `benches/blocks/preamp_trim.sp` measures on the schematic as 0.98, 0.94 and 1.06 mV at tt, ss and ff (`python3 tools/run_deck.py` at each corner, the figures of the README's block table).
