# senseamp

`senseamp` is the latch-type sense amplifier that reads a column's `RBL` against the reference `VREF`. It is drawn by `lertile.cells.senseamp.senseamp` from the sizes in `cells/senseamp.toml`, and its twin comes from the same parts and sizes. It is a block of its own in the sign-off configuration, with its own rings and taps.

## Design

Each input reaches its half of the amplifier through a pass pFET whose gate is `SAE`. While `SAE` is low the pass devices join `INP` to the held node `HP` and `INN` to `HN`, and each held node carries a hold capacitance to `VSS`. When `SAE` rises the pass devices open, and two inverters of long devices delay `SAE` to `SAED`, which turns on the tail only after both inputs are isolated. `RBL` and `VREF` are therefore never kicked by the latch.

The latch is a StrongARM. The input pair's drains `P` and `Q` feed the sources of the latch's nFETs, whose drains are the latch nodes `X` (on the `INP` side) and `Y`. The latch's pFETs cross-couple `X` and `Y` to `VDD`, and two reset pFETs on `SAED` hold both at `VDD` while `SAE` is low. Output inverters drive `OUT` from `X` and `OUTB` from `Y`, so both are low while `SAE` is low and `OUT` rises when `INP` is above `INN`. A set-reset latch of two NOR gates holds `DOUT` from one read to the next: `OUT` sets it and `OUTB` resets it, and while both are low it keeps its state.

| Port | Direction | Function |
|---|---|---|
| `INP` | in | Read bitline, through its pass device |
| `INN` | in | Reference, through its pass device |
| `SAE` | in | Sense enable, active high |
| `OUT`, `OUTB` | out | Latch outputs, both low while `SAE` is low |
| `DOUT` | out | Data, set by `OUT` and reset by `OUTB`, held while `SAE` is low |
| `VDD`, `VSS` | power | |

### Sizes

| Part | Devices | W/L of a finger (um) | Reason |
|---|---|---|---|
| Pass | two fingers a side | 1.0/0.15 | A 2 um pFET, so that `HP` follows `RBL` well before `SAE` at every corner |
| Hold | nFET gates to `VSS`, four fingers a side | 1.5/1.0 | About 50 fF a side, about ten times the input device's channel |
| Input pair | four fingers a side, common centroid | 0.6/0.5 | Offset against the load on the hold capacitance |
| Latch nFETs | four fingers a side, own sources | 1.0/0.5 | The latch's share of the offset, and its speed at sf |
| Latch pFETs | four fingers a side | 1.0/0.5 | As the nFETs |
| Tail | one | 1.0/0.15 | |
| Reset | one on each latch node | 1.0/0.15 | |
| Delay inverters | n and p | 0.42/0.5 and 0.84/0.5 | Long devices, so that the tail turns on after the pass devices are off |
| Output inverters | n and p | 0.84/0.15 and 0.42/0.5 | A strong nFET and a weak pFET, so that the inverter switches low |
| NOR gates | n and p | 0.42/0.15 and 0.84/0.15 | |

The hold capacitance is kept at about 50 fF because the pass device joins it to `RBL` while `SAE` is low, and the precharge must charge it. The input pair's size then follows from the share of the input difference that the held nodes keep when the tail turns on. Each input gate gives up its inversion charge to its hold capacitance, so the kept share is C_hold / (C_hold + C_channel), and a larger input pair lowers it. The latch devices weigh less in the offset than the input pair. While the sizes were chosen, between commits ef8ef9f and 802bf3f, `signoff sim CONFIG offset --schematic --samples 40` ran on scratch configurations under `build/`, each with the twin written from the sizes of its row. The sigma is that of 40 mismatch samples of the schematic at tt, and the margin is the kick bench's for the same twin.

