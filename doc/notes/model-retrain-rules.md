# Retrain drift with the architecture's retrain rules

## What was seen

The model's aligner (`mulstro/model/aligner.py`) now retrains as the architecture states. It votes
on 8-bit strobe/4 words from the second word of the burst on, skips the word that a step has not
reached, drops the first even and odd pair of the word that it reaches, and judges the last word
after the burst. Its result is the midpoint of the two judged codes around the last change of
vote, or half a step past the last judged code where every vote agreed. A step reaches the slicers
after the first pair of the second word after the voted one (the latency of the architecture's
Q3 fix), so a 64-UI burst judges four words. A retrain moves only its own kept edge.

The drift figure places the data so that a full 16-vote lock settles at the kept code (8 and 247),
moves it by 0, ±1, ±2 and ±3 mean steps of the line there, and judges each burst against where a
full lock settles on the moved data, as the mean over 16 lock seeds. Each case runs 16 noise
seeds, 448 bursts a corner. With `signoff sim signoff/mulstro.toml model` on commit 6e1c1a8
(block runs through signoff, runs r1 under `build/runs/`), the model gave:

| Corner | `aligner_drift_steps` | Bursts over one step | `aligner_settle_ui` | Code size ±6%, worst from the second burst (steps) |
|---|---|---|---|---|
| tt | 1.00 | 0 of 448 | 5352 | 0.75 |
| ss | 1.00 | 0 of 448 | 4632 | 1.09 (−6%) |
| ff | 1.38 | 1 of 448 | 6504 | 1.06 (−6%) |

The burst over one step at ff is a falling edge kept at 247 with a drift of +3 steps. Its votes
were up at 247, down at 248, up at 247 and up at 248, so the last change of vote puts the edge
at 247.5, where a full lock settles at 248.88.

## Cause

The stated noise is small beside the crosstalk of the neighbours' PRBS, so a burst's votes are
set mainly by where in that pattern the burst starts. Bursts that all start at cycle 0 repeat
the same votes for every noise seed, and with that start the figure was 1.00 at tt, ss and ff
(the same parameters, by hand). Each burst now draws its start from its seed.

At ff the line's step from 247 to 248 is 15.6 ps against a mean of 6.25 ps near 247, because it
crosses a coarse-to-fine boundary. A drift of three mean steps therefore moves the lock by only
1.9 codes, to 248.88, and the code below it (248) votes up on 6 decisions only 96.5% of the time
(400 words at random starts, by hand). One wrong vote among four moves the last change of vote
to the wrong pair of codes.

A retrain vote and a lock vote also settle in different places where the two slicers cross
apart (4.4 to 4.7 steps at ff on a falling edge). Between the crossings the vote is "early"
unless every decision of the deciding slicer is late, so a 6-decision word turns at a lower
probability of a late decision than a 16-decision word. At 245 on the falling edge kept at 247
with a drift of −1 step at ff, a 16-decision word voted up in 98.5% of 400 words and a
6-decision word in 70%.

## Attempts

Each attempt ran the drift figure with 128 noise seeds (100 to 227, 3584 bursts a corner) on the
parameters that the model bench saved at each corner, by a script. The second and third change
the rules in that script only; neither is in the model or the RTL.

| Attempt | tt | ss | ff |
|---|---|---|---|
| The architecture's rules, as built | 1.00, 0 over | 1.00, 0 over | 1.38, 3 over |
| The result from the last two judged votes (their midpoint where they differ, else half a step past the last) | 1.00, 0 over | 1.00, 0 over | 1.38, 2 over |
| A step that reaches the slicers one pair earlier, so no pair is dropped and every vote has 8 decisions | 1.00, 0 over | 1.00, 0 over | 1.03, 8 over |

All bursts over one step in the first two attempts are the falling edge at 247 with a drift of +3
steps, and in the third the rising edge at 247 with a drift of −1 step, where a full lock settles
at 245.47 and the result's half-code grid gives 246.5. None of the three meets the row at ff, so
`aligner_drift` stays open at ff. Over 3584 bursts the rules as built leave about one burst in
1200 over one step at ff and none at tt and ss.

The code-size case follows the bit centre far better than moving both kept edges by one burst's
drift. On the committed tt parameters (`mulstro/model/data/tt.json`, `tests/test_model_retrain.py`)
the sampling code stays within 0.75 and 0.88 steps of the centre from the second burst on (+6% and
−6%), and moving both edges leaves it up to 2.09 and 1.72 steps away.
The sampling code is a whole code, so its rounding alone takes up to half a step, and with the
other edge's drift since its last burst the −6% case reaches 1.06 to 1.09 steps at ss and ff.
