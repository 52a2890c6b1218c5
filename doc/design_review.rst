mimcol design review table
==========================

One short row per finding: the plan's review (DR1-DR9), its second review (R2-1, R2-2), the review
of the whole column at typical (R3-1 to R3-14) and the finds made while closing that review (P-).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it with its figure. Figures name their run and say whether they come from the
schematic (kit transistors, computed junction areas, estimated wire loads), the extracted layout
(ota1 and sc1, capacitance only) or the model. @@RUN@@

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 27 30

   * - id
     - failing case
     - severity
     - fix, or why none
     - test or run (figure)
@@ROWS@@
