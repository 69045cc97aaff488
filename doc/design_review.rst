Design review
=============

The plan's own review, findings DR1 to DR10, is not entered here yet. It is an open item, ``lertile:doc:design_review``.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each was checked against the design as it stands with the shortest simulation that could show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 50

   * - Case
     - Finding
     - Status
     - Covered by
   * - 1
     - The kicked reference falls to the level where unselected cells hold ``RBL``, so a 0 can read as 1.
     - Not built yet
     - Input isolation at ``SAE`` is the sense amplifier's rule (its description, Design rules). Open under ``sram9t:spec:sa_offset*`` and ``lertile:bench:read_margin``.
   * - 2
     - The margin for a 1 is measured with data that helps it, and no row holds either margin.
     - Not built yet
     - Both margins with the other seven cells all on and all off, the lesser reported and failing under 200 mV at any corner (the sense amplifier's description, Read margin). Open under ``lertile:bench:read_margin``.
   * - 3
     - ``DOUT`` falls to 0 when ``SAE`` falls, where a user expects it to hold.
     - Not built yet
     - A set-reset latch after each amplifier, and ``DOUT`` sampled again after ``SAE`` falls (the sense amplifier's and the array's descriptions). Open under ``sram9t:spec:pattern*`` and ``lertile:view:verilog``.
   * - 4
     - Lowering ``WE`` before ``WL`` leaves ``WL`` high with both bit lines at VDD, and no row or sizing limit covers it.
     - Fixed in the cell, open in the write bench and sizing
     - The ``disturb`` bench and the project's rows ``wl_disturb_margin`` (five corners) and ``wl_disturb_margin_mc`` (40 samples at tt). At the present sizes (CR 1.31) the low node sits at 0.22 to 0.29 V against thresholds of 0.76 to 0.93 V, a margin of at least 532 mV, and 473 mV at mean minus three sigma. The case's concern for the write bench held: in that bias the low node is 0.14 to 0.15 VDD, so a start check of 0.9 VDD rejects it. That check is written with the write bench, open under ``sram9t:spec:write_trip*``, and the disturb rows enter the sizing constraints under ``lertile:sizing:bitcell9t``. The order of ``WE`` and ``WL`` is stated in the array's description.
   * - 5
     - The pattern cannot detect swapped columns or a read of the wrong row.
     - Not built yet
     - Words 0x33 and 0x0F added, complementary words in rows 0 and 7 before either is read, and the Verilog model run over all eight rows (the array's description, Pattern bench). Open under ``sram9t:spec:pattern*`` and ``lertile:view:verilog``.
