# Model: no final edges clear of the ends at ff

## What was seen

The model bench at ff (`benches/model/model.py`, block runs on the schematic with the redesigned strobe phases and delay line) swept start codes 0 to 255 at five data skews. With DQ 0.5 UI late, 33 starts ended without a prediction, and with DQ 1 UI late, 78 did, each with the error "no bit centre with both edges clear of the ends", so `aligner_settle_ui` reads its limit of 16,384 UI. The three other skews settled within 4,864 UI, and tt and ss settled everywhere (4,608 and 3,504 UI). Before the strobe path and the delay line were redesigned, the same sweep settled at ff within 5,856 UI.

## Cause

Every failing start runs into the end stop at code 0 on its first lock, changes to the falling
kind of edge and locks at about code 26. The second lock then starts 4 codes inward on the rising
kind, which puts it beside its own unstable point: the two kinds' crossings lie several codes
apart at ff (about 5.6 ps a code), so the start sits on the wrong side, walks down to code 0,
changes kind again and locks on the same falling edge. The two locks then have no spacing, and no
centre can be predicted.

## Fix

Open. In the model, a second-lock offset of 8, 12 or 16 codes instead of 4 removed every failure
at ff over five skews and 32 start codes (settling within 5,600 UI) and changed nothing at ss.
The logic's bench with the same offset of 12 codes (`NearCodes`) then set the reference flag
(status 0x0422, DQ1 and DQ4 left at code 32), which is not understood yet, so both the logic and
the model keep 4 codes and `mulstro:spec:aligner_settle` stays in signoff/pending.
