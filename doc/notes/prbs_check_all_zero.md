# A stuck lane passes the deskew sweep

In `repair`, physical lane 5 is stuck at 0. Its self-synchronising PRBS7 check predicts each bit from the seven before it, and a stream of zeros predicts zero every time, so the lane passed at every code from 0 to 126. It took that run with NO_COMPLETE_RUN instead of NO_RUN, and was caught only later by its framed check (FRAME_FAIL). The lane was still mapped out and the link came up clean.

The logic still needs a fix. The check should count a prediction only when the seven bits before it are not all zero, as `benches/measure.py` does, so that a lane with no transitions has no passing code.
