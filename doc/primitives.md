# Primitives

This page describes the guard ring, the interdigitated pair, the common-centroid pair, the current mirror, the split pair and the matched-layout check, which judges every built block that holds them.

Each primitive has a sample cell in the sign-off configuration. The sample cells passed drc, lvs and pex in the whole `signoff run signoff/sram9t.toml` that `make` ran in `.ci/run` on a clean clone at commit ef63e88, and the matched-layout check passed on all four in its tests. The later commits of this step change no drawing, and their built GDS compares equal to that run's in KLayout's LayoutDiff. Respreading the guard ring's side contacts, centring the pairs' source pads on their strips and wiring the common-centroid pair's drains alike changed the drawings after that, and the sample cells passed drc, lvs and pex again in the whole `signoff run signoff/sram9t.toml` at commit f808b9e.

## Guard ring

`lertile.primitives.guard_ring(canvas, kind, x1, y1, x2, y2)` draws a closed ring of tap whose inner edge is the box from (x1, y1) to (x2, y2). It returns the ring's facts, which the matched-layout check reads.

| Parameter | Meaning |
|---|---|
| `kind` | `"p"`, p+ tap in the substrate, or `"n"`, n+ tap in an n-well that covers the ring and the box |
| `x1`, `y1`, `x2`, `y2` | the inner edge, in um, at least one contact wide and high |

The ring is 0.41 um wide, a contact with licon.7 on both sides. The bottom and top sides run the full width and hold the corners, and the left and right sides run between them. Each side has a line of contacts along its middle. Those of the bottom and top sides are spread as in every tap strip of the library. Those of the left and right sides are spread evenly, at least a pitch apart, from a pitch past the corner contact below to a pitch short of the one above, so that no stretch round a corner runs more than two pitches without a contact. One li line along the middle of all four sides joins them, so the ring is contacted all round. The implant of its kind encloses the tap by 0.125 um, and an n ring's n-well encloses it by difftap.10.

The ring has no twin of its own. It is the body connection of the devices inside it, and the block that draws it labels its li with the body net.

| Fact | Meaning |
|---|---|
| `kind` | `"p"` or `"n"` |
| `inner` | the inner box |
| `outer` | the outer box of the tap |

The caller keeps its devices clear of the ring. The sample keeps 0.4 um, which covers difftap.3 between diffusion and tap with both implants' enclosures, licon.9 from the gate's poly contact to a p+ tap, and li.3 between the li lines.

### Sample cell

`sample_guard_ring` holds an nfet inside a p+ ring on `VSS` and, 1.5 um to the right, a pfet inside an n+ ring and n-well on `VDD`. Both devices are 0.84/0.15, with the gate contacted over the diffusion.

| Port | Layer | Net |
|---|---|---|
| `D`, `G`, `S` | li | the nfet's drain, gate and source |
| `VSS` | li | the p+ ring, the nfet's body |
| `PD`, `PG`, `PS` | li | the pfet's drain, gate and source |
| `VDD` | li | the n+ ring, the pfet's body |

Its twin is the two devices, `n0` with its body on `VSS` and `p0` with its body on `VDD`.

![sample_guard_ring](pictures/sample_guard_ring.png)

`sample_guard_ring`, drawn by KLayout from the built GDS with `.venv/bin/python doc/pictures/render.py` after `make build`, with the implants and labels hidden.

## Interdigitated pair

`lertile.primitives.interdigitated_pair(kind, w, l, units=2, name)` lays two devices A and B of one type in one strip of diffusion, finger by finger, between a dummy finger at each end, inside a guard ring of the body's tap.

| Parameter | Meaning |
|---|---|
| `kind` | `"nfet"` in a p+ ring on `VSS`, or `"pfet"` in an n+ ring and n-well on `VDD` |
| `w`, `l` | the width and length of every finger, dummies included, in um |
| `units` | the number of two-finger units of A and B together, even and at least 2 |

A unit is two fingers of one device about its drain, and the units alternate A, B, A, B. The sources lie between the units, so each source node is shared by an A finger and a B finger, and A and B see the same gradient along the strip. The strip runs body, left dummy, source, A, drain of A, A, source, B, drain of B, B, source and so on, then the right dummy and body. Each dummy is a device of the same size whose gate and outer node are on the body net and whose inner node is the shared source, so it is off and gives the end fingers the same neighbours as the inner ones.

A's gates run up to a poly bar above the strip and B's down to a bar below it, each bar 0.21 um (poly.2) past the other device's end caps, with one poly contact in its middle. The drains of A join on a met1 line above the strip and those of B on a met1 line below it, and the sources join on a met2 line along the strip. The dummies' gates and the body nodes at the strip's ends join the ring on li.

