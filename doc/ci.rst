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
   * - ``signoff run signoff/primitives.toml``, 32 finger arrays (DRC, LVS, extraction, LEF), first landing
     - 6 s
     - 13 s
   * - the same run with 70 cells (48 finger arrays, 16 guard rings and 6 arrays in rings) and the ``ring_edge_deleted`` fault, which rebuilds the project in signoff's copy
     - 24 s
     - 37 s
   * - ``wairn check`` on the 70 cells, timed on its own after a build
     - 0.2 s
     - 0.1 s
   * - the whole of ``.ci/run``, cargo build from source included, 32 cells
     - 20 s
     - 57 s
   * - the whole of ``.ci/run``, cargo build from source included, 70 cells
     - 42 s
     - 82 s
   * - ``signoff run signoff/primitives.toml`` with 210 cells (the 70 above, 38 pairs and 102 mirrors), the mirror bench at three corners and the ``ring_edge_deleted`` and ``pair_rows_abab`` faults, run alone
     - 45 s
     - not run
   * - the same run inside ``.ci/run``, beside ``make balance`` and the unit tests
     - 85 s
     - 175 s
   * - ``make balance`` on the 38 pairs and 102 mirrors, extraction included, run alone
     - 90 s
     - not run
   * - the whole of ``.ci/run``, cargo build from source included, 210 cells
     - 130 s
     - 528 s
   * - ``signoff run signoff/primitives.toml`` with 235 cells (the 210 above, 23 finger arrays at the ends of the ranges and for each way of drawing the tap, and 2 arrays of 20 um fingers in rings), inside ``.ci/run``
     - 178 s
     - 270 s
   * - the whole of ``.ci/run``, cargo build from source included, 235 cells
     - 193 s
     - 552 s
   * - ``signoff run signoff/primitives.toml`` with 250 cells (the 235 above and 15 MIM arrays) and the mim bench at three corners, inside ``.ci/run``
     - 209 s
     - 353 s
   * - the whole of ``.ci/run``, cargo build from source included, 250 cells
     - 224 s
     - 696 s
   * - ``signoff run signoff/primitives.toml`` with 316 cells (the 250 above, 60 standard-threshold primitives and 6 sizes of ``ota_ref`` with wire resistance) and the ``ota_ref_ring_edge_deleted`` fault, inside ``.ci/run``
     - 503 s
     - 742 s
   * - the whole of ``.ci/run``, cargo build from source included, 316 cells
     - 528 s
     - 1189 s
   * - ``make reference``, the extraction of ``ota_ref`` and seven ngspice runs, run alone on 6 cores
     - 10 s
     - not run
   * - the tests of ``wairn reference`` (``tests/reference_command.rs``), inside ``.ci/run``
     - 9 s
     - 13 s
   * - ``signoff run signoff/primitives.toml`` with the same 316 cells, inside ``.ci/run`` beside ``make reference``
     - 466 s
     - 623 s
   * - the whole of ``.ci/run``, cargo build from source included, with ``make reference``
     - 489 s
     - 863 s
   * - ``make fit``, the 90 ngspice runs of the noise fit and the comparison with the committed file, run alone
     - 36 s
     - 117 s
   * - the tests of ``wairn fit`` (``tests/fit_command.rs``), inside ``.ci/run``
     - 0.8 s
     - 1.9 s
   * - ``signoff run signoff/primitives.toml`` with the same 316 cells, inside ``.ci/run`` beside ``make fit``
     - 508 s
     - 547 s
   * - the whole of ``.ci/run``, cargo build from source included, with ``make fit``
     - 528 s
     - 1112 s
   * - ``make table``, the ten ngspice runs of the operating-point tables and the comparison with the committed file, run alone
     - 11 s
     - 29 s
   * - ``make size``, the search over 448,000 candidates, the ngspice runs of the 8 simulated candidates and the comparison with the committed files, run alone
     - 58 s
     - 84 s
   * - the tests of ``wairn table`` and ``wairn size`` (``tests/table_command.rs`` and ``tests/size_command.rs``), inside ``.ci/run``
     - 10 s and 22 s
     - 10 s and 30 s
   * - ``signoff run signoff/primitives.toml`` with the same 316 cells, inside ``.ci/run`` beside ``make table`` and ``make size``
     - 549 s
     - 476 s
   * - the whole of ``.ci/run``, cargo build from source included, with ``make table`` and ``make size``
     - 588 s
     - 1653 s
   * - ``signoff run signoff/ota_ln.toml``, first landing: ``ota_ln`` with wire resistance, five benches at the eleven corners, 40 offset samples and three faults, inside ``.ci/run``
     - 135 s
     - 125 s
   * - ``signoff run signoff/primitives.toml`` with the same 316 cells, its faults rebuilding only the views they read, inside ``.ci/run`` beside the ``ota_ln`` run
     - 648 s
     - 600 s
   * - the sum of the sign-off configurations, against the 3600 s of the limit
     - 783 s
     - 725 s
   * - the whole of ``.ci/run``, cargo build from source included, with both configurations
     - 693 s
     - 1802 s
   * - ``signoff run signoff/primitives.toml`` with 357 cells (the 316 above, 16 pairs with their dummies on their own diffusion and 25 more sizes of ``ota_ref``), inside ``.ci/run`` beside the ``ota_ln`` run and ``make balance`` on 31 blocks
     - 681 s
     - 889 s
   * - ``signoff run signoff/ota_ln.toml`` with the tail of 7/0.35, in the same run
     - 101 s
     - 110 s
   * - the sum of the sign-off configurations with 357 cells, against the 3600 s of the limit
     - 782 s
     - 999 s
   * - the whole of ``.ci/run``, cargo build from source included, with 357 cells
     - 775 s
     - 2019 s
   * - ``signoff run signoff/ota_ln.toml`` with five faults, the ring-edge and ABAB generator faults among them, inside ``.ci/run`` beside the primitives run, ``make balance`` and ``make test-drain-capacitance``
     - 206 s
     - 203 s
   * - ``signoff run signoff/primitives.toml`` with the same 357 cells, in the same run
     - 617 s
     - 680 s
   * - the sum of the sign-off configurations with five faults on ``ota_ln``, against the 3600 s of the limit
     - 823 s
     - 883 s
   * - the whole of ``.ci/run``, cargo build from source included, with five faults on ``ota_ln``
     - 717 s
     - 1743 s

