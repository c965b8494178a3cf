Design review
=============

The plan was reviewed before any circuit was drawn by readers who had only the specification and the
plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner,
the trim procedure step by step, the CPU time of the longest run) and reported only faults they could show
with numbers. The plan was fixed after the review and no requirement was eased. The table keeps each
finding with the row, bench or test that covers it, and states what has run so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
FINDINGS
