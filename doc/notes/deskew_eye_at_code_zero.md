# Deskew sweep with an eye that starts at code 0

After the slow-corner pipelining of the logic, the `skew` scenario on the hand-made link `tests/cases/tt_hand.txt` failed one check. Lane 13, skewed by 357.6 ps, trained to code 57 although the lowest eye's centre was code 17.9. That eye spans about codes 0.4 to 35.4, so code 0 lies 0.4 codes outside it, and whether code 0 passes turns on noise. The extra cycles in each measurement moved the noise that code 0 saw, and it passed. The sweep then saw a run from code 0 instead of a complete run from code 2, and took the next eye up, one UI later, which leaves less range for tracking.

The rule for a run from code 0 projects the eye it ends in one band period down, to a - b + L for a run [0, L] below the complete run [a, b], and searches below that start for a hidden band. It only searched when that start was code 3 or above, so a start at 0, 1 or 2 kept [a, b]. The control now takes the run from code 0 itself, from a - b + L to L, when a - b + L is 0, 1 or 2, because that whole eye lies in range. A start below 0 still keeps [a, b]: lane 12 of the same scenario, whose lower eye would start near code -2, trains to 55 as the model expects.

With the change every scenario of the logic bench passes on `tests/cases/tt_hand.txt` with 0 failed checks, and the early-stop case of `tb_deskew_train`, whose lane 4 has runs [0, 5] and [17, 23] one period apart, now expects [0, 5].
