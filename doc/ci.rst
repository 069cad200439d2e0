CI
==

``.ci/run`` installs what it needs, runs ``make`` and ``make check`` and then ``.ci/verdicts``, which fails unless every sign-off configuration's output in ``build/logs`` ends in SIGNOFF PASS or SIGNOFF OPEN and has a duration. The configurations run as concurrent make jobs. CI must end within 60 minutes.

Measured times
--------------

The first landing of each configuration records its time here. The figures come from ``.ci/run`` on a clean clone with an empty HOME, once with the machine's 8 cores and once held to 2 cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Item
     - 8 cores
     - 2 cores
   * - ``signoff run signoff/primitives.toml``, 32 finger arrays (DRC, LVS, extraction, LEF)
     - 6 s
     - 13 s
   * - the whole of ``.ci/run``, cargo build from source included
     - 20 s
     - 57 s
