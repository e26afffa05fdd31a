# LANE_CODES of the spares overlap MAP 0 and MAP 1

The plan places LANE_CODES p at 0x0C0 + 4p for p = 0..17 and MAP k at 0x100 + 4k. LANE_CODES 16 and 17 would sit at 0x100 and 0x104, the addresses of MAP 0 and MAP 1.

MAP keeps its addresses, because they match the transmitter's MAP registers that the host copies. The receiver answers LANE_CODES 16 and 17 at 0x140 and 0x144, and `rtl/tb/tb_rx_dead_clock.sv` reads both MAP 1 at 0x104 and LANE_CODES 17 at 0x144.
