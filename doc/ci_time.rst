CI wall time
============

Wall time of `.ci/run` on a clean clone with an empty HOME, on the 8-core machine. The lane bench at
the three corners runs in parallel under signoff and is the longest step.

.. list-table::
   :header-rows: 1

   * - Landing
     - make test
     - signoff run
     - Whole CI
     - Verdict
   * - first lane at every corner (schematic)
     - 637 s (187 tests, 6 workers)
     - 1840 s
     - 2534 s
     - SIGNOFF OPEN, 5 of 29 rows met
