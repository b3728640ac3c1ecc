# Lane on channels other than the default

## What was seen

On a channel other than the specification's (60 mm of trace and 1 nH per package) the lane's read deck found no operating point. The transient's operating point failed at the kit's ESD diode (`diodevdd_2kv`), and gmin and source stepping failed too. The trace length and the package inductance were fixed in `mulstro/channel.py`, so the lane and the model could not be run on another channel without editing it.

## Fix

`mulstro/channel.py` takes both as settings (`channel.configure`), and the lane and model commands take them as options, `--trace-mm` and `--package-nh`. Without options they come from `MULSTRO_TRACE_MM` and `MULSTRO_PACKAGE_NH`, or else 60 mm and 1 nH. The package lines (8 mm and 5 mm) and the trace's loss per mm stay as they are, so the insertion loss scales with the trace. At the default the channel subcircuit is the same text as before, byte for byte.

Every deck of the lane gets `.options rshunt=1e12`, 1 TΩ from every node to ground, which converged the failing deck. Over about 20,000 nodes it leaks some 24 nA. The default channel's figures at tt with and without it, both on commit 2025eae with the four-cycle preamble (`signoff sim signoff/mulstro.toml lane --corner tt`, schematic, the second run with the option taken out by hand):

| Figure | Without | With |
|---|---|---|
| Write bits / errors | 128 / 0 | 128 / 0 |
| Write eye, height (mV) / width (UI) | 393.601 / 0.777556 | 393.603 / 0.777540 |
| Read bits / errors | 128 / 0 | 128 / 0 |
| Read eye, height (mV) / width (UI) | 404.389 / 0.897734 | 404.391 / 0.897733 |
| Model against lane, height / width error (%) | 5.35156 / 1.01637 | 5.35089 / 1.01645 |
| Read energy, DQ path / single lane (pJ/bit) | 5.2334 / 11.6477 | 5.2334 / 11.6477 |
| CPU time (s) | 1,151.7 | 1,146.0 |

The eyes move by 2 µV and 2e-5 UI, and the energies not at all in the printed digits.

The failure itself was not met again on the present cells. The read deck at tt with the default channel's codes, run to its operating point and 100 ps beyond without the option, converged on four other channels (30 mm and 0.5 nH, 40 mm and 1 nH, 60 mm and 2 nH, and the 90 mm run's own deck with 1.5 nH), each after ngspice's dynamic gmin stepping, about 110 CPU s each. The option stays because it costs nothing measurable and the channel that failed was not recorded.

The channel settings reach a run through signoff too: `MULSTRO_TRACE_MM=45 MULSTRO_PACKAGE_NH=0.75 signoff sim signoff/mulstro.toml model --corner tt` wrote the 45 mm, 0.75 nH channel into its block runs (stopped after that check).

With the drawn cells extracted and the byte's strobe distribution in the read deck, 1 TΩ no longer found the operating point at tt on the default channel (transient op failed, timestep too small), and neither did 10 GΩ, nor 1 TΩ with 400 iterations for the operating point, nor 1 TΩ without gmin stepping, in runs of the read deck cut to its first 200 ps. 100 GΩ found it, so every lane deck now carries `.options rshunt=1e11`, which leaks some 0.24 µA over the deck. That value was not compared with a run without it on the same deck, because no such run converges.

## Other channels

`make channels` runs the lane at tt on two channels besides the default, each in its own folder under `build/channels/`. Figures from the schematic, commit 230e8f6 (the 90 mm run on commit fd93d5f, with the same lane script), with the model's eye for the same bits and tap:

| Channel | Default | Short | Long |
|---|---|---|---|
| Trace (mm) / package (nH) | 60 / 1 | 45 / 0.75 | 90 / 1.5 |
| Insertion loss at 1 GHz (dB) / DQ delay (ns) | 5.00 / 0.391 | 3.75 / 0.315 | 7.46 / 0.543 |
| Delay code / strobe delay (ns) | 57 / 1.183 | 61 / 1.204 | 110 / 1.640 |
| Write bits / errors | 128 / 0 | 128 / 0 | 128 / 0 |
| Read bits / errors | 128 / 0 | 128 / 0 | 128 / 0 |
| Read eye, height (mV) / width (UI) | 404.4 / 0.898 | 487.2 / 0.949 | 232.6 / 0.704 |
| Write eye, height (mV) / width (UI) | 393.6 / 0.778 | 469.8 / 0.821 | 243.0 / 0.627 |
| Model's eye, height (mV) / width (UI) | 426.0 / 0.907 | 494.4 / 0.949 | 291.3 / 0.789 |
| Model against lane, height / width error (%) | 5.4 / 1.0 | 1.5 / 0.01 | 25.3 / 12.1 |
| Read energy, DQ path (pJ/bit) | 5.23 | 5.26 | 5.19 |
| CPU time (s) | 1,146 | 1,172 | 1,264 |

Both read decks found their operating point with the option. On the 90 mm trace the model's eye is 25% taller than the lane's, beyond the 20% that the specification allows on the default channel, so the model's agreement does not carry over to a lossier channel. Its cause has not been looked for. The tails of the edge responses, which the statistical eye drops after 8 UI and which grow with the trace, are one candidate. A 30 mm trace with 0.5 nH packages did not reach its transistor decks (see the note on the short channel's reference search).
