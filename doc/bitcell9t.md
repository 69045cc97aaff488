# bitcell9t

`bitcell9t` is the 9T read-decoupled SRAM cell of the comparative 45 nm study, redrawn under the ordinary sky130A logic rules with no SRAM rule relief. It is a tapless row cell. Its n-well and substrate are tied by `bitcell_tap`, a row cell of the same height.

## Design

A cross-coupled pair holds the bit on Q and QB. Each pull-up is two series pFETs with both gates on the same input (the study's PPN stack). Two nFET write access devices connect Q and QB to `BL` and `BLB` under `WL`. One nFET read device has its drain on `RBL`, its source on `RWL` and its gate on `QB`, so a read never touches the storage nodes.

The study drives the read device from a node that is high when Q is low. QB is used rather than the midpoint of the stacked pull-up, because that midpoint floats when Q is high and would leave the read device half on.

| Device | Type | Drain | Gate | Source | Body | W/L (um) |
|---|---|---|---|---|---|---|
| pu_q_top | pfet_01v8 | xq | QB | VDD | VDD | 0.455/0.15 |
| pu_q_bottom | pfet_01v8 | Q | QB | xq | VDD | 0.455/0.15 |
| pd_q | nfet_01v8 | Q | QB | VSS | VSS | 0.565/0.15 |
| pu_qb_top | pfet_01v8 | xqb | Q | VDD | VDD | 0.455/0.15 |
| pu_qb_bottom | pfet_01v8 | QB | Q | xqb | VDD | 0.455/0.15 |
| pd_qb | nfet_01v8 | QB | Q | VSS | VSS | 0.565/0.15 |
| access_q | nfet_01v8 | BL | WL | Q | VSS | 0.52/0.15 |
| access_qb | nfet_01v8 | BLB | WL | QB | VSS | 0.52/0.15 |
| read | nfet_01v8 | RBL | QB | RWL | VSS | 0.42/0.15 |

The sizes live in `cells/bitcell9t.toml`. The sizing study chose them, at PR 0.875 and CR 1.09, as the Sizing document describes. The generator takes any sizes in which the access or the pull-down device is at least 0.55 um wide, the study's first trial included, so the sizing step can read areas from it (the Layout section says why).

## Operation

| Signal | Hold | Read | Write 0 / 1 at Q |
|---|---|---|---|
| WL | 0 | 0 | VDD |
| RWL | VDD | 0 | VDD |
| BL | VDD | VDD | 0 / VDD |
| BLB | VDD | VDD | VDD / 0 |
| RBL | VDD | precharged, then released | VDD |

A read of a cell holding Q = 0 discharges `RBL` through the read device alone. With Q = 1 the read device is off and `RBL` stays high. In hold the read device has `RWL` = `RBL` = VDD and carries no current.

WL may be high only while the write drivers hold the bit lines with the data. When the data is removed first, both bit lines return to VDD with WL still high, and the access device lifts the low storage node against its pull-down. The `disturb` bench measures this state, and the project's rows `wl_disturb_margin` and `wl_disturb_margin_mc` require the low node to stay at least 100 mV below the threshold of the inverter it drives. The specification has no such row. The limit is the project's own noise allowance.

## Layout

The n devices stand in three columns that run along the bit lines, and the four pull-ups lie in two strips along the bottom edge, inside an n-well band that reaches both side edges. From left to right the columns hold `BLB`, access_qb, QB, pd_qb and VSS, then `BL`, access_q, Q, pd_q and VSS, then `RBL`, read and `RWL`, each from the top edge down. The left strip holds the Q-gated pull-ups from VDD to QB and the right strip the QB-gated pull-ups from Q to VDD.

The bit-line contacts sit on the top edge. Each is drawn whole and coincides with the copy of the row mirrored above. One poly word line crosses both access gates and is contacted once, in the gap between the first two columns. The gate of pd_qb (the Q line) comes down beside its column to a poly bar that joins the Q-gated pull-ups. The QB line crosses pd_q and the read device and comes down between their columns to the bar of the QB-gated pull-ups. Each bar has one poly contact in the gap over the n-well band. Q runs on li down the left side of its column to its strip and its poly contact. QB runs on li down the right side of its column to its strip, and on met1 across the cell to its poly contact.

The rows above and below are mirrored copies, and two contacts are placed for them. The word-line contact sits 0.25 um under the top edge, so that its li keeps li.3 from the li of the copy above. The VDD contacts sit 0.18 um over the bottom edge, so that they keep ct.2 from the contacts of the copy below, and the VDD rail is 0.295 um wide to enclose them. The earlier drawing broke both rules in a mirrored pair of rows. The row cell's own checks place its neighbours only side by side, so the first DRC of `core8x8` found them.

| Port | Layer | Runs |
|---|---|---|
| BL, BLB, RBL | met2 | vertically, full height |
| WL, RWL | met3 | horizontally, full width |
| VDD | met1 | along the bottom edge, full width, merging with the row mirrored below |
| VSS | met1 | horizontally over the lower ends of the columns, full width |
| Q, QB | li1 | inside the cell |

Q and QB are ports so that a bench can force one storage node and read the other. In an array they connect to nothing outside the cell.

The cell is composed of the library's parts. Each column is a `Column`, the device strip of `lertile.device` turned to run down from the top edge. The pull-up strips are series-stack strips, made by the same `stack_items` as the series stack primitive. The read port is a one-device series-stack strip whose drain contact is shared on the top edge, and the 8T cell's two-device read port is the same part with two gates. The cross-coupled pair primitive is not used, since its rows lie across the bit lines. No part draws the poly lines that join gates, the lines that come down to the bars, the bars, the three poly contacts, or the li, met1, met2 and met3 wiring, so the cell draws them itself.

`bitcell_tap` is drawn at the cell's height from the cell's own figures. Its n+ tap sits in the well band and its p+ tap above it, each joined by li to the VDD rail or the VSS line, and it carries both met3 word lines through. Two met2 straps run down it, VDD on the left and VSS on the right, each joined by a via to its rail or line, so that a column of taps joins the rails of every row in an array. Its implants meet the cell's at the side edges with no crossed corner, so its p+ implant starts nsd.1 above the well band.

The drawing needs each of the first two columns to be at least 0.55 um wide, the wider of the access and pull-down devices, because the column's VSS contact and the storage node's li pass side by side at its lower end. The generator refuses narrower columns and draws every other size. `tests/cases/bitcell_sizes/sweep.sh` drew ten size sets in copies of the project, among them the study's first trial and the write fault's 1.8 um access length, and signoff's drc and lvs passed on all ten (`tests/cases/bitcell_sizes/sweep.txt`, at commit 2e2d786). The eleventh set in that file, every device 0.42 um wide, was refused.

The lone cell is extracted with wiring capacitance but without wire resistance (`parasitics = "c"`). Magic's resistance extraction splits the cell's untied n-well into resistor pieces that signoff's mapping of untied wells to the body net does not reach, and a pex run with `"rc"` on this drawing, at commit 2e2d786, failed the same way. The wires inside one cell are under 2.9 um long.

## Sizes

The hand calculation in this section set the sizes that the cell had before the sizing study, 0.42/0.15 access and pull-up devices and 0.55/0.15 pull-downs, which became the study's second trial. The study kept its read device and its directions, and moved the other devices by at most 0.1 um, as the last paragraph says.

Every width adds to the drawn area, so each device stays at the 0.42 um width of the model bins unless a margin needs more. The hand calculation below takes square-law devices with a threshold of about 0.45 V at 1.8 V, and an electron mobility about three times that of holes.

Writing. With BL at 0 and WL high, access_q (W/L 2.8) pulls Q down against the stacked pull-up, two 0.42/0.15 devices in series, which act as one device of W/L 1.4. With the mobility ratio the access device is about six times stronger, so Q falls well past the opposite inverter's threshold while BL is still far above the specification's 250 mV. A minimum access device is enough.

Word line high with both bit lines high. The access device in saturation feeds the pull-down in its linear region. With CR the pull-down's W/L over the access device's,

CR [(VDD - Vt) V_Q - V_Q^2 / 2] = (VDD - V_Q - Vt)^2 / 2

At CR 1 this gives V_Q = 0.40 V. A 0.55 um pull-down (CR 1.31) gives 0.33 V. The opposite inverter's threshold sits well above that, so 0.55 um is taken for both pull-downs.

Hold. The stacked pull-up and a 0.55 um pull-down give each inverter an n to p strength ratio of about 3 x 3.67 / 1.4 = 7.9, which puts its threshold near 0.7 V by the square law. That skews the butterfly but leaves the gain that sets the hold margin, so the hold SNM is expected far above 400 mV. The pull-up ratio PR is 1 (pull-up W/L over access W/L) and the cell ratio CR is 1.31.

Leakage. In hold with Q = 0 three paths from the supplies to ground are off: the stacked pull-up from VDD onto Q, pd_qb under QB, and access_q from BL onto Q. Every other device conducts with no voltage across it or has both of its sides at one level. With Q = VDD the mirror images of the same three paths are off. The PPN stack is the study's remedy for leakage, so the pull-up paths are expected to be small, and the cell's figure should be the sum of these three paths' off currents.

Reading. The read device, 0.42/0.15 with VDD on its gate, sinks on the order of 100 uA from `RBL`, which needs only about a microampere to swing 200 mV in 2 ns on the column's 9.3 fF. A minimum read device is enough.

Area. The columns are as narrow as the drawing allows at these sizes, and the next section gives the chains that set the area. The study's first trial, with 0.84 um access and 5.25 um pull-down devices, draws 12.255 by 2.30 um, 28.2 um2 (the size sweep's record at commit 2e2d786).

