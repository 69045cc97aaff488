# array8x8

`array8x8` is not built yet. Its core is, and this page describes the core and holds the rules that the array, its benches and its behavioural model must follow, taken from the plan and from the second review of the plan. The array's open items are `sram9t:spec:rbl_swing*`, `sram9t:spec:pattern*` and `lertile:view:verilog` in `signoff/pending`.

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
