# array8x8

`array8x8` is the macro as far as its read column: `core8x8` with a column of read word-line drivers on its left and a row of precharge devices on its top, one block drawn by `lertile.cells.array8x8` with the sizes of `cells/array8x8.toml`. The bit lines are the array's pins, and the macro `sram8x8` joins them to its write drivers and sense amplifiers, as its description gives. This page describes the array, its core, the drivers and the precharge, and holds the rules that the array's benches and behavioural model must follow. The array's open items are `sram9t:spec:pattern*`, `lertile:bench:read_margin` and `lertile:view:verilog` in `signoff/pending`.

## The read column

Each row's read word line is driven by its own `rwl_driver`, and each column's `RBL` is precharged by its own `precharge`. Both are sign-off cells of their own as well as parts of the array.

| Port | Layer | Function |
|---|---|---|
| `RWL0`..`RWL7` | met1, left edge | The drivers' inputs, a row read while its pin is low |
| `WL0`..`WL7` | met3, right edge | Write word lines, across the core |
| `BL0`..`BL7`, `BLB0`..`BLB7`, `RBL0`..`RBL7` | met2, bottom edge | Bit lines, up the core |
| `PRE_N` | met1 | Precharge, active low, across the precharge row |
| `VDD`, `VSS` | met1 | Rails and lines across every row |

The lines from the drivers to the rows are internal nets, labelled `RWL_LINE0`..`RWL_LINE7` at their far end from the driver, at the array's right edge.

### Read word-line drivers

A driver is two inverters from its pin through `INB` to its line, so that the line falls while the pin is low. The first has 2 um of nFET and 4 um of pFET, the second 12 um and 30 um, all 0.15 um long, in fingers of 1.0 and 1.5 um that fit the row's 2.335 um pitch. Each driver is mirrored in y with its row and carries its own p+ and n+ taps.

The second inverter is sized for an unselected line (DR16). Such a line sources the clamp current of every column in which its row holds a 0 while another row is read, and where one row alone holds the zeros of seven columns it sources all of it. If the line sagged by about a threshold, its row's read device in a column that reads 1 would pull that `RBL` down. The `rbl` bench (below) runs this case on the extracted array, and the project's row `rwl_sag` holds the far end of the line to 200 mV at every corner. With 24 um of output pFET, as at commit 652d5bf, a run by hand of the bench's sag copy at ff with a probe on row 7's read device in column 7 put the far end of the line 199 mV under VDD. The extracted devices carry the resistance of their diffusion, some hundreds of ohms a finger, which the twin lacks. The pFET therefore has 20 fingers, 30 um, and the far end sags 163 mV at most, at ff. The planted fault `rwl_driver_weak` (`tests/faults/rwl_driver_weak.patch`) gives it 8 fingers, 12 um, and the row catches it. `signoff sim signoff/sram9t.toml rbl --corner ff` on a copy with the patch, at commit a137d69, gave 393 mV.

The deck `tests/cases/column/sag.sp`, typed out by `write.py` beside it, is the schematic form of the same case. It holds eight rows and eight columns of `bitcell9t` twins, a driver on every line, a precharge device and the sense amplifier's twin with `SAE` low on every column, and 4.6 fF of wiring on each `RBL`. Row 7 is read, reading 0 in seven columns and 1 in the eighth, row 0 holds zeros and rows 1 to 6 hold ones. `python -m lertile.column` runs it at the five corners and gives the largest sag of `RWL0` within 2 ns of the pin's fall, the current its driver sources then, and how far the column that reads 1 stands below VDD 2 ns into the read. It fails a run in which column 0, which reads 0, stands above half VDD 2 ns into the read, since no column then drew the clamp current and the line did not sag. The run at commit 4d8dc5d gave:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Sag of the unselected line (mV) | 84 | 50 | 124 | 124 | 45 |
| Current its driver sources (mA) | 0.69 | 0.33 | 1.21 | 0.73 | 0.36 |
| Column that reads 1, below VDD (mV) | -22 | -22 | -23 | -16 | -23 |