The study. Its score is the least margin over the hold, read and write rows at the five corners, each over its limit, and the hold SNM at sf sets it at these sizes. The study widened the pull-ups from 0.42 to 0.455 um, which raises each inverter's threshold, the pull-downs from 0.55 to 0.565 um and the access devices from 0.42 to 0.52 um, and spent 0.17 um2 of the 0.18 um2 left under the 6.75 um2 budget. The least hold SNM rose from 567.8 to 572.9 mV and the least write trip from 528.7 to 571.7 mV. With CR down from 1.31 to 1.09 the disturb margin fell from 532.3 to 508.0 mV. These figures come from `make` on a clean clone at commits 6f0bfd0 and 7f54a1d.

## Area

signoff reports two areas. Its `area_um2` figure reads the LEF outline, which is the array pitch. Its `cell_area` row, the specification's 6.75 um2 stretch row, reads the bounding box of the cell's GDS, which counts every shape past the outline, a shared contact's diffusion and implant included (DR11).

### First drawing

The first drawing put the n devices in one row and the p devices in another, both across the bit lines. It measured 3.36 by 2.98 um, 10.01 um2 by its outline. Its met1 rails, 0.3 um wide and centred on the top and bottom edges, made the bounding box 3.36 by 3.28 um, 11.02 um2, as `make` on a clean clone at commit 39ec6d2 reported.