The 38 cells that the native device and the guard rings brought, with the fault, added 18 s to the sign-off run on 8 cores and 24 s on 2 cores. The checks of a run overlap. In the 70-cell run DRC took 16 s, LVS 7 s, extraction 8 s and the fault 8 s on 8 cores, and 23 s, 24 s, 27 s and 9 s on 2 cores.

The pairs, the mirrors and their benches took the whole of ``.ci/run`` from 42 s to 130 s on 8 cores and from 82 s to 528 s on 2 cores. Most of the rise is ``make balance``, whose 140 ngspice runs each spend about 4.5 s reading the kit's model library, and the balance tests, which run ngspice 12 times. ``make check`` runs them beside the sign-off run, which slows it.

The 25 cells of the range ends and the wide taps took the whole of ``.ci/run`` from 130 s to 193 s on 8 cores and from 528 s to 552 s on 2 cores. Most of the rise is DRC, which took 166 s of the sign-off run on 8 cores and 229 s on 2 cores, because Magic checks all the cells of a run in one flat layout on one thread. The largest LVT arrays that the parameter check accepts (W and L of 100 um, 64 fingers and 4 dummies, about 0.75 mm2 each) are not in the sweep. Both passed DRC and LVS in a sign-off run of their own outside CI, whose DRC took 2394 s.

The 15 MIM arrays and their bench took the whole of ``.ci/run`` from 193 s to 224 s on 8 cores and from 552 s to 696 s on 2 cores. DRC took 196 s of the sign-off run on 8 cores and 300 s on 2 cores. In a sign-off run outside CI on 8 cores, DRC took 158 s, and the spec check, which runs the mim and mirror benches at three corners, took 26 s. ``benches/test_mim.sh`` runs ngspice on the stand-ins and once on the schematics of all 15 arrays.

