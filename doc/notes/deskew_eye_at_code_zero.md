# Pipeline cycles, training time and an eye at code 0

The first pipelined RTL (commit adf41e7, before the changes below) spent three more local cycles on each deskew step and one more on each measurement. The CI run of commit 531f556 showed what that cost. In the model bench the `skew` scenario at ff trained in 20.8 us against the 20 us of `training_time` (`normal` took 19.6 us at ff, 17.3 us before), and `model_skew_centre`, `deskew_model_skew` and the logic bench failed 1 to 2 checks a corner.

Two of those cycles were not needed. The deskew sweep waited a cycle for its registered arrival check, and it now holds a check that every code is within one step of its target, which rises in the cycle that the last code arrives. Every measurement waited two `rclk250` cycles for the marker search's registered stages, and now only a SEARCH does. With both removed, the scenarios that failed pass on the parameters that the CI run of 531f556 characterised. `normal` trains in 10.8, 9.3 and 18.2 us at tt, ss and ff, `skew` in 12.4, 10.8 and 18.4 us with 0 failed checks, and the `deskew_model` bench's `skew` scenario passes at every corner.

The same CI run also judged a rule tried in 531f556 and removed since. On the hand-made link `tests/cases/tt_hand.txt` the extra cycles had moved the noise that code 0 of lane 13 saw in the `skew` scenario. That lane's lowest eye spans codes 0.4 to 35.4, so code 0 lies 0.4 codes outside it, and it passed. The sweep then saw a run from code 0, not a complete run from code 2, and took the next eye up. The rule took a run from code 0 as the lowest eye whenever the eye it ends in, projected one band period down, would start at code 0, 1 or 2. In CI it picked the lower eye for lanes whose lower eye starts just below code 0, which the model judges incomplete, so it failed 2 checks at tt and 2 at ss. The sweep tests whole codes and cannot tell an eye that starts at code 0.4 from one that starts at -0.5.

The documented rule stays. A lane whose lowest eye starts within about one code of code 0 can train one UI higher when noise lets code 0 pass, which leaves it less range for tracking, and the model's skew check then fails for that lane. With the cycles removed, the `skew` scenario on `tests/cases/tt_hand.txt` passes again, but the case remains possible. A sweep that starts a few codes below 0 cannot exist on this line, so the fix would have to come from the model's judgement of such a lane or from a longer line.