| Width term | um | Set by |
|---|---|---|
| to the mirrored cell's diffusion | 0.135 | half of difftap.3 |
| `BL` end node | 0.285 | licon.5c, licon.1, licon.11 |
| access_q | 0.15 | gate length |
| Q node, stepped from 0.42 to 0.55 um | 0.325 | poly.7, poly.4 |
| pd_q | 0.15 | gate length |
| VSS node | 0.28 | licon.11, licon.1, licon.11 |
| pd_qb | 0.15 | gate length |
| QB node, stepped | 0.325 | poly.7, poly.4 |
| access_qb | 0.15 | gate length |
| `BLB` end node | 0.285 | licon.11, licon.1, licon.5c |
| to the read device's diffusion | 0.27 | difftap.3 |
| `RBL` end node, read gate, `RWL` end node | 0.72 | licon.5c, licon.1, licon.11 twice, gate length |
| to the mirrored cell's diffusion | 0.135 | half of difftap.3 |

| Height term | um | Set by |
|---|---|---|
| to the mirrored row's word-line strap | 0.105 | half of poly.2 |
| word-line strap, a poly contact pad | 0.27 | licon.1, licon.8 on both sides |
| strap to the pull-downs' end caps | 0.34 | poly.2, poly.8 |
| n row | 0.55 | pull-down width |
| up to the Q pad's centre | 0.345 | poly.2 over the access gates' end caps, half a pad |
| Q pad to QB pad | 0.395 | a pad, and poly.2 taken diagonally between pads 0.17 um apart |
| QB pad to the p row | 0.32 | half of licon.1, licon.9 |
| p row | 0.42 | pull-up width |
| end caps facing the mirrored row's | 0.235 | poly.8, half of poly.2 |

The waste shows in four terms. The end nodes of the n row and the read device, 0.285 um each, sit on side edges where no neighbour shares them. The read device in line costs 0.99 um of width. The word-line strap takes 0.715 um of height, and the two cross-coupling pads stacked between the rows take 1.06 um, twice the 0.52 um that the well spacing needs there.

