# bitcell9t

`bitcell9t` is the 9T read-decoupled SRAM cell of the comparative 45 nm study, redrawn under the ordinary sky130A logic rules with no SRAM rule relief. It is a tapless row cell. Its n-well and substrate are tied by `bitcell_tap`, a row cell of the same height.

## Design

A cross-coupled pair holds the bit on Q and QB. Each pull-up is two series pFETs with both gates on the same input (the study's PPN stack). Two nFET write access devices connect Q and QB to `BL` and `BLB` under `WL`. One nFET read device has its drain on `RBL`, its source on `RWL` and its gate on `QB`, so a read never touches the storage nodes.

The study drives the read device from a node that is high when Q is low. QB is used rather than the midpoint of the stacked pull-up, because that midpoint floats when Q is high and would leave the read device half on.

| Device | Type | Drain | Gate | Source | Body | W/L (um) |
|---|---|---|---|---|---|---|
| pu_q_top | pfet_01v8 | xq | QB | VDD | VDD | 0.42/0.15 |
| pu_q_bottom | pfet_01v8 | Q | QB | xq | VDD | 0.42/0.15 |
| pd_q | nfet_01v8 | Q | QB | VSS | VSS | 0.55/0.15 |
| pu_qb_top | pfet_01v8 | xqb | Q | VDD | VDD | 0.42/0.15 |
| pu_qb_bottom | pfet_01v8 | QB | Q | xqb | VDD | 0.42/0.15 |
| pd_qb | nfet_01v8 | QB | Q | VSS | VSS | 0.55/0.15 |
| access_q | nfet_01v8 | BL | WL | Q | VSS | 0.42/0.15 |
| access_qb | nfet_01v8 | BLB | WL | QB | VSS | 0.42/0.15 |
| read | nfet_01v8 | RBL | QB | RWL | VSS | 0.42/0.15 |

The sizes live in `cells/bitcell9t.toml`. The generator takes any sizes, the study's first trial included, so the sizing step can read areas from it.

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

The n devices sit in one row at the bottom and the p devices in one row at the top, with vertical poly gates. The n row runs `BL`, access_q, Q, pd_q, VSS, pd_qb, QB, access_qb, `BLB`, and the read device has its own diffusion at the right end. The p row runs Q, pu_q_bottom, xq, pu_q_top, VDD, pu_qb_top, xqb, pu_qb_bottom, QB. The pd_q and pu_q_top gates share one poly column, as do pd_qb and pu_qb_top.

Between the rows, Q reaches the gate of pd_qb on li and QB reaches the gates of pd_q and the read device on met1. The two access gates are joined by a poly strap under the n row, contacted once to the `WL` line. The rails run along the top and bottom edges and are shared with the row mirrored above or below.

| Port | Layer | Runs |
|---|---|---|
| BL, BLB, RBL | met2 | vertically, full height |
| WL | met1 | horizontally, full width |
| RWL | met3 | horizontally, full width |
| VDD, VSS | met1 | along the top and bottom edges, full width |
| Q | li1 | inside the cell |
| QB | met1 | inside the cell |

Q and QB are ports so that a bench can force one storage node and read the other. In an array they connect to nothing outside the cell.

The lone cell is extracted with wiring capacitance but without wire resistance (`parasitics = "c"`). Magic's resistance extraction splits the cell's untied n-well into resistor pieces that signoff's mapping of untied wells to the body net does not reach. The wires inside one cell are under 3.4 um long.

## Sizes

Every width adds to the drawn area, so each device stays at the 0.42 um width of the model bins unless a margin needs more. The hand calculation below takes square-law devices with a threshold of about 0.45 V at 1.8 V, and an electron mobility about three times that of holes.

Writing. With BL at 0 and WL high, access_q (W/L 2.8) pulls Q down against the stacked pull-up, two 0.42/0.15 devices in series, which act as one device of W/L 1.4. With the mobility ratio the access device is about six times stronger, so Q falls well past the opposite inverter's threshold while BL is still far above the specification's 250 mV. A minimum access device is enough.

Word line high with both bit lines high. The access device in saturation feeds the pull-down in its linear region. With CR the pull-down's W/L over the access device's,

CR [(VDD - Vt) V_Q - V_Q^2 / 2] = (VDD - V_Q - Vt)^2 / 2

At CR 1 this gives V_Q = 0.40 V. A 0.55 um pull-down (CR 1.31) gives 0.33 V. The opposite inverter's threshold sits well above that, so 0.55 um is taken for both pull-downs.

Hold. The stacked pull-up and a 0.55 um pull-down give each inverter an n to p strength ratio of about 3 x 3.67 / 1.4 = 7.9, which puts its threshold near 0.7 V by the square law. That skews the butterfly but leaves the gain that sets the hold margin, so the hold SNM is expected far above 400 mV. The pull-up ratio PR is 1 (pull-up W/L over access W/L) and the cell ratio CR is 1.31.

Leakage. In hold with Q = 0 three paths from the supplies to ground are off: the stacked pull-up from VDD onto Q, pd_qb under QB, and access_q from BL onto Q. Every other device conducts with no voltage across it or has both of its sides at one level. With Q = VDD the mirror images of the same three paths are off. The PPN stack is the study's remedy for leakage, so the pull-up paths are expected to be small, and the cell's figure should be the sum of these three paths' off currents.

Reading. The read device, 0.42/0.15 with VDD on its gate, sinks on the order of 100 uA from `RBL`, which needs only a few hundred nanoamperes to swing 200 mV in 2 ns on about 5 fF. A minimum read device is enough.

Area. In this drawing the width is set by the chain of contacted columns, 3.36 um at these sizes (3.27 um when pull-down and access widths are equal, because a step in a shared diffusion needs 0.045 um more on each side). The height is 2.98 um for any pull-down up to 0.6 um wide with 0.42 um access and pull-up devices. Past that it grows one for one with the widest n device, and it always grows one for one with the pull-up width. At every device at its minimum width the cell is 9.74 um2, so the stretch row's 6.75 um2 cannot be met by sizes alone in this drawing. The study's first trial, with 0.84 um access and 5.25 um pull-down devices, draws 3.36 by 7.63 um, 25.6 um2.

## Benches

Each bench feeds the cell from ideal sources at the corner's VDD and sets both storage nodes with `.nodeset`, or with `.ic` in the transient bench.

| Bench | Bias | Figure |
|---|---|---|
| hold | WL = 0, RWL = BL = BLB = RBL = VDD, each storage node forced in turn | `snm_mv`, the largest square of the lesser lobe |
| read | as hold, with RWL = 0 | `snm_mv` |
| write | Q = VDD, WL = RWL = BLB = RBL = VDD, BL swept from VDD down to -0.4 V | `trip_mv`, BL at the first falling crossing of Q - QB |
| disturb | WL = BL = BLB = VDD, each storage node forced in turn | `margin_mv` |
| leakage | hold bias, one copy of the cell in each state | `cell_pa`, the current from the sources at VDD in the greater state |
| delay | a copy holding Q = 0 reads onto 5 fF on RBL, and two copies are written 0 and 1 | `read_ps`, `write_ps` |
| wsnm | WL = RWL = RBL = BLB = VDD, BL = 0, each storage node forced in turn | `snm_mv`, the largest square of the single lobe |

A start at the metastable point fails the measure. The hold, read and leakage benches need Q and QB at least 0.9 VDD apart with the sign of the state set. The write bench starts with WL high, where the low node sits near 0.15 VDD, so it needs Q - QB of at least 0.5 VDD. A write sweep that never crosses fails and names the lowest BL it reached, and a BL below 0 V is a valid trip, so a cell that is hard to write still prints a failing figure.

The leakage bench sets ngspice's gmin to 1e-15 S. ngspice places gmin across every junction, and its default of 1e-12 S passes 1.8 pA through each junction reverse-biased at 1.8 V. The cell has at least six such junctions in either state, which would swamp the devices' own leakage. The measure also refuses a state whose current from the sources at VDD and current into VSS and WL differ by more than 1%.

The read delay runs from the falling 50% point of RWL to RBL 100 mV below VDD. RBL starts at VDD and carries 5 fF, the estimate for an 8-row column (eight read drains, about 20 um of met2 and the precharge drain). RWL and WL move in 10 ps. The write delay runs from the rising 50% point of WL to the crossing of Q and QB, and the slower of writing 0 and writing 1 is the figure. The write margin is the largest square of the lobe around the written state. A cell that keeps its old state under the write bias prints minus the side of that state's square instead.

## Results

From `make` (`signoff run signoff/sram9t.toml`) on a clean clone at commit 39ec6d2, on the extracted cell.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Hold SNM (mV) | 704 | 647 | 731 | 568 | 647 | at least 400 |
| Read SNM (mV) | 704 | 647 | 731 | 568 | 647 | at least 350 |
| Write trip (mV) | 772 | 597 | 943 | 777 | 529 | at least 250 |
| WL disturb margin (mV) | 582 | 536 | 639 | 532 | 605 | at least 100, the project's |
| Write SNM (mV) | 799 | 698 | 890 | 744 | 747 | none, a stretch row |
| Read delay (ps) | 5.9 | 8.9 | 4.3 | 5.9 | 8.5 | none, a stretch row |
| Write delay (ps) | 41.6 | 72.0 | 28.0 | 33.5 | 71.1 | none, a stretch row |

| Figure | Value | Limit |
|---|---|---|
| Hold SNM, mean minus three sigma, 40 samples at tt (mV) | 619 | at least 250 |
| WL disturb margin, mean minus three sigma, 40 samples at tt (mV) | 473 | at least 100, the project's |
| Hold leakage at tt, the greater state (pA) | 3.08 | at most 50, a stretch row, met |
| Area from the LEF outline (um2) | 10.01 (3.36 by 2.98 um) | |
| Area as signoff's cell_area row reads it, the bounding box with the rails (um2) | 11.02 | 6.75, a stretch row, missed |

The read SNM equals the hold SNM at every corner, because a read moves only RWL, which reaches no storage node. The write trip is least at fs, at 1.62 V and 125 C, and it still has 279 mV over the specification's limit, as the hand calculation expected. Writing 1 is the slower write at every corner (35.9 ps for a 0 and 41.6 ps for a 1 at tt), since QB, which falls when a 1 is written, also carries the read device's gate. At 5 fF the read delay is comparable with the 10 ps edge of RWL. Both data states leak alike.

The hold SNM of the butterfly agrees with a noise-source simulation of a loop-broken copy of the cell to within a few microvolts at tt (the test of the second method). The disturb bench confirms the hand calculation's direction but not its value: at tt the low node sits at 0.26 V against the 0.33 V estimated, and the opposite inverter's threshold, with its access device pulling up, is 0.84 V.

The other figures are each compared once with a second method in `tests/test_benches.py`, on the schematic at tt, and at fs for the write trip.

| Figure | Second method | Held to |
|---|---|---|
| Write trip | BL ramped down over 20 us in a transient, the crossing found by ngspice's `meas` | 2 mV |
| Hold leakage | the sum of the three off paths, each simulated alone at its bias in the cell | 5% |
| Hold leakage | the same bench at a gmin of 1e-18 S | 2% |
| Read delay | C dV / I with 1 pF on RBL and the current of a lone read device | 5% |
| Read and write delays | the same bench at a tenth of the time step, delays found by ngspice's `meas` | 3% |
| Write SNM | the square standing on the point where QB is forced to 0 V, solved on the other sweep | 1 mV |

The write fault `write_access_cut` comes from a sweep of the access channel length at fs on the present sizes, recorded in `tests/cases/write_access/sweep_fs.txt` by the script beside it. The trip crosses 250 mV between 0.8 and 0.9 um, near a W/L of 0.50, and the patch lengthens both access devices to 1.8 um, a W/L of 0.233. In the same sign-off run the cut cell's trip fell to -181 mV at fs, and the fault check caught it.
