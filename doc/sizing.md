# Sizing

`python -m lertile.sizing` chose the sizes of `bitcell9t` in `cells/bitcell9t.toml`. It writes this document down to the heading "Sign-off of the sized cell", and keeps what follows that heading when it writes again.

## Study

An Optuna study with Optuna's TPE sampler, seed 1, ran 250 trials over PR, CR and the access device's width and length. The first trial is the comparative study's, and the second the sizes that `cells/bitcell9t.toml` held when the study began. PR and CR are the pull-up's and the pull-down's W/L over the access device's. Each device takes the least length for its W/L, or the least width of 0.42 um and a longer channel where that would be narrower. The read device stays at 0.42/0.15.

| Parameter | Range |
|---|---|
| PR | 0.25 to 2.5 |
| CR | 0.5 to 8 |
| access width | 0.42 to 1 um |
| access length | 0.15 to 0.3 um |

Each trial draws the cell with its generator, writes its twin and runs the hold, read, write and disturb benches on that schematic at tt, ss, ff, sf, fs. The score is the least margin over the rows hold_snm, read_snm, write_trip and the corners, each the figure less its limit over the limit, so that 0 is a figure at its limit. A trial is infeasible when its outline is over the budget of 6.75 um2, the specification's cell_area figure, when wl_disturb_margin falls under the project's 100 mV at a corner, or when core8x8's tap columns do not reach it. The box that signoff's cell_area row reads is printed beside the outline.

The study's storage records each run of the script on it.

- `python -m lertile.sizing --trials 250 --seed 1 --workers 7` at commit 2365c16, with 150 trials stored before it and 7 ngspice runs at once on a machine of 8 cores.
- `python -m lertile.sizing --trials 250 --seed 1 --workers 8` at commit ed5d3d9, with 250 trials stored before it and 8 ngspice runs at once on a machine of 8 cores.

183 trials completed, the generator refused 67 sizes and 0 trials failed. The trials took 71.5 minutes in all, 3.50 trials a minute.

## Chosen sizes

Trial 155 has the greatest least margin of the feasible trials.

| Device | First trial | Chosen |
|---|---|---|
| access | 0.84/0.15 | 0.52/0.15 |
| pull-down | 5.25/0.15 | 0.565/0.15 |
| pull-up | 0.42/0.15 | 0.455/0.15 |
| read | 0.42/0.15 | 0.42/0.15 |
| PR | 0.5 | 0.875 |
| CR | 6.25 | 1.09 |
| Outline | 12.255 by 2.300 um, 28.186 um2 | 2.885 by 2.335 um, 6.736 um2 |
| Bounding box | 31.250 um2 | 7.458 um2 |
| Least margin | +0.319, hold_snm at sf | +0.432, hold_snm at sf |
| Verdict | infeasible, outline over the 6.75 um2 budget and core8x8's tap columns do not reach it | feasible |

## Changes from the first trial

Each change is taken back alone from the chosen point, and the point is drawn and simulated again.

