# Training past 20 us at the fast corner

On the parameters that the model bench characterised at ff, the link model of c10203e trained `calfail` in up to 21.9 us and retrained `retrain_spares` in up to 22.6 us over seeds 1 to 40, while CI read only `normal` at seed 1 (18.0 us). At ff a UI is about 66 deskew codes, so the sweep covers most of the 127-code line, and a lane beyond the trim range walks the offset loop through 16 steps.

## Cause

Every measurement went through the handshake twice in series. The control raised a registered request only after every code had arrived, the acknowledge passed a synchroniser and then a register, and the lanes spent two more cycles holding their decision and the next code before the next move. A tested deskew code took about 25 local cycles and a trim step, two measurements with `swap` between them, about 38. The replica's lock scanned at 9 cycles a code and DESKEW did not wait for it, so a faster trim would have started the sweep on the fallback of 40 codes a UI.

## Fix

- The acknowledge reaches the control straight from its synchroniser, and each acknowledge records its reading and requests the next in the same cycle. The new trim, `swap` or deskew code leaves its flop at the same edge, and the measurement's 8-cycle settle covers it and the receive pipeline.
- Each deskew lane works out its next code and whether it stops for a pass and for a fail while the reading runs, so the record only selects. The acknowledge at which every lane stops requests nothing more, and the high refinement is skipped when the fail that closed every lane's run lies right above its last pass.
- One CAL measurement reads straight and swapped, with `swap` raised 8 local cycles after the request.
- The replica lock scans at two cycles a code, and TRIM ends only once the replica has locked, or sets NO_LOCK after a whole scan.

A tested deskew code now takes about 12.5 local cycles and a trim step about 18, against the plan's 13 and 15. On the RTL of e5345e1 the worst training over seeds 1 to 10 at ff was 16.3 us, in the new `slowest` scenario, and every check passed at tt, ss and ff. The trim step stays above the plan's budget, because one reading still needs a settle after the new trim, a settle after `swap`, and the synchroniser in each direction.
