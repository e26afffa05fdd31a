# Pipeline cycles, training time and an eye at code 0

The first pipelined RTL (commit adf41e7, before the changes below) spent three more local cycles on each deskew step and one more on each measurement. The CI run of commit 531f556 showed what that cost. In the model bench the `skew` scenario at ff trained in 20.8 us against the 20 us of `training_time` (`normal` took 19.6 us at ff, 17.3 us before), and `model_skew_centre`, `deskew_model_skew` and the logic bench failed 1 to 2 checks a corner.

Two of those cycles were not needed. The deskew sweep waited a cycle for its registered arrival check, and it now holds a check that every code is within one step of its target, which rises in the cycle that the last code arrives. Every measurement waited two `rclk250` cycles for the marker search's registered stages, and now only a SEARCH does. With both removed, the scenarios that failed pass on the parameters that the CI run of 531f556 characterised. `normal` trains in 10.8, 9.3 and 18.2 us at tt, ss and ff, `skew` in 12.4, 10.8 and 18.4 us with 0 failed checks, and the `deskew_model` bench's `skew` scenario passes at every corner.

The same CI run also judged a rule tried in 531f556 and removed since. On the hand-made link `tests/cases/tt_hand.txt` the extra cycles had moved the noise that code 0 of lane 13 saw in the `skew` scenario. That lane's lowest eye spans codes 0.4 to 35.4, so code 0 lies 0.4 codes outside it, and it passed. The sweep then saw a run from code 0, not a complete run from code 2, and took the next eye up. The rule took a run from code 0 as the lowest eye whenever the eye it ends in, projected one band period down, would start at code 0, 1 or 2. In CI it picked the lower eye for lanes whose lower eye starts just below code 0, which the model judges incomplete, so it failed 2 checks at tt and 2 at ss. The sweep tests whole codes and cannot tell an eye that starts at code 0.4 from one that starts at -0.5.

The documented rule stays. A lane whose lowest eye starts within about one code of code 0 can train one UI higher when noise lets code 0 pass, which leaves it less range for tracking, and the model's skew check then fails for that lane. With the cycles removed, the `skew` scenario on `tests/cases/tt_hand.txt` passes again, but the case remains possible. A sweep that starts a few codes below 0 cannot exist on this line, so the fix would have to come from the model's judgement of such a lane or from a longer line.

## The skew check at the end of the line

The CI run of commit 69dfd29 failed `model_skew_centre` and the logic bench at tt, each by one check. Lane 11 of the `skew` scenario, whose noise-free eye spans codes 0.2 to 38.4, took the eye at codes 42 to 78, because code 0 passed its 64-bit PRBS window. The registered front-end controls of that commit had moved the model's noise draws (`registered_controls_noise_draws.md`), and the same parameters had passed at 93047b9.

The `skew` scenario was then run with seeds 1 to 40 on the parameters that the same CI run characterised at tt, ss and ff, 120 runs for each version below. A run fails when any lane's trained code lies more than 2 codes from the model's eye centre, or when the training takes more than 20 us.

| version | runs failing at tt, ss, ff | training at ff, mean and worst |
|---|---|---|
| 93047b9 | 0, 3, 0 | 18.36, 19.91 us |
| 69dfd29, the registered controls | 2, 2, 0 | 18.40, 19.83 us |
| search below a run from code 0 down to code 1, from a projected start of code 1 up | 2, 2, 0 | 19.05, 19.95 us |
| the same, and code 0 measured again in that search | 2, 6, 5 | 19.19, 20.10 us |
| every PRBS window 128 bits long | 0, 6, 28 | 20.64, 22.42 us |

Every failing lane had its eye edge at code 0. At tt lane 11 read a pass at code 0 where the noise-free eye missed it by 1.3 to 1.9 mV, and at ss lane 6 read a fail where the eye held it by 0.8 to 1.7 mV. The decision's noise there is the slicers' and preamp's noise together with 2 ps of jitter on the eye's edge, about 1.4 to 1.9 mV rms, so such a read is random. The three changes to the logic only move where the random reads fall, and each costs training time at ff, where the `skew` scenario already takes 19.7 us at seed 1. None was kept.

The check now says so instead of asserting the draw. A lane whose noise-free slack at code 0 lies within three times that noise, both slicers taken, may take its lowest eye or the next one up, and the check accepts the centre of either. It prints each such lane. It judges every other lane as before. The other eye is the next complete run up when code 0 fails without noise, and the run from code 0 taken from code 1 when code 0 passes, if that run reaches code 1. With the check the same 120 runs all pass. It accepted two eyes in 10 of 640 lane checks at tt and 24 at ss. At ff 39 lanes lay at the end, but none had another complete eye, so only their lowest eye was accepted. A copy of the logic that takes every run from code 0 as complete still fails 14, 14 and 13 checks at seed 1 on those parameters, and `tests/test_model.py` plants that bug and requires at least 8.
