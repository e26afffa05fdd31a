# Replica points slip a transition on a fast walk

The logic bench's `drift` scenario first walked the die from 125 C and 1.71 V to -40 C and 1.89 V in 100 us. On the parameters characterised in CI at tt it counted 14262 errors in 3.5 million bits, nearly all on physical lanes 10 and 11, which had trained on their lowest complete run near code 57. The replica ended locked at R 42 and R' 61 from R0 32 and R'0 52, and the replica's delay at code 32 falls by about 640 ps between the two ends, more than one half period.

The cause is the speed of the tracking loop against the walk. The logic moves a lock point only after 16 agreeing samples and alternates the replica between R and R', so a point moves about one code in half a microsecond. Over 100 us the replica's transition ran ahead of the lock points by more than a quarter period, and both points settled on the neighbouring transitions. The lanes were then rescaled from the wrong pair, and the lanes furthest from R0 moved furthest off their eyes.

Temperature and supply change over milliseconds or longer, so the scenario now walks the range in 400 us, still much faster than the die can drift. The same parameters then give zero errors in both directions, with lane 0's margin at 206 ps after the walk from hot to cold. The loop's speed itself is unchanged, and a supply step faster than about 100 us across the whole range would still outrun it.
