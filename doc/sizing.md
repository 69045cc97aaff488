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
