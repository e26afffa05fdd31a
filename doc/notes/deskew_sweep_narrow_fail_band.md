# Deskew sweep steps over a narrow fail band

With the hand-made tt parameters the pad eye is 0.98 UI wide, close to the transistor lane's 0.97 UI at tt. The model samples the pad itself, so a lane fails the PRBS7 check only within one or two codes (12 to 25 ps) between one eye and the next. The coarse sweep tests every second code, and a band that narrow often falls between two tested codes. In `normal` at seed 1, lanes 0, 5, 7 and 13 saw no failing code between two eyes, took their longest run (for example 0 to 126, or 52 to 126) with NO_COMPLETE_RUN, and set their code to its centre. Lane 5's centre, code 89, sits on the fail band at codes 89 to 91, and the lane made 15,762 errors in service. In `skew` lane 7's centre, code 63, sits on its fail band and the lane failed its framed check. In `opposite` the same happened to lane 3, and training ended FAILED.

The rule that the lowest complete run always exists assumes a fail band wider than the sweep's stride. The logic still needs a fix. Either the sweep tests every code once a run has lasted longer than about 0.8 UI, or it caps a run at the number of codes in one UI and treats a longer run as two eyes and splits it at its weakest code. The preamp's bandwidth, which the model leaves out, narrows the real eye and widens the band, but not by enough to rely on at ff.

The logic now steps by single codes while a run is between 0.75 and 1.1 UI long, taking one UI from the replica, probes below a run that starts at code 0, and stops a run longer than any eye (`deskew_sweep_single_steps.md`). On the parameters characterised in CI the normal scenario trains cleanly at tt, ss and ff. The skew scenario still fails 3 checks at tt, 5 at ss and 4 at ff. At tt lane 6's probes below its run from code 0 tested codes 32 to 29 while the band lay at 27 to 28, so it took the eye one UI higher, and lane 7 saw no band at all over 93 codes. The fault stays open in `signoff/pending`.

The band at ss turned out to be narrower than one code, which no stride can find. Training at a moved threshold fixed it (`deskew_sweep_sub_code_band.md`).