The twins sag 19 to 39 mV less than the extracted array although their lines source more current, 1.21 against 0.96 mA at ff, since the extracted driver's output resistance is about 170 ohms at ff against the twin's 100. The column that reads 1 stands above VDD, lifted about 20 mV by the precharge pFET's gate as `PRE_N` rises, and the sagging line does not pull it down. As the second method, `tests/test_column.py` holds the lone driver, with its line sourcing the same current in an operating point (`tests/cases/column/driver_dc.sp`), to the sag of the deck within 5% at tt.

### Precharge

A precharge is one pFET a column from `VDD` to `RBL`, two fingers of 1.0/0.15 um under the gate `PRE_N`, mirrored in x with its column. Its rail and n-well merge with the core's top rail and well, and its n+ tap is shared with the next column's.

The precharge charges the column together with the amplifier's input, since the pass device joins the hold capacitance to `RBL` while `SAE` is low (DR17), and it is slowest where the pFET is slow, at sf (DR18). The deck `tests/cases/column/precharge.sp` holds one column of eight cells with the amplifier's twin attached. Row 7 reads a 0 for 2.8 ns with no other cell clamping `RBL`, which leaves the node behind the pass device at its lowest, and then `PRE_N` falls. The precharge time runs from `PRE_N`'s 50% point until that node stays within 10 mV of VDD. The run of `python -m lertile.column` at commit 4d8dc5d gave:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Lowest level behind the pass device (mV) | 792 | 691 | 833 | 981 | 532 |
| Precharge time (ps) | 1120 | 1367 | 968 | 1423 | 1139 |

`RBL` itself falls to within 7 mV of 0 V, but the pass device stops following it once its overdrive is gone, so the node behind it stays well above. On scratch twins a 1 um precharge took up to 2.30 ns and a 4 um one 1.02 ns, both at sf. The 2 um device brings the column back in 1.42 ns at worst.

### Read bench

The `rbl` bench reads the extracted `array8x8` at the five corners, and the specification's row `rbl_swing` and the project's row `rwl_sag` judge it. Its deck, `benches/rbl.sp`, is typed out by `benches/write_rbl.py` and holds three copies of the array, each with its own supplies. The deck's sources hold every `WL` pin at 0 V, every `BL` and `BLB` pin and the `RWL` pins of the unselected rows at VDD, and drive `PRE_N` and the `RWL0` pin. Row 0 lies farthest from the precharge row. The macro's own drivers drive every line. On every `RBL` of the first two copies sits the amplifier's input at the sizes of `cells/senseamp.toml`, two 1.0/0.15 um pFET fingers with their gate at 0 V into four 1.5/1.0 um nFET gates, about 50 fF of kit devices, which stand in until the amplifier is placed.

| Copy | Data | Amplifier's input |
|---|---|---|
| swing | every cell holds Q = 0, so every read device is on | attached |
| sag | row 0 reads 0 in columns 0 to 6 and 1 in column 7, row 7 holds zeros, rows 1 to 6 hold ones | attached |
| bare | as the sag copy | none |

Each cell's data is set by `.ic` on its extracted storage nodes, which the extracted netlist allows without `uic`. `PRE_N` is low until 1 ns and rises in 50 ps. The `RWL0` pin falls from 1.2 ns in 50 ps, and the figures are read 2 ns after its 50% point, after the precharge gate's edge (DR10). The post script `benches/post.py rbl` reads every cell's Q and QB at the read's start and when the figures are read, and fails the run when a cell is less than 0.9 VDD apart or holds the other state. It also fails a run whose pin or selected line never falls, that ends before the figures are read, in which a column of the sag or bare copy that reads 0 stands above half VDD, or whose supplies do not source and sink current 2 ns into the read. With one row clamping it, such a column falls about 1.2 V, and one that does not was not read. A column of any copy that stands more than 50 mV under VDD when the read starts fails the run too, since a line that the precharge left low would add its shortfall to the swing. In the bench's runs of `make` at commit 137b80c, `PRE_N`'s edge left every line 19 to 28 mV over VDD at that time with the amplifier's input attached and 143 to 183 mV over on the bare column. The deck asks for ngspice's KLU solver. In a run by hand at commit 652d5bf, 3.5 ns of one copy at tt took 28 s with it and 142 s with the default solver. In `.ci/run` on a clean clone at commit 799da7c on two cores the bench took 67 to 167 s a corner on one core, and the ff corner takes the longest, in its first operating point.

