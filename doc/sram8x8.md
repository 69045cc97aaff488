# sram8x8

`sram8x8` is the hand-over macro, an 8x8 memory of the 9T cell that a user writes and reads a word at a time. It places `array8x8` once and adds a write word-line driver `wl_driver` on each row, a write driver `write_driver` under each column and the eight sense amplifiers `senseamp` below. It is drawn by `lertile.cells.sram8x8` from the parts that `lertile.build` draws, its twin holds the same parts, and it is a sign-off cell extracted with wire resistance. The write driver has a description of its own. The pattern bench, the read margins and the hand-over views of the macro are open items under `sram9t:spec:pattern*`, `lertile:bench:read_margin` and `lertile:view:*` in `signoff/pending`.

## Floorplan

![sram8x8](pictures/sram8x8.png)

From the top down the macro holds the array with its read word-line drivers on the left and the write word-line drivers on the right, the row of write drivers under the columns, the fan of the read bit lines, and four rows of two amplifiers. The amplifier is 20.5 um wide against the array's 46.74 um, so two stand side by side, and a channel of shielded tracks runs between them. The left amplifier of each row is mirrored in x, so that both inputs face the channel and both references face outward.

![the fan](pictures/sram8x8_fan.png)

Each `RBL` comes down on met2 through the write row between two grounded met2 tracks, one between it and `BL` and one on the edge it shares with the neighbouring column, which both columns of a mirrored pair use. Below the row each line turns onto met3 at one of four levels, between grounded met3 lines across the fan, and runs to its track in the channel. Columns 3 and 4 turn highest and columns 0 and 7 lowest, and the left half runs right while the right half runs left, so that the two halves share the four levels and no read line crosses another on any layer. The channel holds the eight lines on met2 with a grounded track between each pair and at both sides, 0.14 um lines at a pitch of 0.42 um, twice the least spacing, which halves the shields' share of the line's load. The outermost tracks serve the top row of amplifiers and the innermost the bottom row, so each line leaves the channel towards its amplifier without passing under another. It reaches the amplifier's `INP` pad on met1 between two grounded met1 lines tied to the channel's tracks.

![the channel at the top row of amplifiers](pictures/sram8x8_channel.png)

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Amplifier row, from the top | 1, left | 2, left | 3, left | 4, left | 4, right | 3, right | 2, right | 1, right |
| Fan level, from the top | 4 | 3 | 2 | 1 | 1 | 2 | 3 | 4 |

`SAE` runs on met4 over each row of amplifiers at the height of the amplifiers' own `SAE` line, which it reaches through via3, and down the macro's left side to its pin. `VDD` and `VSS` reach each amplifier's outer supply tracks from met4 straps over its row, which end on met2 trunks on the macro's left side. The trunks rise to the read word-line drivers' rails at the array's bottom row and carry the write row's `VSS`. `VREF` enters each amplifier's `INN` pad on met1 from a met2 trunk outside the row, and the two trunks join under the bottom row.

## Ports

| Port | Direction | Layer and place | Function |
|---|---|---|---|
| `WL0`..`WL7` | in | met1, right edge | Write word line of a row, active high, through its `wl_driver` |
| `RWL0`..`RWL7` | in | met1, left edge | Read word line of a row, a row read while its pin is low, through its `rwl_driver` |
| `PRE_N` | in | met1, the array's precharge row under the top edge | Precharge of every `RBL` and of the amplifiers' held inputs, active low |
| `WE` | in | met1, left edge | Write enable, the write drivers drive the bit lines while it is high |
| `DIN0`..`DIN3` | in | met3, left edge | Data to write, bit n to column n |
| `DIN4`..`DIN7` | in | met3, right edge | Data to write |
| `SAE` | in | met4, bottom edge | Sense enable, active high, for all eight amplifiers |
| `VREF` | in | met3, bottom | Reference of the amplifiers, VDD - 0.25 V, supplied by the user |
| `DOUT0`..`DOUT7` | out | met4 pads over the amplifiers | Data read, held from one read to the next. The timing table is measured with `DOUT` unloaded, and a load slows it (Timing) |
| `VDD`, `VSS` | power | met2 trunks, bottom edge | |

