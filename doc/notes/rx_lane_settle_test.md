# Settle test that could not fail

`rx_lane` waits 8 rclk cycles after `meas_start` before it counts, so that only decisions made after the last control change count. The first CAL bench changed the deserialiser pattern at the lclk edge after it raised `meas_start`, which is 2.2 ns before `rx_lane` samples the request. With the settle cut to 3 cycles the bench still passed, so it proved nothing about the settle.

The bench now changes the pattern at the first lclk edge after `rx_lane` has taken `meas_start`, and the pattern before the change would move the count across the threshold if one stale chunk were counted. A settle of 3 cycles then fails four cases and a settle of 4 passes, which matches the digital pipeline from the deserialiser output register to the gearbox of 3.5 cycles at the bench's clock phases. The 8 cycles of the plan cover that pipeline and the deserialiser's own 4 ns.
