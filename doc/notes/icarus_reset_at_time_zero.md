# Bench reset gave no edge at time zero

In the first clock-detector bench the divider stayed unknown. The bench declared `logic rst_n = 1'b0`, which sets the value without an event, so the flop's `negedge rst_n` never fired, and the clock only started after reset was released.

The fix assigns `rst_n = 1'b0` in the bench's `initial` block, which makes an x-to-0 edge. The reset test drives its resets the same way, and the design never relies on a declaration value.