The data pins of the left half enter from the left and those of the right half from the right, so that the two halves share four met3 track heights in the write row, whose data strips are 3.725 um long. The outputs are met4 pads over their amplifiers, inside the outline. The bit lines `BL0`..`BL7`, `BLB0`..`BLB7` and `RBL0`..`RBL7`, the write lines `WL_LINE0`..`WL_LINE7`, the read lines and each amplifier's held node `HP` keep their names inside. In the extracted netlist the macro's own lines are named as in the twin (`RBL0`, `WL_LINE0`) and those of its parts carry the instance's name, such as `xcolumn0_senseamp_hp` for the held node of column 0's amplifier, the node behind its pass device, and `xarray_rwl_line0` for a read line.

## Operation

A stored 1 is Q = 1. `DIN` = 1 writes Q = 1, and a cell with Q = 1 keeps its read device off, so its `RBL` stays at VDD and the amplifier, with `RBL` above `VREF`, sets `DOUT` = 1. The macro has no control logic, so the user times it.

A write is `WE` high with `DIN` stable, then one `WL` pulse, then `WE` low. `WL` may be high only while `WE` is high and `DIN` is stable. If the drivers release the bit lines first, both return to VDD with `WL` still high, and the cell holds its state in that bias (the bitcell's `disturb` bench), but the order is a misuse.

A read is `PRE_N` low, then `PRE_N` high, then one `RWL` pin low, then `SAE` high once `HP` has swung 500 mV at the slowest corner, then `RWL` high, and `SAE` low once `DOUT` is valid. Once `SAE` is high the amplifiers' inputs are isolated, so the `RWL` pin may return high at once, and the next precharge and a write may start while the amplifiers resolve. `PRE_N` must not fall while an `RWL` line is low, since the precharge would then drive current through every read device that is on. The held inputs are charged again only after `SAE` falls, so `PRE_N` stays low for the precharge time after `SAE` falls. The timing table below gives these times, measured on the extracted macro.

## Timing

The macro's timing is measured on its extraction with wire resistance at the five corners of the specification by `python -m lertile.timing`, which writes `cells/sram8x8_timing.toml`. Each limit is the least time after which the operation ends settled (DR24), found by bisection or read from one run, and the worst over the data, columns and rows measured. Times run between the pins' 50% points, and every pin moves in a 50 ps edge.

| Limit | From | Until | Runs |
|---|---|---|---|
| Least `WL` pulse | `WL7` rises | `WL7` falls | 0x00 written over 0xFF and 0xFF over 0x00, bisected to 2 ps |
| `DIN` setup | `DIN` changes to the word written | `WL7` rises | both words at the recommended pulse, bisected to 4 ps |
| `WE` setup | `WE` rises | `WL7` rises | as the `DIN` setup |
| `DIN` hold | `WL7` falls | `DIN` changes to the complement | as the `DIN` setup |
| `WE` hold | `WL7` falls | `WE` falls | as the `DIN` setup |
| `RWL` to `SAE` | the `RWL` pin falls | every column's `HP` is 500 mV under VDD | 0x00 read from rows 0 and 7 with every cell holding 0 |
| `SAE` to `DOUT` | `SAE` rises | every `DOUT` is past 0.9 VDD or under 0.1 VDD, before `SAE` falls | 0x55 and 0xAA read from the slower row with `SAE` at the corner's `RWL` to `SAE`, with `DOUT` unloaded. A load on `DOUT` lengthens it, so `SAE` must then stay high longer than recommended |
| Precharge | `SAE` falls, with `PRE_N` | every `HP` stays within 10 mV of VDD | the same two reads |

A write takes when every cell of row 7, the row farthest from the write drivers, ends with Q - QB past 0.9 VDD in the written state and every other cell keeps its state, judged over the run's last 200 ps, 800 ps after `WL` falls. A cell still on its way then is run again with a 3 ns tail, after which a cell of row 7 still between its states counts as a write that did not take and one of another row fails the run. In the read the other seven cells of each column hold 0, so that their read devices are on and hold the line up as it falls. A negative setup or hold means that `DIN` or `WE` may change that long after the edge of `WL`.

The run `.venv/bin/python -m lertile.timing --workers 8 --write` at commit 09a7d67 gave, in ps:

| Limit | tt | ss | ff | sf | fs | Worst | Recommended |
|---|---|---|---|---|---|---|---|
| Least WL pulse | 87 | 127 | 65 | 90 | 128 | 128 (fs) | 154 |
| DIN setup before WL rises | 36 | 149 | -27 | 86 | 133 | 149 (ss) | 179 |
| WE setup before WL rises | -81 | 10 | -113 | -116 | 29 | 29 (fs) | 35 |
| DIN hold after WL falls | -2 | 17 | -9 | 20 | 26 | 26 (fs) | 31 |
| WE hold after WL falls | -31 | 26 | -62 | -34 | 32 | 32 (fs) | 39 |
| RWL to SAE | 653 | 1034 | 462 | 1559 | 941 | 1559 (sf) | 1871 |
| SAE to DOUT | 1835 | 2661 | 1287 | 2544 | 2281 | 2661 (ss) | 3194 |
| Least PRE_N low after SAE falls | 1244 | 1506 | 1093 | 1740 | 1337 | 1740 (sf) | 2088 |

The recommended timing adds 20% to the worst corner's figure. A setup or hold under zero at the worst corner is recommended as 0, since a write keeps `DIN` and `WE` stable while `WL` is high. The setups and holds were measured with the recommended pulse of 154 ps, not with each corner's least. Each setup and hold was bisected with the other edges far from `WL`, `WE` high from 400 ps before `WL` rises until 500 ps after it falls and `DIN` stable, so each is met only while the others are ample. A write of 1 at ss and at fs with every recommended figure at once fails. `WE` then falls 39 ps after the `WL` pin, while the line falls 116 to 130 ps after its pin at fs and ss (Write word-line driver), so the write drivers release the bit lines before the cells have flipped.

![one write of 0xA5 into row 7 and its read at tt](pictures/sram8x8_timing.png)

The picture is one write of 0xA5 into row 7 and one read of it at tt at the recommended timing, drawn from one run of the extracted macro by `.venv/bin/python doc/pictures/sram8x8_timing.py` at commit 09a7d67, with column 0's traces and each limit marked.

### Notes on the figures

A 0 needs the longer `DIN` setup, 149 ps at ss against 45 ps for a 1. The write driver pulls `BL` low through NAND(`WE`, not `DIN`), and its not `DIN` rises through the inverter's 0.42 um pFET, which is slowest at ss and fs. `BLB` rises through a 0.42 um pFET too. The `WE` setup and both holds are under zero at tt and ff and up to 33 ps at ss and fs, for the same pFETs. At sf the `DIN` hold for a 0 is 20 ps, where the line falls latest after its pin (Write word-line driver). Of the 360 write runs of the bisections, 61 ended with a cell short of its state 800 ps after `WL` fell and were run again with the 3 ns tail, 36 of them at sf and none at ff. One of these, the `DIN` hold for a 1 at sf at -55.8 ps, still left its cell between its states and counted as a write that did not take.

Row 7, farthest from the amplifiers, swings about 9 ps later than row 0 at every corner, and the read is timed from row 7. Columns 3 and 4, whose lines run to the bottom row of amplifiers and carry the most load, swing last and are precharged last, 1740 ps at sf against 1544 ps on column 0. From `SAE` to `DOUT` the order turns round. Columns 0 and 7 are slowest, 2661 ps for a 1 at ss against 2611 ps on column 4, in the order of the amplifier rows along `SAE` from its pin at the bottom edge. Reads of 1 take longer than reads of 0, 2661 ps against 2444 ps at ss on column 0.

### Second methods

Each kind of limit is compared once with a figure found another way, except the holds, which have no second method yet. The figures of single columns, steps and traces below were read by a one-off script from the run folders of the run above under `build/timing/` and of the picture's run, and the script is not committed.

The least `WL` pulse misses its hand figure. The bitcell's write delay with ideal lines is 34 ps at tt (the bitcell's description, Results). In `build/extracted/sram8x8.spice` at commit 7d3f4f1 the capacitors on the nodes of `WL_LINE7` sum to 12.35 fF, its sixteen access gates add about 8.8 fF, and `lertile.netcap.resistance_ohm` gives 406 to 410 ohm from the driver's output to each gate, so the line's RC adds 8.7 ps at most and the hand figure is 43 ps at the line. The table's 87 ps at tt is the pulse at the pin. In the picture's run the line's 50% points follow the pin's by 88.2 ps on the rise and 109.1 ps on the fall, so that pulse holds the line high for 107.8 ps, 2.5 times the hand figure. In the bisection's step of 86.9 ps for a 1 at tt, under `build/timing/tt/wl_pulse_1`, Q and QB cross 171.1 ps after the pin rises, 82.9 ps after the line, 1.9 times the hand figure. The hand figure takes ideal edges and `BL` held at 0 V, while the line rises in 48 ps from 10% to 90% (Write word-line driver) and `BL` at row 7 rises to 284 mV as the cell empties into it (Write driver). The last 25 ps of the line's pulse, after the crossing, is what the settled criterion asks beyond it.