| Port | Layer | Net |
|---|---|---|
| `GA`, `GB` | li | the gates of A and of B, at their bars' contacts |
| `DA`, `DB` | met1 | the drains of A and of B |
| `S` | met2 | the shared source |
| `VSS` or `VDD` | li | the ring, the body of every finger |

The twin holds every finger as a device, `dummy_left`, `a0`, `a1`, `b0`, `b1`, `a2` and so on, and `dummy_right`, in the order of the strip. Its facts give the ring and the strip's box, which the matched-layout check reads.

### Sample cell

`sample_interdigitated_pair` is an nfet pair of 0.5 um fingers 1.0 um wide in four units, so A and B have four fingers each, between two dummies.

![sample_interdigitated_pair](pictures/sample_interdigitated_pair.png)

`sample_interdigitated_pair`, drawn like the guard ring's picture.

## Common-centroid pair

`lertile.primitives.common_centroid_pair(kind, w, l, patterns=("ABBA", "BAAB"), name)` lays devices A and B in two strips of diffusion, the first pattern's units in the top strip over the second's in the bottom strip, each strip between two dummy fingers, inside one guard ring of the body's tap. The parameters `kind`, `w` and `l` are those of the interdigitated pair. A unit is again two fingers of one device about its drain, with the sources shared between units.

With ABBA over BAAB, A and B each hold two units in each strip and stand mirror-symmetric in both directions, so their centroids coincide and a gradient across the pair in either direction shifts both alike. Both strips must be of one length and hold units of both devices, since each strip's bars carry the contacts of A and of B.

The top strip's A gates reach a poly bar above it and the bottom strip's A gates a bar below it. The B gates of both strips reach one bar between the strips. Each dummy reaches the side whose bar does not serve the unit beside it, and is contacted there and tied to the ring on li. The A bars are contacted at their left ends and meet on met2 down the left side, and each strip's sources lie on a met2 line along it, joined down the right side.

Each strip's drains of A lie on a met1 line above it and its drains of B on a met1 line below it. A's lines run from the strips' left end to A's drains and meet on a met1 line down the left side, and B's run from B's drains to the right end and meet on a met1 line down the right side. Each device thus has one drain line outside the strips and one between them. With ABBA over BAAB, and with the sense amplifier's AB over BA, the drain wiring of A and of B has the same area and perimeter of met1, and with ABBA over BAAB it is the same shape turned through half a turn. In the sense amplifier the input pair's drains are the latch's sources, which must carry equal capacitance. An earlier drawing put B's drains on a single line over the shared bar, which left A's drain with about 0.9 fF more extracted capacitance and the amplifier with an offset of about 15 mV. The shared bar lies as far from each strip as an outer bar, so that a contact on it can carry met1 and a via between the two drain lines beside it.

| Port | Layer | Net |
|---|---|---|
| `GA` | li | the gates of A, at the top bar's contact at its left end |
| `GB` | li | the gates of B, at the shared bar's contact |
| `DA`, `DB` | met1 | the drains of A and of B, at the top of each device's join |
| `S` | met2 | the shared source |
| `VSS` or `VDD` | li | the ring, the body of every finger |

The twin holds every finger, the top strip's first, with the dummies named by their strip (`top_dummy_left`) and the fingers of each device numbered across both strips. The facts give the ring, both strips' boxes and the nets of A and B, which the check reads.

### Sample cell

`sample_common_centroid_pair` is an nfet pair of 0.5 um fingers 1.0 um wide, ABBA over BAAB, so A and B have eight fingers each. It passed drc, lvs and pex with the drain wiring described above in the whole `signoff run signoff/sram9t.toml` at commit f808b9e.

![sample_common_centroid_pair](pictures/sample_common_centroid_pair.png)

`sample_common_centroid_pair`, drawn like the other pictures.

## Current mirror

`lertile.primitives.current_mirror(kind, w, l, units=2, name)` is the interdigitated pair with A as the reference, diode-connected, and B as the output on the reference's gate. Its parameters are the pair's. The strip, the dummies, the ring and the drain and source lines are drawn as in the pair, with both bars moved out far enough that their contacts can carry met1 and a via clear of the drain lines. A's bar contact joins the reference's drain line with a met1 stub from above. B's bar contact goes on met2 to the right, past the end of the sources' met2 line, up to the reference's drain line, which runs on to the strip's right end to meet it.

| Port | Layer | Net |
|---|---|---|
| `REF` | met1 | the reference's drain and both devices' gates |
| `OUT` | met1 | the output's drain |
| `S` | met2 | the shared source |
| `VSS` or `VDD` | li | the ring, the body of every finger |

The twin holds the pair's fingers with A's drain and gate on `REF` and B's drain on `OUT` and gate on `REF`. The output current is the reference current times B's fingers over A's, one to one here.

