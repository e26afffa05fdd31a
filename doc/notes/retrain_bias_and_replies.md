# Retrain against biased pins and stale replies

`rtl/README.md` lets you retrain by clearing START and setting it again. Two faults made a retrain go wrong while the model reported no failure.

**Bias left on.** Clearing START in DESKEW returned the sequencer to IDLE, but `sweep_biased` in `rtl/purlin_rx.sv` cleared only on `deskew_done`, and `rx_deskew_train` kept sweeping. The next TRIM trimmed against thresholds still moved by SWEEP, and the sweep took the offset loop's acknowledges as its own. On the hand-made tt parameters every lane trimmed 4 to 24 codes low, up to 26 mV of residual offset, and one lane ended NO_COMPLETE_RUN and stayed in use. The data-path reset now clears the bias, and `rx_deskew_train` and `rx_align` take an `abort` input from it that returns them to idle.

**Replies left set.** After LINK_UP on a repaired link, FRAMED_READY and MAP_WRITTEN stayed set in CTRL and the transmitter kept its map. A retrain then passed WAIT_FRAMED at once, and with the framed pattern restored ALIGN expected physical lane numbers where the mapped lanes sent logical ones, so 11 lanes read WRONG_LANE and the link failed. The sequencer now clears both bits when it leaves IDLE, and the host's retrain steps (training pattern and identity map on the transmitter, then START) are in `rtl/README.md`.

The model's `retrain` scenario restarts in TRIM, DESKEW and ALIGN and after LINK_UP on the normal set-up, on `repair` and with both spares in use, and every scenario now checks each lane's residual offset against the window. With the bias fix reverted in a scratch copy the scenario failed 143 checks, and with the reply clear reverted 27. The retrains' trim codes land within one offset-loop stride (4 codes) of the first training, not within one code, because the loop stops at the first code inside the window and a lane whose residual sits at the window's edge can stop one stride apart from one training to the next.