| Input pair, a finger | Latch, a finger | Hold, a finger | Offset sigma (mV) | Least margin for a 0 at sf (mV) |
|---|---|---|---|---|
| 0.6/0.5 | 1.0/1.0 | 1.5/1.0 | 10.13 | |
| 0.6/1.0 | 1.0/1.0 | 1.5/1.7 | 7.15 | 200 |
| 1.2/0.5 | 1.0/1.0 | 1.5/1.7 | 6.79 | 195 |
| 0.6/0.5 | 2.0/1.0 | 1.5/1.0 | 9.04 | 246 |
| 0.6/0.5 | 1.5/1.0 | 1.5/1.0 | 9.29 | |
| 0.6/0.5 | 1.0/0.5 | 1.5/1.0 | 9.83 | 244 |

A larger input pair needed a larger hold capacitance to keep 90%, which slowed `HP` at sf until the margin for a 0 fell to 200 mV, and doubling the latch bought 1 mV. A weaker tail lowers the input pair's overdrive and lengthens the integration. With the chosen sizes and the same draws (commit f808b9e), a tail of 0.42/0.3 um gave 8.93 mV and one of 0.42/0.6 um 8.61 mV, against 9.83 mV with 1.0/0.15 um, while `SAE` to `DOUT` at ss grew from 1.37 ns to 1.91 and 2.51 ns. The tail stays at 1.0/0.15 um. The latch's devices were first 1.0 um long. At sf, 1.62 V and -40 C that latch held `X` and `Y` between 0.5 and 0.6 V for over 14 ns at 1 mV of input, and with 0.5 um it resolves there in 5.5 ns at the same sigma. The latch nFETs alternate ABAB in their strip, so that each device's sources meet one end dummy and the isolating dummies alike. In an ABBA strip both end dummies sat on `P`, and the schematic had a systematic offset of over 10 mV.

The output inverters switch low because `X` and `Y` sag together before they split. An inverter that switched at half VDD would raise `OUT` and `OUTB` together, and the NOR latch would see set and reset at once. With the first, slower latch both outputs reached 0.43 V together at tt. In the run of `tests/test_offset_second_method.py` at commit 5ac114b, at 1 mV of input with `DOUT` already holding the answer, both outputs together reached 34 mV at most and `DOUT` moved by 3.1 mV at most.

## Timing

`SAE` fires once the swing on `HP` has passed 500 mV at every corner, 1.2 ns after the read word line's driver is switched in the kick bench. The swing is slowest at sf, where the pass pFET's overdrive is least. The time from `SAE`'s 50% point to `DOUT`'s, the longer of a read of 0 and of 1, from the kick bench's run at commit 54bd88d:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| SAE to DOUT (ps) | 896 | 1373 | 591 | 1154 | 1185 |

`DOUT` is valid only after that time, and `OUT` and `OUTB` fall when `SAE` falls.

## Kick bench

`python -m lertile.kick` reads one column of eight `bitcell9t` twins through the amplifier's twin at the five corners. The deck is `tests/cases/kick/kick.sp`, typed out by `write.py` beside it. A 2 um precharge pFET holds `RBL` at `VDD` until 1 ns, 4.6 fF of wiring loads `RBL` as the extraction of `core8x8` found, and each row's `RWL` comes from an inverter of 2/0.15 um nFET and 4/0.15 um pFET. Row 7 is read from 1.2 ns and `SAE` rises at 2.4 ns, with `VREF` at VDD - 0.25 V. The selected cell holds a 0 and then a 1, and for each the other seven hold the data that turns their read devices on and then off. `DOUT` starts at the other value, so every read must move it. The bench prints the swing on `HP` at `SAE`, the held difference `HP` - `HN` at `SAE` and at the decision (when `OUT` or `OUTB` rises through half VDD), their ratio and the decision. The table gives the read of least margin for each data value, from the run at commit 54bd88d.

