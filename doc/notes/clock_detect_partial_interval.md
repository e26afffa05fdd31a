# Clock detector released the data path early

The forwarded-clock detector counts changes of a divide-by-eight toggle, each of which stands for four `rclk250` cycles. The first version counted 16 changes, and in `rtl/tb/tb_clock_detect.sv` it called the clock clean after 62 `rclk250` cycles. The divider runs from reset, so the first change seen after the count starts closes an interval that began before it.

The fix lets the first change only start the count and waits for 16 whole intervals after it. The bench now sees 66 cycles and requires 64 to 80.
