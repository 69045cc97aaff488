# write_driver

`write_driver` drives the two bit lines of one column for a write. It is drawn by `lertile.cells.write_driver` with the sizes of `cells/sram8x8.toml`, at the column's pitch, and stands under the column in the macro `sram8x8`. `write_row` in the same module places eight of them under `array8x8`. The driver is a sign-off cell of its own, with its own p+ and n+ taps.

## Design

`BL` = NAND(`WE`, not `DIN`) and `BLB` = NAND(`WE`, `DIN`). While `WE` is low both lines stand at VDD, the cells' hold bias. While `WE` is high the line that writes a 0 is pulled to VSS through two nFETs in series, and the other stays at VDD. An inverter makes `DINB` from `DIN`.

| Device | Type | Drain | Gate | Source | W/L (um) |
|---|---|---|---|---|---|
| inverter_p | pfet | DINB | DIN | VDD | 0.42/0.15 |
| inverter_n | nfet | DINB | DIN | VSS | 0.84/0.15 |
| pull_up_bl_we, pull_up_bl_dinb | pfet | BL | WE, DINB | VDD | 0.42/0.15 |
| pull_up_blb_we, pull_up_blb_din | pfet | BLB | WE, DIN | VDD | 0.42/0.15 |
| pull_down_bl_dinb, pull_down_bl_we | nfet | BL, bl_stack | DINB, WE | bl_stack, VSS | 0.84/0.15 |
| pull_down_blb_we, pull_down_blb_din | nfet | BLB, blb_stack | WE, DIN | blb_stack, VSS | 0.84/0.15 |

The inverter stands in the strips of the pull-downs and the pull-ups, so it takes their widths, `write_pull_down` and `write_pull_up`.

## Ports

Positions are in the cell's own coordinates, drawn as an even column, whose top edge abuts row 0 of the array.

| Port | Layer | Position (um) | Function |
|---|---|---|---|
| `WE` | met1 | line across the width at y 0.665 | Write enable |
| `DIN` | met2 | strip 0.28 wide at x 1.085, y 0.07 to 3.795 | Data, reached by a via2 anywhere along the strip |
| `BL` | met2 | line at x 1.625, y 2.565 to the top edge | Bit line, continues the array's |
| `BLB` | met2 | line at x 0.54, y 2.565 to the top edge | Complement bit line, continues the array's |
| `VDD` | met1 | rail along the top edge, y 3.295 to 3.795 | Supply, merges with row 0's rail |
| `VSS` | met1 | rail across the width at y 1.2 to 1.46 | Ground, which the macro's shields reach through via1 |

## Layout

From the top edge down the cell holds the VDD rail with an n+ tap under it, one p strip with all five pFETs, the DINB contact, two n strips with the five nFETs under a VSS rail, the poly bars that join the two DIN gates and the two WE gates with a contact on each, the WE line, the via from the DIN strip, and a p+ tap. Both bit lines come down on met2 to stubs over the p strip, and each n drain joins its p drain on li. The nodes on the right edge, a VDD source, a VSS source and the p+ tap, are drawn whole and shared with the column mirrored about that edge. The n-well and the VDD rail lie along the whole top edge and merge with those of row 0. The n+ tap stands 0.18 um inside the top edge so that the lone cell's well encloses it.