| Corner | Data | Swing on HP at SAE (mV) | Difference before SAE (mV) | At the decision (mV) | Kept | Decided | Least margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 849 | -602 | -550 | 91.4% | 0 | 550 |
| tt | 1 | -24 | 271 | 260 | 95.9% | 1 | 260 |
| ss | 0 | 767 | -519 | -478 | 92.0% | 0 | 478 |
| ss | 1 | -23 | 271 | 262 | 96.6% | 1 | 262 |
| ff | 0 | 951 | -703 | -638 | 90.7% | 0 | 638 |
| ff | 1 | -25 | 272 | 262 | 96.3% | 1 | 262 |
| sf | 0 | 517 | -269 | -244 | 90.6% | 0 | 244 |
| sf | 1 | -18 | 266 | 245 | 92.3% | 1 | 245 |
| fs | 0 | 889 | -641 | -587 | 91.5% | 0 | 587 |
| fs | 1 | -25 | 273 | 271 | 99.3% | 1 | 271 |

The least margin is 244 mV for a 0 and 245 mV for a 1, both at sf, against the plan's 200 mV. A read of 1 shows a negative swing because the precharge pFET lifts `RBL` about 20 mV over `VDD` when it turns off. The command exits 1 when a least margin is under 200 mV or when any read decides against its data, whatever difference it held. `tests/test_kick.py` runs the four reads at tt and compares each one's access time and held difference at `SAE` with ngspice's own `meas` of the same run.

### Second method for the kept share

`python -m lertile.kick --hold 5f,20f,50f` runs the same reads at tt with the hold gates swapped for ideal capacitors. With C_hold / (C_hold + C_channel), each kept share of a read of 0 gives the channel capacitance the input device gives up. The run at commit 81c8602 kept 62.3%, 80.2% and 91.3%, which give 3.0, 4.9 and 4.8 fF. At 5 fF the pass device's own charge, injected as it opens, is as large as the difference lost. With 4.85 fF the formula predicts 91.2% for 50 fF, and the hold gates kept 91.4%, so they hold about 50 fF.

## Offset

The `offset` bench, `benches/offset.sp`, drives the amplifier's own `INP` and `INN` pins from ideal sources at VDD - 0.25 V plus and minus half the input difference, so that the pass devices and hold capacitances are inside. For each mismatch sample it runs a transient decision at +300 mV and at -300 mV, then 12 halvings of that bracket to 0.15 mV. Each step writes its input difference and `OUT` and `OUTB` at the end of the `SAE` pulse to `steps.txt`, and `benches/post.py offset` prints `offset_mv` through `lertile.measure.offset`. The measure refuses a sample whose outputs are not 0.9 VDD apart at any step, a sample that does not decide 1 at +300 mV and 0 at -300 mV, and a log whose steps stray from the bisection or are cut short. The offset is the input difference `INP` - `INN` at which the decision switches.

`SAE` stays high 9 ns. On the first drawing's c netlist, extracted at commit a74c807, the latch at tt resolved 10 mV in 2.1 ns, 1 mV in 2.7 ns and 0.1 mV in 3.3 ns after `SAE`, counted from that netlist's own offset, a time constant of about 0.25 ns, so the bisection's last step of 0.15 mV ends over 20 time constants after it would resolve. A tt run of the schematic at 1 mV prints its resolve time, 1.78 ns, against the pulse in `tests/test_offset_second_method.py`.

The rows `sa_offset_sigma` and `sa_offset_3sigma` are judged on the extracted amplifier, 40 mismatch samples at tt. In the whole `signoff run signoff/sram9t.toml` at commit f808b9e both were met.

| Row | Limit | Figure |
|---|---|---|
| `sa_offset_sigma` | at most 15 mV | 11.80 mV |
| `sa_offset_3sigma` | from -45 mV to 45 mV | -34.97 mV to 35.82 mV |

The mean is 0.43 mV. The extracted netlist orders its devices otherwise than the twin, so its samples draw other values, and the schematic's 40 samples gave 9.83 mV. Each sigma of 40 samples carries a standard error of about 11%. The first drawing of the layout, extracted with rc at commit a74c807, gave 7.77 mV.

![offset per sample](pictures/senseamp_offset.png)

The offset of each sample of that run, drawn by `.venv/bin/python doc/pictures/offset_histogram.py`.

The amplifier is extracted with capacitance alone, as `signoff/sram9t.toml` states, because its rc netlist with 2,833 resistors simulates about seven times slower. With no mismatch at tt the offset bench gave -0.07 mV on the c netlist and -2.71 mV on the rc netlist of the same layout, built at commit f808b9e, so the rows see the wire resistance's share of the systematic offset, about 3 mV, only through this comparison.

