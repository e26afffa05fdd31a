# Characterisation over its CPU budget

The characterisation in `benches/characterise.py` was meant to cost about 4 CPU minutes a corner, because it runs inside every lane and model bench. At tt it costs 952 CPU seconds with one ngspice thread a run: 203 s for the pulse response, 236 s for the nine deskew codes, 86 s for the four replica codes, 125 s for the clock path, 251 s for the two front end searches and 50 s for the rest.

The cause is the cost of a kit transistor time point, not the number of runs. The transmit lane alone runs at about 8 CPU seconds a simulated nanosecond, as in the lane bench, and the package's short T lines add about 700 rejected time points in every 10 ns. A deskew line with its slicers, divider and deserialisers costs 19 to 31 s for a 7 to 10 ns run. Leaving the slicers out of the 128 offset sweeps cut those from 307 s to 45 s, and fitting the pulse from bit 4, with the bits before the stream taken as zeros, cut the pulse run from 344 s to 203 s.

The rest is not fixed yet. The likely steps are fewer deskew codes with the delay interpolated between them, shorter clock path and front end runs, and a coarser front end search, each checked against the figures measured here.