### Arrangements tried

| Attempt | Arrangement | Outline | Outline area | Bounding box | Source |
|---|---|---|---|---|---|
| 1 | rows across the bit lines, as before, with the levers below | 3.08 by 2.78 um | 8.56 um2 | 9.26 um2 | chains, not drawn |
| 2 | every device in columns along the bit lines, n-well in a column | 4.61 by 1.07 um | 4.93 um2 | at least 7.49 um2 | chains, not drawn |
| 3 | n columns along the bit lines, pull-up strips in a well band | 2.855 by 2.345 um | 6.695 um2 | 7.466 um2 | drawn, signed off in a working copy |
| 4 | the same, with its gap and overhang trimmed | 2.855 by 2.30 um | 6.5665 um2 | 7.28 um2 | drawn, this drawing, `make` at d469cf4 and 6f0bfd0 |

Attempt 1 shares the `RWL` contact with the neighbour mirrored across the right edge (0.28 um of width less), draws the rails inside the outline, and replaces the strap by a contact under each access gate (0.2 um of height less). The shared contact's diffusion and n+ implant reach 0.25 um past the edge, so the box is 3.33 um wide. The bit-line contacts stay on side edges, where no neighbour can share them, and the two cross-coupling pads still stand between the rows. It was not drawn.

Attempt 2 is the thin cell: two n columns outside, two p columns in one n-well column between them, the read column beside. Its width is 0.235 um of gate end cap at each edge, two 0.55 um n columns, twice 0.52 um from n diffusion into the well (difftap.9, difftap.8), two 0.42 um p columns 0.47 um apart (end caps of gate lines that cross them at the same heights), and 0.27 plus 0.42 um for the read column. Its height is set by a p column: half of difftap.3 to the mirrored copy at the Q end, a 0.285 um end node, two 0.15 um gates 0.21 um apart, and 0.14 um for a VDD contact shared on the other edge. The box then carries the bit-line contacts' diffusion and implant past one edge (0.25 um) and the n-well past the VDD contacts on the other (0.305 um). On top of that, the lone cell's n-well touches no tap, and Magic's full rules (nwell.4) ask a metal-connected n+ tap inside every n-well, so each cell would carry its own well tap. It was not drawn.

Attempts 3 and 4 are this drawing. In attempt 3 the QB poly contact sat in the middle of its line's descent and the `RWL` contact in the middle of its column, so the contact's li had to clear the Q column's VSS li diagonally, and the shared contacts kept licon.5c (0.06 um) at the edge. Its run of `signoff run signoff/sram9t.toml` in that working copy, which was not committed, passed drc, lvs, pex and every bitcell row. Attempt 4 moves both contacts to the right and keeps licon.5a (0.04 um) at the shared end, since licon.5c's 0.06 um is met across the column.

### This drawing

| Width term | um | Set by |
|---|---|---|
| end cap of the Q line, facing the mirrored cell's | 0.235 | poly.8, half of poly.2 |
| `BLB` column | 0.55 | the wider of access and pull-down |
| the Q line comes down, then the QB line's end cap | 0.565 | poly.4, 0.15 of poly, poly.2, poly.8 |
| `BL` column | 0.55 | the wider of access and pull-down |
| the QB line comes down | 0.30 | poly.4 on both sides of 0.15 of poly |
| `RBL` column | 0.42 | read width |
| end cap of the QB line, facing the mirrored cell's | 0.235 | poly.8, half of poly.2 |

| Height term | um | Set by |
|---|---|---|
| end caps of the pull-ups, facing the mirrored row's | 0.235 | poly.8, half of poly.2 |
| pull-up strips | 0.42 | pull-up width |
| gap over the well band | 0.595 | licon.9 over the strips, licon.1, licon.14 under the columns |
| VSS end node | 0.285 | licon.11, licon.1, licon.5c |
| pull-down | 0.15 | gate length |
| storage node, stepped from 0.42 to 0.55 um | 0.325 | poly.7, poly.4 |
| access | 0.15 | gate length |
| shared bit-line contact | 0.14 | licon.11, half of licon.1 |

Past the top edge the box adds 0.25 um. The shared contacts' diffusion reaches 0.125 um past the edge (licon.5a and half of licon.1), and the n+ implant encloses it by a further 0.125 um. Nothing else leaves the outline. The box is therefore 2.855 by 2.55 um, 7.28 um2, and the outline 6.5665 um2, the figures that `make` on a clean clone reported at commits d469cf4 and 6f0bfd0.