| Figure | Copy | Meaning |
|---|---|---|
| `swing_mv` | swing | VDD less `RBL` 2 ns into the read, the least over the columns, with `swing_column` its column |
| `sag_mv` | sag | VDD less the lowest level of an unselected line's far end during the read, the largest over the lines, with `sag_row` its row |
| `droop_mv`, `droop_bare_mv` | sag, bare | VDD less the `RBL` of column 7, which reads 1, 2 ns into the read |
| `sink_ma` | swing | the current into the copy's `VSS` 2 ns into the read, which the selected driver sinks from eight columns |
| `source_ma` | sag | the current out of the copy's `VDD` 2 ns into the read, which the line of row 7 sources into seven columns |
| `slope_bare_v_ns` | bare | the steepest fall of `RBL0` during the read |

The supply currents 2 ns into the read carry only the drivers' line currents and leakage of a few nanoamperes, since the lines have settled and the first inverters draw nothing. The whole `signoff run signoff/sram9t.toml` at commit 4d8dc5d gave:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Least swing (mV), row `rbl_swing` at least 200 | 1049 | 1008 | 1062 | 955 | 1032 |
| Largest sag (mV), row `rwl_sag` at most 200 | 110 | 64 | 163 | 143 | 60 |
| Droop with the amplifier's input (mV) | 4.6 | 2.7 | 5.7 | 8.8 | 1.1 |
| Droop of the bare column (mV) | 52.8 | 34.0 | 72.4 | 68.8 | 33.5 |
| Current the selected driver sinks (mA) | 0.96 | 0.51 | 1.55 | 0.98 | 0.54 |
| Current an unselected driver sources (mA) | 0.58 | 0.29 | 0.96 | 0.60 | 0.32 |

The least swing is 955 mV at sf, in column 7 at every corner, the far end of the line from the driver. It is the level at which the seven unselected cells, whose read devices conduct from their lines at VDD once `RBL` is a threshold below, balance the selected one. The largest sag is 163 mV at ff, on row 7's line.

The droop of a released `RBL` that holds a 1 has three causes (DR20). Leakage, 76 pA at the fast hot corner by the review's figure, moves 9.3 fF by about 16 uV in 2 ns. The selected line couples onto `RBL` as it falls, about 30 mV on the bare column by the review's estimate, close to the 34 mV at ss and fs, where the unselected line sags about 60 mV. At ff and sf the line of row 7 sags 143 to 163 mV, and row 7's read device in column 7, on with its source on that line, pulls the bare column about 35 mV lower still. This split is read from the corners, not separately simulated. With the amplifier's input attached the droop is 8.8 mV at most, and the read margin for a 1 counts it.

The drivers' figures are the currents still flowing 2 ns into the read, not their peaks. A pin's driver sinks up to 1.55 mA at ff when its row reads 0 in all eight columns, and an unselected one sources up to 0.96 mA when its row holds all the zeros.

### Second methods for the swing

The swing 2 ns into the read is the clamp's settled level and does not depend on the load, so the bench's figures are compared with two hand figures that do (DR19). `python -m lertile.rbl` runs the bench's deck at ss and ff on the extracted array of a sign-off run, beside lone kit devices of the read device's size.

- The steepest fall of `RBL0` in the bare copy is compared with the selected device's current over the extracted load. The current is a lone device's, with its drain and source at the levels that `RBL0` and the selected line have at the steepest fall. The load is the AC load of `RBL0` in the extracted array from `lertile.netcap`, with every port in hold and the bare copy's data set by `.nodeset`. It is taken at tt, since at ff the operating point left cells at their metastable point, which `load_ff` refuses.
- The swing is compared with a balance of lone devices. The selected device runs from `RBL` to 0 V with VDD on its gate, and seven unselected ones from VDD to `RBL`, each with a gate drive equal to the swing, and the balance is the level at which their currents meet.

The run at commit 4d8dc5d gave:

