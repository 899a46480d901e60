Design review
=============

The plan was reviewed before design work by readers who had no part in it, and a second review of the plan added
two cases later. Each row gives the failing case, its severity, what the design does about it, and the run that
covers it with its figure. Figures are from the CI run named under Results in the README, on schematic netlists
with junction areas and estimated wire loads, worst over the five corners unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
REVIEW_ROWS