The setups are compared at tt with the write driver's own bench. A write needs the line high for the least pulse after `BL` has fallen, so a `WE` setup of -81.0 ps for a 0 asks `BL` to have fallen by -81.0 + 88.2 + (153.5 - 84.2) = 76.5 ps after `WE` rises, with the line's rise delay of the picture's run, the recommended pulse and the least pulse for a 0. The write driver's bench puts `BL` at 10% of VDD 110.5 ps after `WE` rises at tt (the write driver's description), and the cell can flip once `BL` is under its write trip point, 571.7 mV at fs and higher at the other corners (Write driver), before the line reaches 10%. The `DIN` setup of 35.6 ps for a 0 asks the same 193.1 ps after `DIN` changes. That path adds the driver's inverter and, since `BLB` stands low until `DIN` changes, the rise of `BLB` through a 0.42 um pFET, which the driver's bench does not time, so the `DIN` setup has no figure of its own to compare with.

`RWL` to `SAE` is compared between columns, since every column holds the same devices and only the route's load differs. Columns 3 and 4 carry 12.35 fF more than columns 0 and 7 (Load and crosstalk). The array's second methods give the read current and the level at which the column settles, 76.2 uA and 1008 mV at ss and 214.8 uA and 1062 mV at ff (the array's description, Second methods for the swing). With the current of the seven cells that hold the line up taken as growing linearly from zero to the read current at that level, a swing of 500 mV takes C x V x ln(V / (V - 500 mV)) / I, 9.07 ps a femtofarad at ss and 3.15 ps at ff, so 12.35 fF adds 112.0 ps at ss and 38.9 ps at ff. The swing runs of row 7 differ by 111.4 ps at ss and 41.2 ps at ff between columns 3 and 0, and those of row 0 by 110.6 and 40.3 ps. On the whole 93.30 fF of column 3 the same figure gives 846 ps at ss, 188 ps under the table's 1034 ps, since it leaves out the read driver's delay and the line's fall.

`SAE` to `DOUT` is compared with the kick bench at ss, which reads a schematic column through the amplifier. `python -m lertile.kick --corner ss` at commit 7d3f4f1 gave 1374 ps for a 1 and 1316 ps for a 0 to `DOUT`'s 50% point, and its traces read to 0.9 and 0.1 VDD, as the table reads `DOUT`, give 1437 and 1360 ps. The table's 2661 and 2444 ps are 1.85 and 1.80 times these. The same bench run with the amplifier's extraction of `signoff extract signoff/sram9t.toml senseamp` in place of its twin, from a copy of `build/` whose `spice/senseamp.spice` was that netlist, gave 2350 and 2171 ps to 0.9 and 0.1 VDD, and the table's figures are 1.13 times these. The amplifier's own wiring thus makes most of the difference. The remaining 13% lies in the macro around the amplifier, and the later decisions of the rows farther along `SAE` account for part of it, since column 4's 2611 ps is 1.11 times the bench's figure for a 1.

The precharge is compared with the read column's deck, whose node behind the pass device comes back in 1423 ps at sf from its lowest level (the array's description, Precharge). The macro's 1740 ps at sf on columns 3 and 4 is 1.22 times that, and 1544 ps on column 0 1.09 times, in the order of the routes' loads, 93.30 fF and 80.95 fF against the deck's column of eight cells and the amplifier's twin and 4.6 fF of wiring.

## Drivers

### Write word-line driver

`wl_driver` is two inverters from its pin `IN` to the row's write word line, drawn by the read driver's generator at the row's pitch with its own taps, and mirrored in x on the array's right so that its line meets the array's `WL` line. All its fingers are 1.77 um wide, the widest the row allows, and 0.15 um long. The first stage is one nFET and two pFET fingers, so that the pin carries 6.7 fF at tt, a little under the read driver's pin. The second stage is two nFET and six pFET fingers. The cell is 11.46 by 2.335 um.

The line holds 16 access gates, 17.00 fF extracted. `python -m lertile.wl_edges` drives 17 fF from the driver with `IN` ramped in 25 ps, and `--netlist build/signoff/sram9t/netlists/wl_driver.spice` runs the extracted driver in place of the twin. The runs at commit c35a1f2 gave:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Twin, rise and fall 10-90% (ps) | 30.9, 31.3 | 41.7, 44.8 | 25.0, 24.3 | 40.5, 34.2 | 37.3, 41.1 |
| Extracted, rise and fall 10-90% (ps) | 48.2, 48.9 | 62.1, 66.6 | 40.0, 39.1 | 61.9, 51.3 | 55.7, 62.2 |
| Extracted, `IN` to the line's 50% point, rising and falling (ps) | 78.2, 99.9 | 102.3, 130.2 | 62.6, 80.4 | 93.8, 129.9 | 90.7, 116.1 |
| The bitcell's write delay with ideal lines (ps) | 34 | 54 | 23 | 28 | 56 |

The line's edges are as long as the cell's write, not well under it as the plan asked. With a first stage this small its output sets the edges, and a larger second stage alone did not shorten them. While the sizes were chosen, on a copy of the sizes file at commit e7088ae, twice the first stage (two and four fingers, with three and eight in the second) gave 43 and 40 ps at tt extracted, against 48 and 49, for twice the pin's load and a cell 14.04 um wide, so the light pin was kept. The least `WL` pulse of the timing table takes the line's edges in, since it is measured through the driver.

### Write driver

`write_driver` drives `BL` = NAND(`WE`, not `DIN`) and `BLB` = NAND(`WE`, `DIN`), with 0.84/0.15 um nFETs, two in series to pull the low line down, and 0.42/0.15 um pFETs, in a cell 2.885 by 3.795 um at the column's pitch with its own taps. The deck `tests/cases/write_driver/bitline.sp` writes 0 into row 7 of column 0, the cell farthest from the driver, on the extracted array with the extracted driver. `.venv/bin/python tests/cases/write_driver/bitline.py --run` at commit c35a1f2 gave:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Highest `BL` at row 7 while `WL` is high (mV) | 283.7 | 246.5 | 326.6 | 245.9 | 245.7 |
| Under the write trip point of 571.7 mV (mV) | 288.0 | 325.2 | 245.1 | 325.8 | 326.0 |
| Q and QB cross after `WL`'s 50% point (ps) | 55.8 | 86.4 | 40.4 | 47.1 | 93.6 |

The trip point is the write bench's least, at fs. The line rises while the written node empties into it through the access device, and it stays 326.0 mV under the trip point at fs and 325.8 mV at sf. The write driver's description gives the trade of the pull-down's width against this peak and the cell's height, and the line's fall and return after `WE`.

## Read bit lines

### Load and crosstalk

`python -m lertile.crosstalk` reads the extracted macro and array of `signoff extract signoff/sram9t.toml sram8x8 array8x8`. For each `RBL` it prints Magic's wiring capacitance, the line's AC load at ff with `SAE` high, so that the pass device is off, the load with `SAE` low, so that the amplifier's held node and hold capacitance are attached, and every coupling to a signal net that the macro adds to the array's own. The crosstalk onto a floating line that reads 1 takes every such coupling as a neighbour that falls from 1.98 V to 0 V, the fall of a column that reads 0 at ff with its other cells off, over the load with the amplifier's input. The line's own held node is left out, since the open pass device joins it to the line until `SAE` rises. The program exits 1 when a column is over the read budget's 10 mV. The run at commit 4f309ae gave:

| Line | Wiring (fF) | Line, `SAE` high (fF) | With the amplifier's input (fF) | The array's own signal couplings (fF) | Added signal couplings (fF) | Largest added | Crosstalk (mV) |
|---|---|---|---|---|---|---|---|
| `RBL0` | 10.79 | 15.11 | 80.95 | 4.08 | 0.32 | `SAE` 0.127 | 7.80 |
| `RBL1` | 15.23 | 19.55 | 85.37 | 4.10 | 0.33 | `SAE` 0.135 | 7.63 |
| `RBL2` | 18.77 | 23.10 | 88.90 | 4.10 | 0.31 | `SAE` 0.143 | 6.80 |
| `RBL3` | 23.22 | 27.55 | 93.30 | 4.09 | 0.34 | `SAE` 0.151 | 7.22 |
| `RBL4` | 23.22 | 27.55 | 93.28 | 4.09 | 0.34 | `SAE` 0.151 | 7.22 |
| `RBL5` | 18.77 | 23.10 | 88.88 | 4.10 | 0.31 | `SAE` 0.143 | 6.80 |
| `RBL6` | 15.23 | 19.53 | 85.35 | 4.10 | 0.33 | `SAE` 0.135 | 7.63 |
| `RBL7` | 10.79 | 15.11 | 80.93 | 4.08 | 0.32 | `SAE` 0.127 | 7.80 |

The program lists each added coupling over 5 aF as well. For `RBL0` they are `SAE` 0.127 fF, `BL0` and `WE` 0.035 fF, the amplifier's latch node `X` 0.025 fF, the data lines of columns 1 to 3, which cross the column in the write row on met3, 0.017 to 0.023 fF, and `RBL1` and `RBL7` 0.006 fF each.

The array's column with its precharge carries 9.32 fF at tt (DR26), and the macro's line carries 15.11 to 27.55 fF at ff, the route to the bottom row of amplifiers adding the most. With the amplifier's input the load is 80.93 to 93.30 fF, against about 70 fF in the plan. The largest coupling the macro adds is to `SAE`, whose met4 straps cross the channel, about 0.13 to 0.15 fF. `SAE` rises after the read and moves the line up, not down, so counting it as a fall overstates the figure. The other read lines add 0.042 fF at most, between columns 3 and 4, which turn onto the same fan level with their ends 0.84 um apart and no room for a grounded line between them, about 0.9 mV.

Inside the array itself the two read lines of a mirrored pair run 0.89 um apart over the whole column with no shield between them, 1.05 fF, which the route's budget does not cover. Taken by the same formula it would give 26 mV at ff. The array's `rbl` bench measured the droop of a line that reads 1 beside such a neighbour reading 0 at 5.7 mV at ff with the amplifier's input attached. A transient of the extracted macro gives the larger figure. `python -m lertile.crosstalk --transient 0` reads row 0 at ff twice, once as 0x01, so that column 0 reads 1 while the seven others read 0, and once as 0xFF, with every other row holding 1 so that no other read device is on. It takes the drop of column 0's `HP` between the two runs at the recommended `RWL` to `SAE` of the timing table, 1871 ps after the pin. The run at commit 09a7d67 gave a drop of 28.26 mV, and the couplings of `RBL0` and its held node to the probed nets, each times that net's fall between the runs, over the line's 80.95 fF, give 26.02 mV, and the rest, 2.24 mV, was not traced. `RBL1` falls 1983.0 mV and gives 25.74 mV of it through the pair's 1.05 fF, and the couplings that the macro adds give under 0.3 mV. The unshielded pair inside the array thus puts about 28 mV on a floating 1 at ff, over the read budget's 10 mV, while the route adds 7.80 mV at most. The `rbl` bench's droop is taken from VDD, and `PRE_N`'s edge leaves its lines 19 to 28 mV over VDD at the read's start, which may hide most of the coupled fall. That reading was not simulated. The margin of a 1 under this drop is the pattern bench's, open under `lertile:bench:read_margin`.

### Second method for the load

The route to the bottom row is the longest, and the difference between two lines' loads is the wiring of their routes alone, since each line carries the same devices. Column 3's line runs 78.01 um down the channel against column 0's 2.95 um, and its run in the fan, its drop from the write row and its stub into the amplifier are 2.41, 1.08 and 6.85 um against 6.55, 4.86 and 4.33 um. By hand from Magic's extraction rules in the kit's technology file, a met2 line 0.14 um wide between two grounded lines 0.28 um away carries 2 x 50 / (0.28 + 0.30) aF/um of sidewall and 17.5 aF/um2 over its width, 0.175 fF/um. A met3 run between grounded lines 0.3 um away carries 2 x 74 / (0.3 + 0.4) aF/um, 0.211 fF/um, and a met1 stub between grounded lines 0.28 um away 2 x 44 / (0.28 + 0.25) aF/um, 0.166 fF/um. The differences, 75.06 um of channel, -3.78 um of drop, -4.14 um of run and 2.52 um of stub, come to 12.0 fF, and the two lines' loads with `SAE` high in the run above differ by 12.44 fF.

## Area

| Block | Outline (um) | Area (um2) | Per bit (um2) |
|---|---|---|---|
| `sram8x8` | 59.075 by 126.695 | 7484.5 | 116.9 |
| `array8x8` | 46.74 by 20.42 | 954.4 | 14.9 |
| `core8x8` | 25.39 by 18.68 | 474.3 | 7.41 |

The amplifiers cost most of it. Their eight outlines are 3896.6 um2, 52% of the macro, and their four rows with the channel and the trunks take 95.04 um of the 126.695 um height, 75%. The write row is 3.795 um high and the fan 5.94 um. The width is that of the amplifier rows, 59.075 um, which is within 1 um of the array with its write word-line drivers (58.20 um).

The floorplan was chosen by the same pitches, worked out by hand and not drawn. Three or four amplifiers side by side need a second channel, since an amplifier between two others cannot face one. Four a row are about 98 um wide and 79 um high, about 7,760 um2, and three a row about 75 um by 103 um, about 7,760 um2, both more than the two a row with one channel. The channel stands between columns 3 and 4, where the two halves of the fan share their levels. Moved to the left, under the read drivers, it would narrow the macro by about 0.9 um at most, since the write word-line drivers reach 58.20 um, and the fan would need eight levels, about 5 um more height, which costs more area than it saves.

## Sign-off

`sram8x8`, `wl_driver` and `write_driver` are cells of `signoff/sram9t.toml`, and `.ci/run` on a clean clone at commit c35a1f2, on two cores, passed them in drc (KLayout's deck and Magic's full rules) and lvs, sizes included, and extracted them with wire resistance.

| Cell | lvs | pex |
|---|---|---|
| `sram8x8` | 1576 devices and 38 ports match | 1341 fF and 33,109 resistors of wiring |
| `wl_driver` | 11 devices and 4 ports | 10.42 fF and 74 resistors |
| `write_driver` | 10 devices and 6 ports | 4.855 fF and 92 resistors |

No sign-off bench measures the macro yet, so its rows `pattern_errors` and `pattern_bits` stay open. On two cores `signoff run signoff/sram9t.toml --only drc,lvs,pex` took 35 s with the three cells and 15 s on a copy of the configuration without them, and their tests take 33 s, so they add about a minute to `.ci/run`, which took 31.5 minutes at commit c35a1f2 against 32.5 minutes at commit bb4b9ac. In that run the planted fault `write_access_cut` failed to build and ran none of its benches, since the shared row driver's generator refused the read line of the lengthened bitcell. The generator now draws that line as the read driver did before it was shared.

The amplifier is placed as signed off, and its offset rows on its "rc" extraction are in its description, Offset.
