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

The second lock starts 12 codes from the first, in the logic (`NearCodes`) and in the model
(`SECOND_LOCK_OFFSET`). In the model, 8, 12 or 16 codes removed every failure at ff over five
skews and 32 start codes and changed nothing at ss. The reference flag that the logic bench then
showed came from DQ3's odd slicer, whose eye at typical reaches from code 0 past code 63: with a
dwell of 8 words the search saw only half of the slicer's PRBS7 period at each code, so whether
code 0 showed an error depended on the model's noise, which moves with the lock history. The
logic now dwells 17 words a code on 64-word bursts, and the bench passes.
