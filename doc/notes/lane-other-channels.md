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
