# Odd slicer's bit comes first

The first bit-order table put the even slicer's q0 first in each chunk, from a reading of the deserialiser in which both output registers load on the lclk edge. The transistor lane at tt, trained by the logic on the link model (trim code 64, deskew code 34), then failed to lock in 184 bits when its words were decoded in that order, and carried all 160 compared bits without error when the odd word was taken first.

The cause is in `spice/deser4.spice`. Each deserialiser retimes lclk on the next rising edge of its own clock before it loads its output register, so that both registers keep half a period of margin from their shift edges. The odd deserialiser's clock is sclk_b, whose rising edge comes half a period after the sclk edge that made lclk, and the even one loads a whole period after it. The odd word therefore holds the sclk_b decisions 3.5 to 0.5 ns before the odd load and the even word the sclk decisions 3 ns before to the even load's own edge, so the oldest bit is the odd q0.

The fix makes the table odd first, regenerates `rtl/bit_order.svh` and `model/bit_order.h`, loads each word on its own retimed edge in the link model and in `rtl/tb/tb_round_trip.sv`, and makes the lane bench's test build its deserialiser model the same way. The lane bench decodes in the table's order only, so a table that disagrees with the circuits shows up as a lane that never locks.
