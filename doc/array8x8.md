# array8x8

Not built yet. This page holds the rules that the array, its benches and its behavioural model must follow, taken from the plan and from the second review of the plan. Its open items are `sram9t:spec:rbl_swing*`, `sram9t:spec:pattern*` and `lertile:view:verilog` in `signoff/pending`.

## Timing of a write

`WL` may be high only while `WE` is high and `DIN` is stable. If the write drivers release the bit lines first, both return to VDD with `WL` still high. The cell keeps its state in that bias, which the bitcell's `wl_disturb_margin` rows measure, but the behavioural model flags the order as an error.

## Pattern bench

The words written are 0x00, 0xFF, 0x55, 0xAA, 0x33 and 0x0F, so that every pair of columns differs in some word and swapped columns read back wrong. Rows 0 and 7 are written with complementary words before either is read, so a read of the wrong row shows. `DOUT` is sampled while `SAE` is high and again after `SAE` falls. The behavioural Verilog is run over all eight rows with distinct words.
