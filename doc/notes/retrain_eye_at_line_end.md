# A retrain that moved a lane by one UI

In 5 of 40 `retrain_spares` runs at ff with the logic of c10203e, a lane's trained deskew code moved by 66 codes, one UI, on the retrain, and in 13 its NO_COMPLETE_RUN flag changed. The model's retrain check, a code within one code of the first training's and the same flags, failed on those runs.

## Cause

At ff the line is only 1.9 UI long. A lane whose eye edge lies at code 0 reads code 0 once, in one 64-bit window, and that read is random. When it fails, the run from code 1 or 2 is complete and the lane takes that eye. When it passes, the run touches the end of the line, so the lane takes the next eye up, one UI later. A lane whose upper eye ends at code 125 or 126 reads the top end at random in the same way, and then loses its only complete run and takes NO_COMPLETE_RUN.

## Fix

Each lane keeps the code, the ends and NO_COMPLETE_RUN of the eye it last trained in. On a retrain it sweeps on past a lower complete run until it has seen the eye that holds the kept code, and takes that eye when its run ends in a fail. A run that touches an end of the line also counts as that eye when the last training's eye came within two codes of the same end, and the lane then keeps the last training's NO_COMPLETE_RUN.

The new `retrain_edge` scenario puts a lane's eye edge at code 0 and retrains it five times. A build without the kept eye failed it at ff in seeds 1, 2 and 3, and the logic of e5345e1 passes it at tt, ss and ff. The runs touching code 126 came from the same seeds of `retrain_spares`, which the first version of the fix, with only the lower end kept, still failed at seeds 3 and 6.
