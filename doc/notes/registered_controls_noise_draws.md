# Registered front-end controls and the model's noise draws

Commit 183da5e drives `trim`, `cal` and `lane_rst` from flip-flops, one local cycle behind the logic that decides them, and shifts the deskew and replica thermometers with their codes. The decisions of the logic are the same, but the training's trained codes on the hand-made tt parameters moved a little against 93047b9.

## What moved

Every scenario of the link model was run on `tests/cases/tt_hand.txt` with seed 1 at 93047b9 and at 183da5e, and the registers read back at the end of each run (`--record`) were compared.

| scenario | largest trim change | largest trained deskew change | flags | map |
|---|---|---|---|---|
| `normal`, `repair`, `calfail`, `slicer_gap`, `skew`, `slip`, `drift`, `retrain_spares` | 4 codes | 1 code | same | same |
| `opposite` | 0 | 1 code | same | same |
| `align`, `deadclock`, `retrain` | 0 | 0 | same | same |

The slips and word delays of most lanes differ too. The `normal` training took 1,283 local cycles against 1,263.

## Cause

Every slicer decision of the model draws its noise from its lane's random stream at its own instant, and each divider restarts at a phase drawn from the same stream when `lane_rst` falls. A control that reaches the front end one cycle later shifts which draw each later decision takes. A lane whose residual offset lies at the window's edge then stops one offset-loop stride, 4 codes, earlier or later, a deskew edge moves by one code, and each divider restarts at another of its four phases, so the marker search finds another slip. `align`, whose dividers restart at forced phases, and `deadclock`, which never trains, show no change.

## Result

Every scenario still passes with the same flags and maps. The differences are within the noise that the `retrain` scenario already allows between two trainings of one link, one stride of trim and one deskew code. The training-time table of `rtl/README.md` gives the new times.