The offset rows were run once on the "rc" extraction, outside CI, on a scratch copy of the configuration without the amplifier's `parasitics = "c"` line: `signoff sim signoff/sram9t_rc.toml offset --corner tt --samples 40` at commit bb4b9ac, 27 minutes on two cores. The amplifier's drawing and sizes are those of the macro `sram8x8`.

| Row | Limit | Figure on "rc" |
|---|---|---|
| `sa_offset_sigma` | at most 15 mV | 11.63 mV |
| `sa_offset_3sigma` | from -45 mV to 45 mV | -37.62 mV to 32.14 mV |

The samples lay between -32.15 and 17.51 mV, and a run recorded at commit 137b80c gave the same figures to the digits it printed, 11.63 mV and -37.6 to 32.1 mV.

### Second method for the offset

The same test draws input device B 10% narrower in a copy of the twin, with no mismatch, and bisects its offset with the bench. A square-law pair offsets by half its overdrive times the width difference. The overdrive is taken as twice the input device's current over its transconductance, each integrated from `SAE` until the first latch node leaves VDD by a tenth, when regeneration takes over. In its run at commit 5ac114b the bisection gave -21.0 mV and the square law -23.0 mV at an overdrive of 460 mV, and the test holds the two within 35% and of one sign.

## Layout

![senseamp](pictures/senseamp.png)

`senseamp`, drawn by KLayout from the built GDS with `.venv/bin/python doc/pictures/render.py` after `make build`, with the implants and labels hidden.

The block is 20.50 by 23.76 um, 487.08 um2. Its matched parts stand in a column on the axis between the `INP` side on the left and the `INN` side on the right. From the top they are the latch's pFETs, an interdigitated pair in an n ring, the latch's nFETs, a split pair, the input pair, a common-centroid pair with AB over BA, and the hold gates, an interdigitated pair. Each sits in its own guard ring with a dummy finger at each end of every strip. The other devices lie in rows above the column, the `INN` half drawn once and mirrored for `INP`, with the delay inverters and the tail on the axis. `X` and `Y`, and `HP` and `HN`, rise to them in met2 channels beside the column, and `P`, `Q` and `T` rise on met3.

| Port | Layer |
|---|---|
| `INP`, `INN`, `OUT`, `OUTB`, `DOUT` | met1 |
| `SAE` | met3 |
| `VDD`, `VSS` | met2 |

The common-centroid pair wires its two devices' drains alike, each with one met1 line outside the strips and one between them, so that `P` and `Q` carry the same wiring. When `A`'s drains lay on both outer lines and `B`'s on one line between the strips (commit a74c807), `P` carried 4.66 fF against 3.72 fF on `Q`, and the extracted amplifier had an offset of 14.6 mV with no mismatch. At commit f808b9e `P` carries 4.08 fF and `Q` 4.31 fF, the difference mostly `Q`'s coupling to `T`, which moves the offset by under 0.2 mV.

In the whole sign-off run at commit f808b9e, `senseamp` passed drc, lvs (68 devices and 8 ports) and pex (68.04 fF of wiring). The matched-layout check passes on it in `test_built_block_passes_the_matched_check` of `tests/test_senseamp.py`, with each strip judged against its own ring and the input pair's centroid over its two strips. The empty room beside the input pair and the hold gates is about a fifth of the block.

## Planted fault

`tests/faults/sa_input_narrowed.patch` draws device B of the common-centroid pair with fingers 30% narrower than A's, 0.42 um against 0.6 um, in the layout and the twin. The offset bench on the patched twin, run by hand at commit a74c807 with no mismatch, moved the offset from about 0 to -80.8 mV, and every mismatch sample moves alike. Its `[[fault]]` entry is aimed at `sa_offset_3sigma`, and in the whole sign-off run at commit f808b9e the faults check found that row failed under the patch, from -122.87 mV to -54.33 mV.
