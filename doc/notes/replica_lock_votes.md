# Replica points dithered and locked too low

The note "Replica tracking moves codes in service and loses lock under drift" showed R and R' each dithering between two codes, which moved every lane through the rescale by up to 3 codes with no drift, and R locked at code 5, from where a growing insertion delay pushed it below code 0.

The fix starts the search for R at code 15, and once locked probes R, R - 1, R' and R' - 1 for 16 rounds. A point moves up one code only when all 16 of its samples read 0, and down only when all 16 samples of the code below read 1. A transition that flickers at one code therefore holds. In `rtl/tb/tb_replica_track.sv`, with the sample random within 5 ps of each transition, R and R' made no move in 20,000 cycles, where an 8-round vote by majority made 12. They still follow a 150 ps growth of the insertion delay, six codes, in under 40,000 cycles.