The 60 standard-threshold primitives and the 6 blocks took the whole of ``.ci/run`` from 224 s to 528 s on 8 cores and from 696 s to 1189 s on 2 cores. Most of the rise is DRC, which took 466 s of the sign-off run on 8 cores and 626 s on 2 cores, against 196 s and 300 s before. Magic checks all the cells of a run as one flat layout on one thread, and the new cells include the largest block (``ota_ref_w10p00_l4p00``, 6052 um2) and standard-threshold arrays of 100 um fingers and of 64 fingers. In a sign-off run outside CI on 8 cores, DRC took 366 s and 395 s. ``make balance`` now measures 172 pairs and mirrors.

``wairn reference`` adds seven ngspice runs of about 5 s each to ``make check``, and its tests run ngspice three times on the lesson's deck. The whole of ``.ci/run`` still ran faster than the run before it, because DRC, which sets the time of the sign-off run, varies by more than the comparison adds. It took 417 s and 441 s on 8 cores in the last two runs, with the same cells.

``make fit`` adds 90 ngspice runs of about 3.3 s each to ``make check``, as many at once as there are cores. The whole of ``.ci/run`` with it took 528 s on 8 cores (commit da7fc8e) and 1112 s held to 2 cores (commit 77fe992, whose change moves no figure). The last runs before the noise fit took 433 s on 8 cores (commit bb53cd1) and 863 s on 2 cores (commit eb4da1a).

``make table`` adds ten ngspice runs to ``make check``, and ``make size`` a search of about 9 s on 8 cores and the candidates it simulates (8 in the committed sizing, at most 12), each in up to 7 runs. A candidate that misses a row at the hot crossing stops after its first 2 runs, which took ``make size`` on 2 cores from 190 s (commit 6604746) to 84 s. The whole of ``.ci/run`` took 588 s on 8 cores and 1653 s held to 2 cores (commit 4cb0b79, whose next change touches this file alone). The commit before the operating-point tables (3503439), run again on 2 cores on the same day, took 1444 s, against the 1112 s recorded above for it, so the tables and the sizing add about 210 s on 2 cores. That leaves about 1950 s of the 60 minutes for the ``ota_ln`` and ``opamp_ab`` configurations.

The ``ota_ln`` configuration runs beside the primitives run, so the whole of ``.ci/run`` gains less than its own time. Held to 2 cores (commit 69b1724) the ``ota_ln`` run took 125 s, of which its three faults took 64 s and the specification's runs 60 s, and the whole of ``.ci/run`` took 1802 s, 149 s more than the run before it. Its faults rebuild only the binary and the views of ``ota_ln``, and the primitives faults only the ring sweep, the pair sweep or ``ota_ref``, where two of them rebuilt every cell before. That leaves about 1800 s of the 60 minutes for ``opamp_ab``. On 8 cores (commit e698cae, whose later changes touch documents alone) the two runs took 135 s and 648 s and the whole of ``.ci/run`` 693 s. The ``ota_ln`` run takes about as long on 8 cores as on 2 because it shares them with the primitives run, ``make balance`` and the bench tests.

The 41 cells that the jogs and the pair's own-diffusion dummies brought bring DRC to 642 s of the primitives run inside ``.ci/run`` on 8 cores, where Magic checks every cell in one flat layout on one thread beside the other jobs. ``make balance`` now also extracts and measures the 31 blocks, and ``make reference`` and ``make test-dummy-cost`` extract into folders of their own, because two extractions of one cell in one folder stop signoff.

The ring-edge and ABAB faults of ``ota_ln`` patch Rust source, so each recompiles the crate in signoff's copy before it redraws the block, and the faults of the ``ota_ln`` run took 164 s on 8 cores and 144 s on 2, where its three faults took 64 s on 2 cores at commit 69b1724. Both runs are of commit c7e24ff, whose later changes touch documents alone. Held to 2 cores the whole of ``.ci/run`` took 1743 s, which leaves about 1850 s of the 60 minutes for ``opamp_ab``.