| Corner | Steepest fall (V/ns) | `RBL` then (V) | Line then (V) | Read current (uA) | Load (fF) | Current over load (V/ns) | Ratio | Swing (mV) | Balance (mV) | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 7.41 | 1.188 | 0.103 | 76.2 | 9.32 | 8.18 | 0.906 | 1008 | 1035 | 0.973 |
| ff | 22.10 | 1.238 | 0.196 | 214.8 | 9.32 | 23.06 | 0.958 | 1062 | 1085 | 0.979 |

The command fails when a slope ratio lies outside 0.75 to 1.33 or a swing ratio outside 0.9 to 1.1, which a factor of 2 in the load or the current, or a swapped sense, would cross. The balance lies above the bench's swing because the selected line stands 50 to 92 mV above 0 V while it sinks the column's current, and the extracted read device carries the resistance of its diffusion. The steepest fall comes while the selected line is still falling, so the current is taken at the line's level then. At 0 V the lone device gives about 100 uA at ss, the review's figure, and the ratio would be about 0.69. `tests/test_rbl.py` covers the measure and the balance, with the least swing and the largest sag picked in both orders, runs that end just before the figures are read, lines that sit at 0.3 V from the start, a line just inside and just past 50 mV under VDD at the read's start, missing, cut and garbled files, and a deck that sets one cell's state wrong on the array's twin, which the post script refuses.

### Size

| Block | Outline | Area | Area per bit |
|---|---|---|---|
| `array8x8` | 46.74 by 20.42 um | 954.43 um2 | 14.91 um2 |
| `rwl_driver` | 21.35 by 2.335 um | 49.85 um2 | |
| `precharge` | 2.885 by 1.74 um | 5.02 um2 | |

The driver column takes 46% of the array's width, 20 pFET and 8 nFET fingers with a contact on every node, their taps and the first inverter. Each output strip's gates join on a poly bar about 7 um long that is contacted at one end.

In the whole `signoff run signoff/sram9t.toml` at commit 4d8dc5d, `array8x8` passed drc, lvs (864 devices and 43 ports) and pex, extracted with wire resistance (470.7 fF and 6,034 resistors of wiring), and so did `rwl_driver` (34 devices, 20.28 fF) and `precharge` (2 devices, 1.88 fF). Signoff's `area_um2` of `precharge` is 5.69 um2, its bounding box, since the shared tap overhangs the outline. `tests/test_array.py` finds every diffusion of the built array within 15 um of a contacted tap of its well, and fails once the driver's tap contacts are removed.

![array8x8](pictures/array8x8.png)

`array8x8`, with the drivers on the left and the precharge row along the top.

![array8x8, lower left corner](pictures/array8x8_corner.png)

A corner of `array8x8` with one driver and one precharge device. Both pictures are drawn like those of the core.

## Core

`core8x8` holds eight rows by eight columns of `bitcell9t` between three columns of `bitcell_tap`, one before the first column, one between the fourth and the fifth, and one after the last. `core2x2` is the smallest mirrored case, two rows by two columns between two tap columns, and holds the cell in all four of its orientations. Both are in the sign-off configuration and pass drc, lvs and pex in a whole `signoff run`, extracted with wire resistance (`parasitics = "rc"`).

### Placement

Odd rows are mirrored in y and odd columns in x. A row shares the bit-line contacts on the cell's top edge with the row above and the VDD rail on its bottom edge with the row below. Columns meet at a side edge with their own mirror image. Each tap column holds one `bitcell_tap` a row, mirrored with its row. The word lines on met3 and the VDD rail and VSS line on met1 run through every cell and tap, and the two met2 straps of each tap column join the VDD rails and the VSS lines of all rows. The taps therefore tie the wells and the substrate of every row, and LVS matches those ties in place. In a run with the n+ tap's li left out, LVS of both cores failed with every pull-up body on a floating well, and with the p+ tap's li left out, with every n body on an untied substrate. The first case is kept as the planted fault `tap_well_untied`.

In the twin each place is an instance of `bitcell9t` named by its row and column (`row3_column5`), on the word lines of its row, the bit lines of its column, and `VDD` and `VSS`. Its `Q` and `QB` are internal nets named after the place (`row3_column5_Q`).

