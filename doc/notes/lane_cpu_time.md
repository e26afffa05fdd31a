# Lane bench too slow for CI

The first lane bench ran a 44 ns search with a second deskew line at the top code beside the lane, then 240 bits. At tt the search alone took 376 CPU seconds, about 8.5 CPU seconds a nanosecond, so one corner would have needed about 35 CPU minutes.

The cause is the lane's size and its many clock phases. About 1,500 transistors are evaluated at every time point, and the edges of ck250, ck500, ck1g, fclk and the slicer clocks fall at different times, so the time step stays near 5 ps. A short test of 8 ns took 104 CPU seconds with the default trapezoidal method, 92 with Gear, 200 with reltol loosened to 3e-3 (more rejected steps), and longer still with KLU.

The fix uses Gear integration, measures the deskew step in a separate 12 ns run of two deskew lines instead of carrying a probe line through the search, shortens the search to 24 ns, and simulates 190 bits in the lane run, which still leaves more than 127 bits compared after the checker locks.

Once the lane ran inside a bench that also characterises the blocks, its first run through `signoff sim` at tt was stopped by the bench's 40 minute limit. The same 101 ns deck then cost 21 CPU seconds a nanosecond, against about 8.5 before, with up to 20 ngspice runs sharing the 8 cores. Its first 8 ns alone took 168 CPU seconds on the loaded host. The deck itself had not changed. The lane, model and logic benches now allow 90, 40 and 60 minutes, and the drift lanes 120 minutes, and the README records the CPU cost a bit of the CI run.
