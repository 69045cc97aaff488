# senseamp

Not built yet. This page holds the rules that the sense amplifier's design must follow, taken from the plan and from the second review of the plan. Its open items are `sram9t:spec:sa_offset*` and `lertile:bench:read_margin` in `signoff/pending`.

## Design rules

The amplifier is a latch-type voltage sense amplifier: an nFET input pair on a clocked tail, a cross-coupled inverter pair as the latch, pFET reset devices on both latch nodes, and output inverters. The input pair and the latch's cross-coupled pairs are drawn as matched pairs with dummy fingers and a guard ring.

Both inputs are isolated from `RBL` and from the reference when `SAE` rises, each left on an equal hold capacitor. A matched reference capacitance alone does not cure the kick. The reference node follows the kick down to about 1.0 V at tt, while the seven unselected cells of the column pull a kicked `RBL` back up from their `RWL` at VDD, so the difference for a 0 can vanish or reverse. The isolation is shown in a schematic with the seven-cell pattern before layout.

Each amplifier is followed by a set-reset latch, so that `DOUT` holds the last word read while `SAE` is low. Without it the reset devices drive both outputs to 0 when `SAE` falls, and a user who registers `DOUT` after `SAE` falls reads zeros.

## Read margin

The margins for a 0 and for a 1 are measured with the other seven cells of the column all holding the data that turns their read devices on, and again all holding the data that turns them off. The lesser of each is reported, and the build fails when either is under the budget's 200 mV at any corner.
