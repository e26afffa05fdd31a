# Drift walk stopped short

The link model's `drift` scenario walks every parameter from one end of temperature and supply to the other over 400 us in service and then holds for 10 us. The run's limit was 200 us, so the scenario ended 188 us into the walk, 47% of the way, and passed. The drift lanes recorded at commit 78981c1 therefore ran at the codes of the walk's middle.

The limit is now the walk, the hold and 40 us, 450 us in all, and any scenario that reaches its limit before its mission, walk, hold or checks have finished counts a failure. Run at the old 200 us with `--limit-us 200`, `drift` now fails with "the walk and hold ran 186.8 of 410 us (46%) before the run stopped". `tests/test_model.py` runs it at 100 us and requires that failure.

Over the whole walk the drift lanes of `make drift` at commit eeb270b tracked 26 codes to 53 and 50 to 21, about two and a half times as far as at the walk's middle, and both carried PRBS7 with no error (README, drift lanes).
