# Replica tracking moves codes in service and loses lock under drift

The replica loop nudges R and R' one code toward their transitions, so each dithers between two codes, 25 ps apart because both series lines take the same code. The logic keeps R0 and R'0 as single samples and rescales every lane by (R' - R) / (R'0 - R0), with R' - R near 20. In `normal` at seed 1, R0 = 5 and R'0 = 24 were taken, and in service R' - R moved between 19 and 21. Lane 0, trained at code 63, was steered between 63 and 68, and lane 5 between 89 and 97, with no drift at all. A change of one code in R' - R moves a lane trained 60 codes above R0 by 3 codes.

In `drift` the clock path grows 13% from `tests/cases/tt_hand.txt` to `tests/cases/tt_hand_far.txt`. The logic had locked R at code 5, the lowest transition of the rising flop. The replica's insertion delay grew by 312 ps, about 12 codes, so that transition fell below code 0. R ended at 0 and R' at 11, and lane 0 was steered from code 44 to 21. With the logic of one revision the lanes made 4,453 errors over the walk. A later revision of the lane FIFO made none, but its replica still ended at R = 0, so the lanes were held by chance.

The logic still needs a fix. The loop should lock R at a transition at least 15 codes from either end of the range, and it should average R and R' (and R0 and R'0) over several lock cycles, or hold them with one code of hysteresis, before rescaling.

The logic now starts the lock search at code 15 and moves a point only after 16 agreeing samples (`replica_lock_votes.md`). In the normal scenario on the CI parameters R and R' hold still and lane 0 keeps its trained code. The drift walk needed a second change, recorded in `replica_tracking_walk_rate.md`.
