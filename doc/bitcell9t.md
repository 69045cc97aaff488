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

Reading. The read device, 0.42/0.15 with VDD on its gate, sinks on the order of 100 uA from `RBL`, which needs only a few hundred nanoamperes to swing 200 mV in 2 ns on about 5 fF. A minimum read device is enough.

Area. In this drawing the width is set by the chain of contacted columns, 3.36 um at these sizes (3.27 um when pull-down and access widths are equal, because a step in a shared diffusion needs 0.045 um more on each side). The height is 2.98 um for any pull-down up to 0.6 um wide with 0.42 um access and pull-up devices. Past that it grows one for one with the widest n device, and it always grows one for one with the pull-up width. At every device at its minimum width the cell is 9.74 um2, so the stretch row's 6.75 um2 cannot be met by sizes alone in this drawing. The study's first trial, with 0.84 um access and 5.25 um pull-down devices, draws 3.36 by 7.63 um, 25.6 um2.

## Results

From the whole sign-off run, `signoff run signoff/sram9t.toml`, of this version, on the extracted cell.

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Hold SNM (mV) | 704 | 647 | 731 | 568 | 647 | at least 400 |
| WL disturb margin (mV) | 582 | 536 | 639 | 532 | 605 | at least 100, the project's |

| Figure | Value | Limit |
|---|---|---|
| Hold SNM, mean minus three sigma, 40 samples at tt (mV) | 619 | at least 250 |
| WL disturb margin, mean minus three sigma, 40 samples at tt (mV) | 473 | at least 100, the project's |
| Area from the LEF outline (um2) | 10.01 (3.36 by 2.98 um) | |
| Area as signoff's cell_area row reads it, the bounding box with the rails (um2) | 11.02 | 6.75, a stretch row, missed |

The hold SNM of the butterfly agrees with a noise-source simulation of a loop-broken copy of the cell to within a few microvolts at tt (the test of the second method).

The disturb bench confirms the hand calculation's direction but not its value: at tt the low node sits at 0.26 V against the 0.33 V estimated, and the opposite inverter's threshold, with its access device pulling up, is 0.84 V.
