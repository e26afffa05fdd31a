# Deskew sweep steps by single codes near the next eye

The note "Deskew sweep steps over a narrow fail band" showed lanes whose fail band between two eyes was one or two codes wide. The sweep tested only every second code, missed the band, took a run spanning two eyes with NO_COMPLETE_RUN, and set the code on the band.

The fix gives each lane its own sweep point. A lane tests every second code, but every code while its open run is 0.75 to 1.1 UI long, the stretch where the next eye can begin. One UI is 2(R' - R) lane codes from the replica, which is locked during the trim, because R' - R is half a period of two lines in series, and 40 codes when the replica is not locked. A lane stops once it has a complete run, so the others need not wait for it. A single-code band at an odd code now ends the run in `rtl/tb/tb_deskew_train.sv`, and the bench fails when the single steps are removed. The fine stretch adds about 8 measurements a run, and it stops after 1.1 UI so that a lane that passes everywhere still finishes in about 70 measurements.

The link model's `skew` scenario then showed the same fault under a run from code 0. Lane 0's eye ran from code 10 to 47 with a one-code band at 9, the run 0..46 touched the bottom and was skipped, and the lane took the next eye, 50..88, one UI later. A run from code 0 is not in a fine stretch where that band lies, and single steps over the whole first UI would add about 20 measurements. The fix infers the lower eye from the complete run above it: it is the same eye one band period (b - L) earlier, and four measurements from a - b + L + 1 downward find the band. `skew` now passes. The model also showed a stuck lane sweeping to code 126, because its check passes a stream of zeros, so a lane now stops once its run is about 2.2 UI long. That brought `repair` from 20.4 us back to 17.3 us.

