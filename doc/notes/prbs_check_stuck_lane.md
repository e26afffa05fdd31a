# Stuck lane passes the PRBS7 check

A lane held at zero passed every deskew code in the link model's repair scenario. The self-synchronising check predicts each bit as the exclusive or of the bits six and seven before it, and a run of zeros satisfies that recurrence exactly, so the window showed no error. The lane was only caught later by the framed check, as a frame failure rather than as a lane with no passing code.

The fix makes `rx_lane` pass a PRBS7 window only when it also saw at least one 1. A stream stuck at one already fails, because the recurrence predicts 0 there. The round-trip bench `rtl/tb/tb_round_trip.sv` now holds its lane at zero and requires the check to fail. With the fix taken out of a copy, that bench fails.

Once the stuck lane failed every code, it swept all 64 points to code 126 before it was flagged, which took the repair scenario from 11.8 to 17.4 us on the tt parameters of the link model. A lane that has passed nowhere in its first 1.5 UI of codes (twice `fine_run`, which comes from the replica) now stops, because the eye repeats every UI and so cannot lie further up. The repair scenario trains in 11.8 us again.