The chains above are at the hand-calculated sizes. At the study's sizes both n columns are 0.565 um wide and the strips 0.455 um high, so the cell is 2.885 by 2.335 um, 6.7365 um2 by its outline, and its box 2.885 by 2.585 um, 7.458 um2 (`make` on a clean clone at commit 7f54a1d).

At the hand-calculated sizes the box meets 6.75 um2 only if the height falls by 0.186 um. The column and the strips are at their rule floors for these sizes. The gap over the well band could give up at most 0.075 um, down to the 0.52 um of difftap.9 and difftap.8, and only if both poly contacts left it. Every width term is a rule floor or a device. This arrangement therefore misses the stretch row by its box, and the row stays printed as missed. By its outline, the array pitch, it is under 6.75 um2 by 0.18 um2. That leaves almost no room for wider pull-downs: a pull-down widens both columns, so the outline reaches 6.75 um2 at a pull-down of 0.59 um.

## Benches

Each bench feeds the cell from ideal sources at the corner's VDD and sets both storage nodes with `.nodeset`, or with `.ic` in the transient bench.

| Bench | Bias | Figure |
|---|---|---|
| hold | WL = 0, RWL = BL = BLB = RBL = VDD, each storage node forced in turn | `snm_mv`, the largest square of the lesser lobe |
| read | as hold, with RWL = 0 | `snm_mv` |
| write | Q = VDD, WL = RWL = BLB = RBL = VDD, BL swept from VDD down to -0.4 V | `trip_mv`, BL at the first falling crossing of Q - QB |
| disturb | WL = BL = BLB = VDD, each storage node forced in turn | `margin_mv`, the lesser of each state's low node below the threshold of the inverter it drives, and the low nodes `q_low_mv` and `qb_low_mv` |
| leakage | hold bias, one copy of the cell in each state | `cell_pa`, the current from the sources at VDD in the greater state |
| delay | a copy holding Q = 0 reads onto 8.27 fF on RBL, and two copies are written 0 and 1 | `read_ps`, `write_ps` |
| wsnm | WL = RWL = RBL = BLB = VDD, BL = 0, each storage node forced in turn | `snm_mv`, the largest square of the single lobe |

A start at the metastable point fails the measure. The hold, read and leakage benches need Q and QB at least 0.9 VDD apart with the sign of the state set. The write bench starts with WL high, where the low node sits near 0.15 VDD, so it needs Q - QB of at least 0.5 VDD. A write sweep that never crosses fails and names the lowest BL it reached, and a BL below 0 V is a valid trip, so a cell that is hard to write still prints a failing figure.

The disturb figure counts only if the word line lifted the low node. In runs by hand of the deck on the twin at commit 137b80c, WL held at 0 V gave 772 mV against 556 mV at tt, so a deck whose word line never rose would have passed both rows. `benches/post.py disturb` therefore computes the margin through `lertile.measure.disturb` and fails a run in which either low node, read where the other node is forced to VDD, sits under 0.01 VDD. In the same runs the low node sat within 20 uV of 0 V with WL low at every corner, and with WL high the access device lifted it by 252 mV or more, and by 48 mV with the write fault's 2 um access channel. `test_disturb_with_the_word_line_low_fails` in `tests/test_benches.py` runs the deck with WL low and is refused.

The leakage bench sets ngspice's gmin to 1e-15 S. ngspice places gmin across every junction, and its default of 1e-12 S passes 1.8 pA through each junction reverse-biased at 1.8 V. The cell has at least six such junctions in either state, which would swamp the devices' own leakage. The measure also refuses a state whose current from the sources at VDD and current into VSS and WL differ by more than 1%.