The cell draws no met2 from x 1.765 (the BL line's edge plus half of m2.2) to its right edge, where the macro runs RBL and its shields. The DIN strip keeps 0.27 um from the bit lines' via pads. It is 3.725 um long, the cell's height less half of m2.2 at the bottom. The macro brings the data of its left half from the left edge and that of its right half from the right, so that four met3 tracks share the strip's length.

The outline is 2.885 by 3.795 um, 10.95 um2. The height is the n+ tap and its spacing (0.86 um), the p strip (0.42), the DINB contact between licon.9 and licon.14 (0.595), the n strips (0.84), the bars under the end of one n gate (0.49), the p+ tap with its spacing and implant (0.59). Signoff's `area_um2` reads the bounding box, 12.239 um2, since the shared taps, well and implants overhang the right edge.

## Sizes

The pull-downs are 0.84 um wide. When the word line rises, the written cell's node at VDD empties into the low line through the access device, and the line rises until the cell flips. The peak at the written cell lies furthest from the driver. Wider pull-downs lower it and add their width to the cell's height. In a run by hand with the drawing of commit 18c9518, with `write_pull_down` set to each width in a copy of the sizes file and the deck below run on the extracted driver, the line at row 7 peaked at:

| Pull-down width (um) | 0.6 | 0.84 | 1.2 |
|---|---|---|---|
| Cell height (um) | 3.555 | 3.795 | 4.155 |
| Peak at row 7, fs (mV) | 302.1 | 245.7 | 195.2 |
| Peak at row 7, sf (mV) | 289.2 | 245.9 | 203.5 |

The pull-ups are at the least width, 0.42 um, and bring the line back to 90% of VDD in 0.61 ns at sf and 0.47 ns at ss.

## The row under the array

`write_row(array, driver)` places a driver under each column of `array8x8`, mirrored in x as the core's columns are, even columns as drawn and odd ones mirrored. Over each tap column it draws the driver's n-well, implants, rails and WE line as they meet its left edge, so that they run on unbroken. For each column it draws RBL on met2 straight through the row at the array's RBL x, a VSS shield 0.14 um wide midway between BL and RBL, and a shield along the column's right edge that merges with the mirrored neighbour's. Each shield reaches the VSS rail through via1. The row's x = 0 is the array's left edge and its top edge is y = 0.

| Fact | Value (um) |
|---|---|
| height | 3.795 |
| span in x | 21.35 to 46.74 |
| WE line, centre | y -3.13 |
| VDD rail | y -0.5 to 0 |
| VSS rail | y -2.595 to -2.335 |
| DIN strips, centres, columns 0 to 7 | x 23.205, 26.805, 28.975, 32.575, 35.515, 39.115, 41.285, 44.885; y -3.725 to 0 |
| RBL lines | x 24.56, 25.45, 30.33, 31.22, 36.87, 37.76, 42.64, 43.53 |

The block's `facts` hold these and the shields' x.

## Results

### Write through the extracted bit line

The deck `tests/cases/write_driver/bitline.sp`, typed out by `bitline.py` beside it, holds the extracted `array8x8` of `signoff extract signoff/sram9t.toml array8x8 write_driver` with the driver on column 0. `DIN` is 0 throughout, so `BL` is the line that writes 0, and the cell of row 7, the farthest from the driver, holds Q = 1 by `.ic` while every other cell holds Q = 0. `WE` rises at 0.2 ns, `WL7` is high from 0.8 to 1.8 ns and `WE` falls at 2.3 ns, each edge 50 ps. The deck asks for KLU. `lertile.measure.write_line` reads the highest level of `BL` while `WL7` is high, at the driver's pin and at the access device of row 7, the time from `WL7`'s 50% point to the crossing of Q and QB, the time from `WE`'s rising 50% point to `BL` at 10% of VDD and from its falling 50% point to `BL` back at 90%. It refuses a run in which the cell did not hold Q = 1 when `WL7` rose, was not written, or the line did not fall before `WL7` or did not return. `taskset -c 0,1 .venv/bin/python tests/cases/write_driver/bitline.py --run` took 6 min 44 s on two cores with the drawing of commit 18c9518, and at commit c35a1f2 gave the same figures to the printed digit, on the extracted driver:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Highest `BL` at the pin (mV) | 258.4 | 232.7 | 285.6 | 220.2 | 231.6 |
| Highest `BL` at row 7 (mV) | 283.7 | 246.5 | 326.6 | 245.9 | 245.7 |
| Under the trip point of 571.7 mV, at the pin (mV) | 313.3 | 339.0 | 286.1 | 351.5 | 340.1 |
| Q and QB cross after `WL7` (ps) | 55.8 | 86.4 | 40.4 | 47.1 | 93.6 |
| `BL` to 10% after `WE` rises (ps) | 110.5 | 177.6 | 74.8 | 100.0 | 172.2 |
| `BL` back to 90% after `WE` falls (ps) | 357.3 | 473.2 | 272.0 | 604.9 | 338.1 |

The trip point is the write bench's least, at fs, as the sizing study's description gives it. At fs the line stays 340.1 mV under it at the pin and 326.0 mV at row 7, and at sf 351.5 and 325.8 mV. With `--twin`, in a run with the drawing of commit 18c9518, the same command ran the driver's twin, which lacks the resistance of its diffusion and li, and its peaks at the pin were 6 to 34 mV lower (223.4 mV at fs, 200.8 mV at sf).

### Sign-off

In `signoff run signoff/sram9t.toml --only drc,lvs,pex -v` with the drawing of commit 18c9518, `write_driver` passed drc, lvs (10 devices and 6 ports) and pex, extracted with wire resistance (4.855 fF and 92 resistors of wiring), and the other cells passed as before, with the lvs of `bitcell_tap` the open item that `signoff/pending` lists. The abutment was checked by hand: a scratch script under `build/` wrote `array8x8` with `write_row` under it as one cell, and a scratch signoff configuration listing it and the row alone passed drc in both KLayout's deck and Magic's, and the row's lvs against its twin (80 devices and 27 ports). `tests/test_write_driver.py` covers the ports and layers, the pitch, the top edge, the band free of met2, the DIN strip, the taps' reach, the twin's sizes and its truth table at tt, which a twin with `BL` and `BLB` swapped fails, and the row's placement, RBL lines, shields and tap columns.