| Port | Layer | Runs |
|---|---|---|
| `WL0`..`WL7`, `RWL0`..`RWL7` | met3 | across the core, one pair a row |
| `BL0`..`BL7`, `BLB0`..`BLB7`, `RBL0`..`RBL7` | met2 | up the core, one set a column |
| `VDD` | met1, met2 | a rail on the edge between every other pair of rows, and a strap in each tap column |
| `VSS` | met1, met2 | a line across each row, and a strap in each tap column |

### Mirrored arrayer

`lertile.primitives.mirrored_array` places any row cell this way. It takes the cell, its tap, the numbers of rows and columns, the largest number of columns between tap columns, the core's name, and which of the cell's ports are row nets, column nets and nets shared by all. Tap columns stand before the first column and after the last, and the columns between them are split as evenly as that largest number allows, the larger groups first. It refuses the following.

| Refused | Reason |
|---|---|
| a number of rows, columns or columns between taps that is not a whole number of at least 1 | no array |
| a net that the cell lacks, or one named in two roles | the twin would be wrong |
| a shape past an edge of the cell that the cell mirrored about that edge does not cover | a shape past an edge is shared, so it must coincide with the neighbour's copy |
| a row or shared net whose metal misses a side edge, or a column net whose metal misses the top or bottom edge | the line would break between places |
| a tap without metal at its side edges wherever the cell carries a row or shared net there | the line would break at the tap column |
| a diffusion farther than 15 um from a contacted tap of its well | Magic's LU.2 and LU.3 |

The reach is found on the placed core as Magic's rules find it. Each contact on a tap grows by 15 um, in steps no larger than the least n-well width (p+ taps, outside the n-well) or gap (n+ taps, inside it), and every diffusion must lie inside the grown shape. With this cell ten columns between taps pass and eleven are refused. The cores use four, which keeps every cell within two columns of a tap and puts one tap column inside the core for 0.77 um of width, 3% of it.

### Size

| Block | Outline | Area | Area per bit |
|---|---|---|---|
| `core8x8` | 25.39 by 18.68 um | 474.29 um2 | 7.41 um2 |
| `core2x2` | 7.31 by 4.67 um | 34.14 um2 | 8.53 um2 |

The areas are signoff's `area_um2` figures in `make` on a clean clone at commit 7f54a1d, with the cell at the sizing study's sizes. In `core8x8` the 64 cells take 431.13 um2 and the 24 taps 43.15 um2.

![core2x2](pictures/core2x2.png)

`core2x2`, with the tap columns at the sides and the row edge of the shared bit-line contacts across the middle.

![core8x8, lower left corner](pictures/core8x8_corner.png)

The lower left corner of `core8x8`, 7.5 by 5.0 um. Both pictures are drawn by KLayout from the built GDS with `.venv/bin/python doc/pictures/render.py` after `make build`, with implants and labels hidden.

### Capacitance of the lines

The figures below come from the extracted `core8x8` of `make` on a clean clone at commit 7f54a1d, read by `python -m lertile.netcap build/signoff/sram9t/netlists/core8x8.spice core8x8 RBL0 BL0 WL0 RBL4`. The wiring is the sum of the capacitors that Magic wrote between the net's nodes and any other node. The load is the whole capacitance that an AC run at 1 MHz sees on the net driven alone, at tt, 27 C and 1.8 V, with the `WL` lines and `VSS` at 0, every other port at VDD and every cell holding Q = 0. It adds the junctions, overlaps and channels of the devices on the net.

| Net | Wiring (fF) | Hand estimate of the wiring (fF) | Devices, load minus wiring (fF) | Hand estimate of the devices (fF) | Load (fF) |
|---|---|---|---|---|---|
| `RBL0` | 4.61 | 4.68 | 3.14 | 3.13, eight read drains | 7.75 |
| `BL0` | 4.54 | 4.51 | 1.98 | 1.99, eight access drains | 6.52 |
| `WL0` | 9.72 | 10.0 | 7.28 | 4.1 to 14.5, sixteen access gates | 17.00 |

`RBL4`, in the first column after the middle tap column, gave the figures of `RBL0` to the printed digit. The `rbl` bench drives the extracted array itself, so it carries this load without being told.