The read delay runs from the falling 50% point of RWL to RBL 100 mV below VDD. RBL starts at VDD and carries 8.27 fF, the load of one column of the extracted `array8x8` less the lone cell's own `RBL`, so that with the cell's own drain and wiring it sees the whole column (the array's description, Capacitance of the lines). RWL and WL move in 10 ps. The write delay runs from the rising 50% point of WL to the crossing of Q and QB, and the slower of writing 0 and writing 1 is the figure. The write margin is the largest square of the lobe around the written state. A cell that keeps its old state under the write bias prints minus the side of that state's square instead.

## Results

From `make` (`signoff run signoff/sram9t.toml`) on a clean clone at commit 7f54a1d, on the extracted cell at the study's sizes. Its DC figures at the five corners equal the study's schematic figures to within 0.001 mV, and the Sizing document sets them beside those of the hand-calculated sizes.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Hold SNM (mV) | 704 | 647 | 731 | 573 | 645 | at least 400 |
| Read SNM (mV) | 704 | 647 | 731 | 573 | 645 | at least 350 |
| Write trip (mV) | 803 | 651 | 964 | 786 | 572 | at least 250 |
| WL disturb margin (mV) | 556 | 508 | 603 | 508 | 575 | at least 100, the project's |
| Write SNM (mV) | 816 | 723 | 907 | 749 | 753 | none, a stretch row |
| Read delay (ps), 8.27 fF | 7.1 | 11.4 | 5.0 | 7.2 | 10.8 | none, a stretch row |
| Write delay (ps) | 33.9 | 54.4 | 23.1 | 28.2 | 56.3 | none, a stretch row |

| Figure | Value | Limit |
|---|---|---|
| Hold SNM, mean minus three sigma, 40 samples at tt (mV) | 617 | at least 250 |
| WL disturb margin, mean minus three sigma, 40 samples at tt (mV) | 459 | at least 100, the project's |
| Hold leakage at tt, the greater state (pA) | 3.58 | at most 50, a stretch row, met |
| Area from the LEF outline (um2) | 6.74 (2.885 by 2.335 um) | |
| Area as signoff's cell_area row reads it, the bounding box (um2) | 7.46 | 6.75, a stretch row, missed |

The read SNM equals the hold SNM at every corner, because a read moves only RWL, which reaches no storage node. The write trip is least at fs, at 1.62 V and 125 C, and it still has 322 mV over the specification's limit, as the hand calculation expected. Writing 1 is the slower write at every corner (30.4 ps for a 0 and 33.9 ps for a 1 at tt), since QB, which falls when a 1 is written, also carries the read device's gate. The read delay is comparable with the 10 ps edge of RWL. Its row was taken with 5 fF on RBL until the array was extracted, which gave 5.0 ps at tt and 7.5 ps at ss. The figures above with 8.27 fF come from `signoff sim signoff/sram9t.toml delay` at commit b08b065, whose write delays equal the table's. Both data states leak alike.

The hold SNM of the butterfly agrees with a noise-source simulation of a loop-broken copy of the cell to within a few microvolts at tt (the test of the second method). The disturb bench's low node is compared with the hand calculation of the Sizes section at the study's CR of 1.09. At tt it sits at 0.298 V on the extracted cell in `.ci/run` at commit ef55d7b, against the hand calculation's 0.376 V, a ratio of 0.79, and `test_disturb_low_node_matches_the_hand_calculation` in `tests/test_benches.py` holds the twin's ratio within 0.6 to 1.4, which a factor of 2 either way leaves. The hand calculation leaves out velocity saturation and the access device's body effect, both of which weaken the access device, so the bench's node is expected to lie lower. The opposite inverter's threshold, with its access device pulling up, is 0.85 V.

The other figures are each compared once with a second method in `tests/test_benches.py`, on the schematic at tt, and at fs for the write trip.

| Figure | Second method | Held to |
|---|---|---|
| Write trip | BL ramped down over 20 us in a transient, the crossing found by ngspice's `meas` | 2 mV |
| Hold leakage | the sum of the three off paths, each simulated alone at its bias in the cell | 5% |
| Hold leakage | the same bench at a gmin of 1e-18 S | 2% |
| Read delay | C dV / I with 1 pF on RBL and the current of a lone read device | 5% |
| Read and write delays | the same bench at a tenth of the time step, delays found by ngspice's `meas` | 3% |
| Write SNM | the square standing on the point where QB is forced to 0 V, solved on the other sweep | 1 mV |

The write fault `write_access_cut` comes from a sweep of the access channel length at fs on the present sizes, recorded in `tests/cases/write_access/sweep_fs.txt` by the script beside it. With the study's 0.52 um access devices the trip crosses 250 mV between 0.9 and 1.0 um, near a W/L of 0.54, and the patch lengthens both access devices to 2.0 um, a W/L of 0.26. In the same sign-off run the cut cell's trip fell to -126 mV at fs, and the fault check caught it.