- PR 0.5 to 0.875: it saves 0.302 um2 of outline and gains 0.079 of the least normalised margin, and without it the point is infeasible (outline over the 6.75 um2 budget).
- CR 6.25 to 1.09: it saves 12.539 um2 of outline and gains 0.063 of the least normalised margin, and without it the point is infeasible (outline over the 6.75 um2 budget and core8x8's tap columns do not reach it).
- Access width 0.84 to 0.52: it saves 2.638 um2 of outline and gives up 0.040 of the least normalised margin, and without it the point is infeasible (outline over the 6.75 um2 budget).

## Margins

The chosen sizes, in mV on the schematic.

| Row | Limit | tt | ss | ff | sf | fs | Least normalised |
|---|---|---|---|---|---|---|---|
| hold_snm | 400 mV | 704.3 | 647.0 | 731.3 | 572.9 | 645.5 | +0.432 |
| read_snm | 350 mV | 704.3 | 647.0 | 731.3 | 572.9 | 645.5 | +0.637 |
| write_trip | 250 mV | 802.6 | 650.6 | 963.6 | 785.6 | 571.7 | +1.287 |
| wl_disturb_margin | 100 mV | 555.7 | 508.0 | 603.0 | 508.3 | 574.5 | +4.080 |

The first trial, in mV on the schematic.

| Row | Limit | tt | ss | ff | sf | fs | Least normalised |
|---|---|---|---|---|---|---|---|
| hold_snm | 400 mV | 603.9 | 554.1 | 614.6 | 527.7 | 569.2 | +0.319 |
| read_snm | 350 mV | 603.9 | 554.1 | 614.6 | 527.7 | 569.2 | +0.508 |
| write_trip | 250 mV | 771.7 | 644.7 | 836.9 | 728.6 | 580.7 | +1.323 |
| wl_disturb_margin | 100 mV | 694.7 | 630.7 | 732.6 | 656.7 | 635.0 | +5.307 |

## Sign-off of the sized cell

The figures in this section come from `make` (`signoff run signoff/sram9t.toml`) on a clean clone at commit 7f54a1d, which holds the chosen sizes. The sized `bitcell9t` passes drc, lvs and pex, and so do `core2x2` and `core8x8` built from it. Every row of the specification and of the project that reads the bitcell is met, and the faults check caught all four faults.

### Schematic against extraction

At every corner the extracted cell's hold SNM, read SNM, write trip and disturb margin equal the study's schematic figures of trial 155 to within 0.001 mV, the rounding of the printed figures. The lone cell is extracted with capacitance only (`parasitics = "c"`), and all four benches are DC sweeps, in which capacitance carries no current. The comparison therefore shows that the extracted devices match the twin's sizes, and says nothing of wire resistance.

| Figure | Sizing | Sign-off |
|---|---|---|
| Outline | 2.885 by 2.335 um, 6.736 um2 | 6.7365 um2, `area_um2` from the LEF |
| Bounding box | 7.458 um2 | 7.4577 um2, the `cell_area` row |

The stretch row `cell_area` reads the box, and it stays printed as missed. The budget of the study is held on the outline, as the plan's Sizing section asks.

### Before and after the study

The cell before the study had the hand-calculated sizes of the bitcell9t description, which were the study's second trial. Its figures come from `make` on a clean clone at commit 6f0bfd0.

| Figure | Before | After | Limit |
|---|---|---|---|
| Hold SNM, least, at sf (mV) | 567.8 | 572.9 | at least 400 |
| Read SNM, least, at sf (mV) | 567.8 | 572.9 | at least 350 |
| Write trip, least, at fs (mV) | 528.7 | 571.7 | at least 250 |
| WL disturb margin, least (mV) | 532.3 at sf | 508.0 at ss | at least 100, the project's |
| Hold SNM, mean minus three sigma, 40 samples at tt (mV) | 605.2 | 617.0 | at least 250 |
| WL disturb margin, mean minus three sigma, 40 samples at tt (mV) | 484.0 | 458.6 | at least 100, the project's |
| Least normalised margin | +0.419 | +0.432 | |
| Outline (um2) | 6.566 | 6.736 | 6.75, the study's budget |
| Hold leakage at tt (pA) | 3.08 | 3.58 | at most 50, a stretch row |

By the hand calculation of the bitcell9t description each inverter's threshold lies well under VDD / 2, and a wider pull-up raises it. The hold margin at sf rose with the wider pull-up. The lower cell ratio costs disturb margin, which keeps more than 400 mV over its bound.

### The write-access fault

The sweep of the access channel length at fs was recorded again on the sized cell, with 0.52 um access devices (`tests/cases/write_access/sweep_fs.txt`). The trip crosses 250 mV between 0.9 and 1.0 um, near a W/L of 0.54. The patch of `write_access_cut` now lengthens both access devices to 2.0 um, a W/L of 0.26, under half of that. The sweep gives -126.4 mV there, and in the sign-off run the cut cell's trip was -126.4 mV at fs, so the fault check caught it on `spec:write_trip`.

### How the study ran

The storage records the two runs listed above. The first took the study from 150 to 250 trials, and the second drew the conclusion again at a later commit with no trial left to run, for the wording of this document. Trials 0 to 149 came from an earlier run, `python -m lertile.sizing --trials 150 --seed 1 --workers 7` at commit 0f14a58, made before the script recorded its runs. Its tree held a sizes file written by an earlier, discarded run of the script, with the same sizes and another comment line.

The generator refused 67 of the 250 trials, whose access and pull-down devices were both under the 0.55 um column floor of the drawing. Those trials end pruned with a violated constraint, so that the sampler learns to leave them, and they carry no figure. No simulation failed.

### Left open

A probe outside the study, at sf alone, drew PR 1.14 with a 0.42/0.15 access device, a 0.48/0.15 pull-up and a 0.55/0.15 pull-down in 6.738 um2 and gave a least normalised margin of +0.441, above the chosen +0.432. Its other corners were not run. The access device there is at both its least width and its least length, a corner of the space that no trial but the second drew. A longer study or a space that reaches the least access device more often may find it.