The bitcell's `delay` bench reads the lone cell onto the load of one column less the cell's own `RBL` (DR20). `python -m lertile.rbl --delay-load` at commit 4d8dc5d gave 9.32 fF on `RBL0` of the extracted `array8x8`, in hold with every cell holding Q = 0 and the storage nodes checked after their `.nodeset`, and 1.05 fF on `RBL` of the extracted lone `bitcell9t`, so the bench carries 8.27 fF. By hand the lone cell's `RBL` is one read drain, 0.39 fF by the core's estimate below, and one row of met2, 0.59 fF, 0.98 fF in all against the run's 1.05 fF. In the array's column `python -m lertile.netcap` on the same netlist with `--prefix xcore_`, at commit b08b065, finds 5.30 fF of wiring, 0.69 fF more than the core's, and 4.02 fF of devices, 0.88 fF more than the core's eight read drains, which is the precharge drain. The precharge drain was not estimated by hand.

The hand estimate was worked on the drawing at commit 6f0bfd0, whose rows were 2.3 um high and whose access devices were 0.42 um wide. The same run of `netcap` on that drawing gave 4.56, 4.50 and 9.72 fF of wiring and 3.14, 1.62 and 5.89 fF of devices. The sized cell's rows are 1.5% taller, and its wiring moved by about 1%. The access drains and gates grow with the access width, so their estimates below are scaled by 0.52 / 0.42.

The hand estimate of the wiring takes the drawn lengths and crossings with the area, perimeter and overlap capacitances of the kit's Magic technology file. Lines beside each other couple as parallel plates of the metal's thickness (0.36 um of met2, 0.845 um of met3) in a dielectric of 3.9. One row of `RBL`, 2.3 um, adds up as follows.

| Term | aF |
|---|---|
| the met2 line, 0.14 by 2.3 um, its area and both edges to the substrate | 179 |
| over the VDD rail and the VSS line, 0.525 um of crossing | 80 |
| under the `WL` and `RWL` lines, 0.66 um of crossing | 106 |
| beside `BL` 0.71 um away, the next column's `RBL` 0.75 um away, and the `RWL` jumper 0.14 um away along 1.08 um | 174 |
| half of the shared contact's met1 and li pads | 46 |
| one row | 586 |

Eight rows give 4.68 fF. `BL` has the same terms but its neighbours, `RBL` 0.71 um and `BLB` 0.845 um away and the two jumpers 0.28 and 0.29 um away along 0.72 and 1.08 um, which give 152 aF a row and 4.51 fF in all. `WL` is a met3 line 25.15 by 0.33 um, with 2.16 fF to the substrate, 1.71 fF over 24 bit lines and six straps, 3.24 fF beside `RWL` 0.30 um away and `WL1` 0.92 um away, and 2.92 fF in the cells' own jumpers, pads and about 0.8 um of field poly each, 10.0 fF in all.

The devices are taken at 1.8 V of reverse bias with the tt model's parameters. The junction's 1.34 fF/um2 falls to 0.775, the gate-edge sidewall's 0.238 fF/um falls to 0.102, and the overlap adds 0.245 fF/um. A read drain of 0.2583 um2, as extracted (half of the diffusion it shares with the row above), is then 0.39 fF and a 0.42 um access drain of 0.0588 um2 is 0.20 fF. A 0.42 um access gate held off has its two overlaps, 0.21 fF, and at most its whole oxide of 8.3 fF/um2 over 0.063 um2, a further 0.52 fF, so sixteen gates lie between 3.3 and 11.7 fF. Scaled to 0.52 um, eight access drains give 1.99 fF and sixteen gates 4.1 to 14.5 fF. The run's 7.28 fF lies inside that range, and each of the other figures is within 4% of its hand estimate.

## Timing of a write

`WL` may be high only while `WE` is high and `DIN` is stable. If the write drivers release the bit lines first, both return to VDD with `WL` still high. The cell keeps its state in that bias, which the bitcell's `wl_disturb_margin` rows measure, but the behavioural model flags the order as an error.

## Pattern bench

The words written are 0x00, 0xFF, 0x55, 0xAA, 0x33 and 0x0F, so that every pair of columns differs in some word and swapped columns read back wrong. Rows 0 and 7 are written with complementary words before either is read, so a read of the wrong row shows. `DOUT` is sampled while `SAE` is high and again after `SAE` falls. The behavioural Verilog is run over all eight rows with distinct words.
