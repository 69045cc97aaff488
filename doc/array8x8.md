# array8x8

`array8x8` is the macro as far as its read column: `core8x8` with a column of read word-line drivers on its left and a row of precharge devices on its top, one block drawn by `lertile.cells.array8x8` with the sizes of `cells/array8x8.toml`. The write drivers and the sense amplifiers come in a later step, and until then the bit lines are pins. This page describes the array, its core, the drivers and the precharge, and holds the rules that the array's benches and behavioural model must follow. The array's open items are `sram9t:spec:rbl_swing*`, `sram9t:spec:pattern*` and `lertile:view:verilog` in `signoff/pending`.

## The read column

Each row's read word line is driven by its own `rwl_driver`, and each column's `RBL` is precharged by its own `precharge`. Both are sign-off cells of their own as well as parts of the array.

| Port | Layer | Function |
|---|---|---|
| `RWL0`..`RWL7` | met1, left edge | The drivers' inputs, a row read while its pin is low |
| `WL0`..`WL7` | met3, right edge | Write word lines, across the core |
| `BL0`..`BL7`, `BLB0`..`BLB7`, `RBL0`..`RBL7` | met2, bottom edge | Bit lines, up the core |
| `PRE_N` | met1 | Precharge, active low, across the precharge row |
| `VDD`, `VSS` | met1 | Rails and lines across every row |

The lines from the drivers to the rows are internal nets, labelled `RWL_LINE0`..`RWL_LINE7`.

### Read word-line drivers

A driver is two inverters from its pin through `INB` to its line, so that the line falls while the pin is low. The first has 2 um of nFET and 4 um of pFET, the second 12 um and 24 um, all 0.15 um long, in fingers of 1.0 and 1.5 um that fit the row's 2.335 um pitch. Each driver is mirrored in y with its row and carries its own p+ and n+ taps.

The second inverter is sized for an unselected line (DR16). Such a line sources the clamp current of every column in which its row holds a 0 while another row is read, and where one row alone holds the zeros of seven columns it sources all of it. If the line sagged by about a threshold, its row's read device in a column that reads 1 would pull that `RBL` down. The deck `tests/cases/column/sag.sp`, typed out by `write.py` beside it, holds eight rows and eight columns of `bitcell9t` twins, a driver on every line, a precharge device and the sense amplifier's twin with `SAE` low on every column, and 4.6 fF of wiring on each `RBL`. Row 7 is read, reading 0 in seven columns and 1 in the eighth, row 0 holds zeros and rows 1 to 6 hold ones. `python -m lertile.column` runs it at the five corners and gives the largest sag of `RWL0` within 2 ns of the pin's fall, the current its driver sources then, and how far the column that reads 1 stands below VDD 2 ns into the read. The run at commit 1db03ce gave:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Sag of the unselected line (mV) | 106 | 63 | 158 | 160 | 56 |
| Current its driver sources (mA) | 0.69 | 0.33 | 1.21 | 0.73 | 0.36 |
| Column that reads 1, below VDD (mV) | -22 | -22 | -23 | -16 | -23 |

The largest sag is 160 mV at sf, under the plan's 200 mV. The column that reads 1 stands above VDD, lifted about 20 mV by the precharge pFET's gate as `PRE_N` rises, and the sagging line does not pull it down. With the second inverter at 8/16 um the same deck on scratch twins sagged 265 mV at sf and 250 mV at ff, and at 16/32 um 116 mV at both, so 12/24 um is the smallest of the three that holds the bound at every corner. As the second method, `tests/test_column.py` holds the lone driver, with its line sourcing the same current in an operating point (`tests/cases/column/driver_dc.sp`), to the sag of the deck within 5% at tt. Run by hand before that commit on a twin of the same devices, it drooped 106.6 mV at tt and 161.5 mV at sf against the deck's 106 and 160 mV.

### Precharge

A precharge is one pFET a column from `VDD` to `RBL`, two fingers of 1.0/0.15 um under the gate `PRE_N`, mirrored in x with its column. Its rail and n-well merge with the core's top rail and well, and its n+ tap is shared with the next column's.

The precharge charges the column together with the amplifier's input, since the pass device joins the hold capacitance to `RBL` while `SAE` is low (DR17), and it is slowest where the pFET is slow, at sf (DR18). The deck `tests/cases/column/precharge.sp` holds one column of eight cells with the amplifier's twin attached. Row 7 reads a 0 for 2.8 ns with no other cell clamping `RBL`, which leaves the node behind the pass device at its lowest, and then `PRE_N` falls. The precharge time runs from `PRE_N`'s 50% point until that node stays within 10 mV of VDD. The run at commit 1db03ce gave:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Lowest level behind the pass device (mV) | 791 | 691 | 832 | 981 | 531 |
| Precharge time (ps) | 1117 | 1364 | 965 | 1419 | 1138 |

`RBL` itself falls to within 7 mV of 0 V, but the pass device stops following it once its overdrive is gone, so the node behind it stays well above. On scratch twins a 1 um precharge took up to 2.30 ns and a 4 um one 1.02 ns, both at sf. The 2 um device brings the column back in 1.42 ns at worst.

### Size

| Block | Outline | Area | Area per bit |
|---|---|---|---|
| `array8x8` | 45.02 by 20.42 um | 919.31 um2 | 14.36 um2 |
| `rwl_driver` | 19.63 by 2.335 um | 45.84 um2 | |
| `precharge` | 2.885 by 1.74 um | 5.02 um2 | |

The driver column takes 44% of the array's width, 16 pFET and 8 nFET fingers with a contact on every node, their taps and the first inverter. Each output strip's gates join on a poly bar about 7 um long that is contacted at one end.

In the whole `signoff run signoff/sram9t.toml` at commit 1db03ce, `array8x8` passed drc, lvs (832 devices and 43 ports) and pex, extracted with wire resistance (455.1 fF and 5,768 resistors of wiring), and so did `rwl_driver` (30 devices, 18.23 fF) and `precharge` (2 devices, 1.88 fF). Signoff's `area_um2` of `precharge` is 5.69 um2, its bounding box, since the shared tap overhangs the outline. `tests/test_array.py` finds every diffusion of the built array within 15 um of a contacted tap of its well, and fails once the driver's tap contacts are removed.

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

`RBL4`, in the first column after the middle tap column, gave the figures of `RBL0` to the printed digit. The `rbl` bench drives the extracted array itself, so it carries this load without being told. The bitcell's `delay` bench still puts the 5 fF of the plan's estimate on `RBL`.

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