### Sample cell

`sample_current_mirror` is an nfet mirror of 0.5 um fingers 1.0 um wide in four units, reference and output with four fingers each.

![sample_current_mirror](pictures/sample_current_mirror.png)

`sample_current_mirror`, drawn like the other pictures.

## Split pair

`lertile.primitives.split_pair(kind, w, l, pattern="ABBA", name)` lays devices A and B with sources of their own in one strip of diffusion, in units of two fingers about a drain in the pattern's order, with a dummy finger at each end and an isolating dummy finger wherever the device changes, inside a guard ring of the body's tap. The sense amplifier's latch nFETs are one, since each has its own source.

| Parameter | Meaning |
|---|---|
| `kind`, `w`, `l` | as for the interdigitated pair |
| `pattern` | the order of the units, a string of A and B that holds both |

A unit's outer nodes are its device's sources, so units of one device side by side share a source, and where the device changes an isolating dummy stands between A's source and B's. Every dummy is a device of the same size with its gate on the body net, so it is off. A's gates reach a poly bar above the strip and B's a bar below it. Each dummy's gate reaches a poly contact just over the strip, under A's bar, and one li line along the strip joins those contacts to both sides of the ring, so that any pattern can be drawn. The drains of A join on a met1 line above the strip and those of B on one below it. A's sources rise on met2 to a line over A's drain line and B's fall to a line under B's.

| Port | Layer | Net |
|---|---|---|
| `GA`, `GB` | li | the gates of A and of B, at their bars' contacts |
| `DA`, `DB` | met1 | the drains of A and of B |
| `SA`, `SB` | met2 | the sources of A and of B |
| `VSS` or `VDD` | li | the ring, the body of every finger |

The twin holds every finger, `dummy_left`, `a0`, `a1`, `isolate0`, `b0` and so on, and `dummy_right`, in the order of the strip. The facts give the ring, the strip's box and the pattern. The split pair has no sample cell. The sense amplifier places it, and `tests/test_senseamp.py` checks its fingers against the pattern and finds every dummy's gate on its ring.

## Matched-layout check

`lertile.checks.matched` reads a built GDS and the block's facts. For each guard ring it fails the block when:

- the tap does not close round the inner box, so that the space holding the box's centre reaches the ring's outer edge;
- a contact on the ring has no li over it;
- a stretch of the ring's middle line longer than 0.68 um, two contact pitches, holds no contact under li.

For each matched strip that the facts name it finds the gates, the poly over the diffusion inside the strip's box, and follows each through its contacts, li and the metals up to met2, with diffusion left out. Each strip is judged against the ring that its `ring` index names, or the first ring when it names none, so that a block with several matched parts judges each part inside its own ring. It fails the block when the strip's box is not inside that ring's inner box, when the leftmost or the rightmost gate does not reach the ring, which is a missing dummy at that end, when every gate reaches the ring, or when the strip holds fewer than three gates. A `ring` index that names no ring of the facts stops the check.

For a common-centroid pair it finds the gates of each device by the net that its label names, followed from the gate through the contacts and metals up to met2, and fails the block when the area-weighted centroids of A's and B's gates lie more than the 0.005 um grid apart in either direction, or when a device has no gate. A `centroid` at the top of the facts spans every strip. In a block with several parts each strip names its `part`, and a centroid given under `parts` for a part spans only that part's strips, its faults named with the part; a part that names a centroid and has no strip stops the check.

A ring drawn by the primitive has a contact every 0.34 um along its bottom and top sides, and no more than 0.68 um apart along its left and right sides and round its corners. A missing or unreadable GDS, a missing cell, or facts that name no ring fail the check as well. `python -m lertile.checks.matched` runs it on every built block whose facts hold a ring, and `tests/test_matched.py` runs it in `make test`.

The planted cases are patches in `tests/faults/`, each applied by the tests to a copy of the sources.

| Case | Patch | Fails as |
|---|---|---|
| a gap in the ring | `guard_ring_gap.patch`, 0.3 um of the right side's tap left out | the tap is not closed |
| one side without contacts | `guard_ring_side_uncontacted.patch`, the left side's contacts left out | a stretch of about 2 um without a contact |
| left dummy removed | `dummy_left_removed.patch`, the left dummy and its ties left out of the pair | no dummy finger at the left end |
| right dummy removed | `dummy_right_removed.patch`, the same at the right end | no dummy finger at the right end |
| A and B swapped in one column | `centroid_column_swapped.patch`, the strips drawn BBBA over AAAB | the centroids 0.975 um apart in y |

In every planted case the twin follows the drawing, so LVS is not expected to find it. The dummy and centroid cases were not run through LVS.

