Results
=======

CI stage times
--------------

We hold every CI stage to the budget that the Asdec architecture plan gives it
for a 2-core machine, and ``.ci/run`` prints each stage's wall time. The times
below come from one ``.ci/run`` of commit 85c6962 on a clean clone with an empty
HOME, pinned to two cores with ``taskset -c 0,1`` on an 8-core machine. The
whole run took 56 s and passed.

.. list-table::
   :header-rows: 1

   * - Stage in the plan
     - Budget
     - Stages of ``.ci/run``
     - Measured
   * - Install, unit tests
     - 3 min
     - install, unit-tests
     - 14 s
   * - Build and extract the cells, tiles and arrays
     - 4 min
     - build, extract-count
     - 2 s
   * - Liberty of 12 slices at 2 corners
     - 16 min
     - not built
     -
   * - ``signoff run signoff/asdec.toml``
     - 10 min
     - validate, signoff-asdec
     - 21 s
   * - ``signoff run signoff/arrays.toml``
     - 12 min
     - signoff-arrays
     - 18 s
   * - Die build and ``signoff run signoff/die.toml``
     - 12 min
     - not built
     -

The run holds two slices (asdec_dec2to4_cmos and asdec_dec2to4_lp), their six
tiles and the planted A/B swap. The signoff stages cover DRC, LVS, extraction,
the LEF checks and the fault, and no simulation yet, so these times say
nothing about the characterisation budget. Each stage's time is measured again
as its parts land.

Pinning to two cores limits the processes to two cores but not to a 2-core
machine's memory or disk. We did not look at how many workers ``signoff``
starts under the pinning.
