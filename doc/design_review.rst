Design review
=============

This table follows each finding of the design review of the wairn plan, the cases of the second review of the plan, the later findings and the fourth review, on the sizing of ``ota_ln``, to the part of the project that answers it. A finding whose part is not built yet names the part and the test or run that will cover it, and its part stays in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - An array with an odd finger count ends on a drain strip. A dummy tied to the rail there is an extra, unshorted device, or shorts the drain to the rail, and LVS fails. Pair rows end on the tail and fail the same way.
     - high
     - Each end dummy of the finger array and the pair, and each dummy at a source end of the mirror, takes the net of the strip it shares, on gate, source and drain, so it is a shorted device that LVS drops. The dummies at a drain end of the mirror lie on a diffusion of their own with every terminal on the source. The schematics have no dummies.
     - LVS of the 99 finger arrays, the 50 pairs (1 to 8 fingers of each device in each row, odd and even) and the mirror sweep in ``signoff run signoff/primitives.toml``, and the unit tests ``odd_row_ends_on_a_drain_and_its_dummy_follows_it`` (finger array) and ``centroids_coincide_and_dummies_balance`` (pair).
   * - R2
     - With one finger per device per row, a second row that is the mirrored image with A and B exchanged repeats the first, so the A and B centroids are a gate pitch apart and a clean pair looks like the planted ABAB fault.
     - high
     - The first row runs in twos from tail to tail at an even count of fingers per device (AABB, AABBAABB) and from A's drain to B's at an odd count (AB, ABBAAB). The second row is the first turned by 180 degrees about the centre of the cell, each finger keeping its device (AB over BA, AABB over BBAA, ABBAAB over BAABBA).
     - The checker's unit tests ``one_finger_per_device_per_row_passes``, ``three_fingers_per_device_per_row_pass`` and ``checkerboard_passes_and_two_abab_rows_fail`` in ``src/check/centroid.rs``, the pair's unit tests ``rows_run_in_twos_and_never_abba`` and ``centroids_coincide_and_dummies_balance`` in ``src/prim/pair.rs``, and ``make check-geometry``, which runs the checker on all 50 swept pairs in CI.
   * - R3
     - A floating class-AB control with two PMOS source-gate voltages and a saturation voltage in series needs more than the supply at sf_1v14 and ss_1v14. A native device in an LVT translinear loop moves the quiescent current by over 30% between sf and fs.
     - high, release 0.3
     - The output stage will use at most one gate-source voltage and one saturation voltage in series on each side, never mixes native and LVT devices in one loop, and is budgeted by hand at sf_1v14 and ss_1v14 before layout.
     - The class-AB amplifier (not built): its hand budget table and an op run of its schematic at sf_1v14 and ss_1v14.
   * - R4
     - A failing unit test, or a sign-off run that is killed before its verdict, lands because CI only looked for the words FAIL or ERROR.
     - medium
     - ``.ci/run`` runs under errexit and pipefail, runs each configuration whole through ``make check`` and fails on any non-zero exit. ``.ci/verdicts`` then fails unless every configuration's output ends in SIGNOFF PASS or SIGNOFF OPEN and has a duration.
     - ``.ci/run`` as committed, and ``tests/ci_verdicts.rs`` (FAIL, ERROR and PARTIAL verdicts, a cut-off or empty output, a verdict followed by another line, a missing duration, a failed run first and last).
   * - R5
     - The hot crossing was not defined, and at fs, 1.14 V and high temperature the 1 MHz noise and the gain of the low-noise OTA come close to their rows.
     - medium
     - The crossings are those of the plan. ``wairn size ota_ln`` holds the 1 MHz row at 23.75 nV/rtHz and the gain at 40.5 dB at the hot crossing, and simulates every point it walks at the six crossings.
     - The simulated columns of the crossings in ``doc/sizing.md``, which ``make size`` writes again in CI, where the point written reads 23.66 nV/rtHz and 40.80 dB at fs, 1.14 V and 100 C. ``make crossings`` and ``doc/crossings.md``, for the benches of the signed-off block, are not built.
   * - R6
     - The mirror pole of the low-noise OTA sits below three times its unity-gain frequency, so a sizing code that demands that spacing finds no load that also meets gain and offset.
     - medium
     - The OTA's own unity-gain frequency is judged by simulation. The sizing code predicts it with the mirror's pole and zero rather than demanding the spacing. The three-times rule will apply to the loop that the OTA works in.
     - The sizing code's predicted unity-gain frequency against the simulated one at tt_1v20 and fs_1v14 (-6.4% and -4.4% in ``doc/sizing.md``), held within 10% by the test ``predictions_hold_against_a_simulation_of_the_written_point`` in ``tests/size_command.rs``. The ac bench of ``signoff run signoff/ota_ln.toml`` at the eleven corners on the extracted netlist, where the least unity-gain frequency is 20.44 MHz at fs_1v14, and the same bench on the generated netlist within 3% of the sizing's simulation at tt_1v20 and fs_1v14 in ``benches/test_ota_benches.sh``.
   * - R7
     - The tail headroom was budgeted at ss, but the tail node is lowest at fs, where the tail current and gm1 fall.
     - medium
     - The sizing code predicts the tail current, gm1 and the 1 MHz density at every condition of the operating-point tables, fs_1v14 among them, and prints the tail node at fs_1v14 and at the cold crossing.
     - The predicted gm1 and tail current against the simulated ones at fs_1v14 (-1.9% and -1.0% in ``doc/sizing.md``), held within 10% by the test ``predictions_hold_against_a_simulation_of_the_written_point``. The op bench prints the tail node at the eleven corners of ``signoff run signoff/ota_ln.toml``, and ``benches/test_ota_benches.sh`` holds its tail node and tail current within 3% of the sizing's simulation at tt_1v20 and fs_1v14 (0.0811 V and 14.09 uA at fs_1v14).
   * - R8
     - The CI time table left out the class-AB amplifier, the primitives' benches and the mismatch runs.
     - medium
     - ``.ci/run`` prints each sign-off run's duration, and the configurations run as concurrent make jobs. The first landing of each configuration records its time in the CI report.
     - ``.ci/verdicts`` and ``doc/ci.rst``, which records the primitives and ``ota_ln`` configurations on 8 and on 2 cores.
   * - R9
     - The ring-edge and ABAB fault patches change Rust source, but signoff's copy keeps the clean GDS and the binary on PATH, so the faults are never caught.
     - medium
     - Each generator fault rebuilds, by a relative make target, the binary and the views that its command reads (``make sweep-ring``, ``make sweep-pair``, ``make build/gds/ota_ref.gds``), runs the copy's own ``target/release/wairn check`` by a relative path and names the rule that must fire in ``says``. The faults of ``ota_ln`` patch its cell file and rebuild the binary and the block's views.
     - The ``ring_edge_deleted`` fault of ``signoff/primitives.toml`` (the patch ``tests/faults/ring_edge_deleted.patch``, which drops the right side of every ring), caught in the faults check of ``signoff run signoff/primitives.toml`` by ``says = "fail ring_ptap_x2p00_y2p00_w0p50: ring tie: closed"``, and the ``pair_rows_abab`` fault (``tests/faults/pair_rows_abab.patch``, which orders both rows ABAB), caught by ``says = "fail pair_nlvt_w0p42_f1: pair ga gb: centroid"``.
   * - R10
     - The centroid trace stopped at met1, so gates labelled on met2 were reported untraced.
     - medium
     - The checker traces through licon, li1, mcon and every metal and via up to met4. Both halves of the checker use the same trace.
     - The ring checker's unit tests ``tie_label_on_met2_passes``, ``tie_reached_only_through_met3_passes`` and ``tie_label_on_met4_passes`` in ``src/check/ring.rs``, the last two also with the met3 bridge or the via3 taken away, which must then fail, and the centroid checker's unit tests ``labels_on_met2_pass`` and ``gates_reached_only_through_met3_and_met4_pass`` in ``src/check/centroid.rs``.
   * - R11
     - Three figures of the plan were wrong, and the 14.49 nV/rtHz check fails when Boltzmann's constant is rounded.
     - low
     - The figures are corrected in the plan. ``src/noise/hand.rs`` writes k = 1.380649e-23 J/K in full and names T = 300 K. The eighth-area fault will divide W and L each by the square root of 8.
     - The hand-formula unit tests in ``src/noise/hand.rs``, among them ``ota_a_floor_with_gamma_two_thirds`` (14.4863 nV/rtHz) and ``rounded_boltzmann_constant_misses_the_floor`` (14.4829 nV/rtHz with k rounded). The fault ``ota_ln_pair_eighth`` of ``signoff/ota_ln.toml`` (``tests/faults/ota_ln_pair_eighth.patch``, fingers of 3.535/1.415 um for 10/4 um) survives the 1 kHz row at 68.88 nV/rtHz at worst (sf_1v14, extracted) and stays in ``signoff/pending`` with that figure. ``ota_ln_pair_eighth_gain`` catches the same patch on the gain row at 36.97 dB.
   * - S1
     - The reference OTA of release 0.1 is drawn by ``make`` but held by no sign-off configuration, and ``wairn reference`` simulates only the generated netlist. A layout that shorts node x to out, or leaves the PMOS well tie open, would ship with every run passing.
     - high, release 0.1
     - ``ota_ref`` is a cell of ``signoff/primitives.toml``, held to DRC, LVS, extraction with wire resistance and LEF, with five more sizes of the block beside it. ``wairn check`` judges its two rings, the pair's own ring and the pair's centroids through the block's nets. ``wairn reference`` also simulates its extracted netlist at 1.8 V and prints those figures beside the generated netlist's.
     - The layout: ``signoff run signoff/primitives.toml`` with ``ota_ref`` and its sweep in it, ``make check-geometry`` and the planted fault ``ota_ref_ring_edge_deleted``, and the assembly's unit tests in ``src/block/mod.rs`` (``every_port_reaches_the_pins_of_its_own_net`` and ``a_short_or_an_open_fails`` among them). The extracted column: ``make reference``, which ``make check`` runs, and its table in ``doc/reference.md``. The low-noise OTA of release 0.2 is held the same way by ``signoff run signoff/ota_ln.toml``, with the faults ``ota_ln_ring_edge_deleted`` and ``ota_ln_pair_rows_abab``, which ``wairn check`` of the rebuilt block catches, and every binding row simulated on its extracted netlist (``doc/ota_ln.md``).
   * - S2
     - The quiescent-current row is a bare maximum of 30% on an undefined deviation. A signed figure, or the whole supply current, can pass while the output transistors' current falls by a factor of three.
     - medium, release 0.3
     - ``op.iq_spread_pct`` will be ``100 |Iq / Iq_tt - 1|``, with Iq the quiescent drain current of the output transistors with no load current and Iq_tt the same current at tt_1v20, taken from the same extracted netlist.
     - The ``opamp_ab`` row of ``signoff/pending``, which states the definition, until the amplifier and its op bench are built.
   * - D1
     - The finger array accepts W up to 100 um, but with one tap row below it an ``nfet_01v8_lvt`` array of one 100 um finger fails Magic's LU.2 at 4 places and a ``pfet_01v8_lvt`` array of two 100 um fingers with 4 dummies fails LU.3 at 11. Widths up to 14 um passed.
     - medium
     - The body tap follows the width. A row beyond the reach of the tap row below it is ringed by its tap, with a second row above the gate strap, and a ring too tall for its two rows to reach gets tap columns that break the row into diffusions. No accepted width is refused.
     - The range-end cells of the finger-array sweep in ``signoff run signoff/primitives.toml`` (for each device W of 100 um with 1 finger and with 2 fingers and 4 dummies, the longest L, 64 fingers with 4 dummies, 3 fingers 5 nm above the least W and L, and one cell for each way of drawing the tap), each through DRC, LVS, extraction and LEF. The unit tests ``tap_plan_changes_just_past_each_width``, ``taps_follow_the_width`` and ``every_diffusion_reaches_metal`` in ``src/prim/mos.rs`` hold the plan of the taps. The latch-up rules themselves are judged only by signoff's DRC.
   * - V1
     - The ``mim_cap`` row judged the extracted capacitance against the plain formula Ca W L + Cp 2 (W + L). The kit's model differs from it by a few tenths of a percent and more for small units, and Magic lets met4 over the plate couple to the met3 plate (84.03 aF/um2, 4.2% of Ca), so a 5 um unit under a met4 plate read about 5% high and passed or failed by cancellation. An ideal 1 pF known answer never sees this.
     - high
     - Cnominal is the capacitance of the array's schematic netlist, read by the same bench in the same run and corner (``benches/mim.sp``, written by ``benches/mim_deck.sh``). Each unit's via3 column lands under a met4 strap 0.33 um wide, and the straps join on a met4 bus beyond the plate. The parameter check estimates what the top plate's met4 adds from Magic's coefficients and refuses an array whose estimate exceeds 2.5%, which sets the smallest unit (4.23 um square for one unit). The known answers are ideal capacitors and the swept arrays on their schematics. The model that ngspice runs from the kit's combined library grows each side by 0.15 um and has no perimeter term. The 25 nm shrink and the 0.19 fF/um perimeter belong to the device's own model file, and the two agree within 0.3% for the 10 um unit (206.0 and 206.6 fF).
     - The mim bench on the 15 swept arrays in ``signoff run signoff/primitives.toml``, where ``cap_error_pct`` read 0.33% to 2.95% at each of tt_1v20, ss_1v14 and ff_1v26. ``benches/test_mim.sh``, with ideal stand-ins from 0.94 pF to 2 pF, a negative one and an RC one with its corner at 1 MHz, every swept array on its schematic within 0.05% of its hand value, and the 10 um unit and its 2 x 2 array within 0.5% of 206.6 fF and 826.3 fF. The unit tests ``coupling_budget_sets_the_narrowest_unit``, ``every_plate_has_vias_under_a_narrow_strap`` and ``model_capacitance_takes_the_growth`` in ``src/prim/mim.rs``.
   * - V2
     - A lone resistor as the noise bench's known answer is flat with unit gain, so a bench that reads 1 kHz from its 1 MHz point, or drives both inputs in antiphase at full amplitude, passes it.
     - high
     - The known answer has gain and spectral shape (10 Ohm of noisy input resistance, an ideal gain of 100, a quiet RC pole at 3.0 kHz and 100 kOhm of noisy output resistance) in place of the cell, driven by the bench's own source and loop. Its hand values, 0.5915 nV/rtHz at 1 kHz, 135.58 nV/rtHz at 1 MHz and 2.482 uV over the band, differ by more than two. The noise bench also runs the lesson's OTA-A.
     - ``benches/test_noise.sh`` in ``make test-benches``: the known answer within 0.12% at each figure, the same stand-in with its gain doubled and a bench that reads 1 MHz at 1 kHz both outside 1%, a case 1% past and 1% inside each noise row, and OTA-A at 412.60 nV/rtHz, 31.566 nV/rtHz and 41.804 uV against 412.6, 31.57 and 41.92 published.
   * - V3
     - A pair drawn ABBA over ABBA ends every row on A's drain, so all four end dummies load one branch, about 0.4 pF more at the ``ota_ln`` sizing, enough to pull its unity-gain frequency or its mirror pole down.
     - medium
     - Pair rows with an even count per device run in twos from tail to tail (AABB over BBAA), and rows with an odd count end on one drain of each device (AB over BA, ABBAAB over BAABBA). The second row also swaps the two drain buses, so that each drain runs once beside ``ga`` and once beside ``gb``. A mirror's drain ends carry their dummies on a diffusion of their own, tied to the source, because shared dummies loaded ``in`` and ``out`` unequally. A pair may put its end dummies on a diffusion of their own too (``dummy_diffusion = "own"``), with every terminal on the body. In a block, the wires of x and out, and of inp and inn, are drawn as mirror images about the block's axis, jogging where the pins do not lie at mirror images.
     - ``make balance``, which reads the capacitance of both drains of every swept pair and mirror by an ac run of its extracted netlist and fails a difference above 2% that ``signoff/pending`` does not list. In the run that this change landed with, the 38 pairs read 0.00% to 0.82% (``pair_plvt_least``) and the 102 mirrors 0.00%. Its tests are in ``tests/balance_command.rs`` (unequal drains in both orders, each side of 2%, a hand value, missing and garbled netlists, the pending rules). The pair's unit test ``centroids_coincide_and_dummies_balance`` counts the dummies on each drain. ``make balance`` also prints, for every block of the primitives run, the absolute capacitance of x and out and the extracted coupling of each input to its own drain, without a verdict, and the block unit tests ``the_branches_are_mirror_images`` and ``wires_jog_where_no_straight_one_mirrors`` hold the mirrored columns.
   * - V4
     - The quiescent-current row cannot be measured on the extracted netlist, because the devices are renumbered, the output stage shares vdd with everything else, and a corner's run has no tt models for Iq_tt.
     - medium, release 0.3
     - The output PMOS will have its own supply port ``vddo``, Iq will be its current with the output at vdd/2, and the op bench will be a command bench that also runs the extracted netlist under tt at 1.20 V.
     - The ``opamp_ab`` op bench (not built), under the ``opamp_ab`` row of ``signoff/pending``.
   * - W1
     - A pair of 50/4 with an odd finger count per row ties one end dummy to each drain in each row, about 0.17 pF of gate each at L 4 um, and the unity-gain frequency fell from 20.1 to 13.1 MHz at fs_1v14.
     - high
     - The sizing code offers only pairs with an even finger count of each device in each row, so every end dummy of the pair sits on the tail strip. A pair with an odd count can instead stand its end dummies on a diffusion of their own, tied to the body, so that no dummy gate loads a drain. Its prediction of the unity-gain frequency adds the drain diffusion and the dummy gates that the drawn pair and load put on x and on out, and the simulated frequency is judged after the same share.
     - The unit tests ``only_drawable_parts_are_offered`` and ``the_simulated_netlist_is_the_one_wairn_build_writes`` in ``src/noise/size.rs``, ``even_pair_has_no_dummy_on_a_drain``, ``odd_pair_has_one_dummy_per_drain_per_row_end`` and ``drains_match_the_drawn_rows`` in ``src/prim/pair.rs``, and ``make check-geometry``, where the 4 dummies of the pair of ``ota_ln`` have gate, source and drain on one net. The ac bench of ``signoff run signoff/ota_ln.toml`` on the extracted netlist at the eleven corners. ``wairn balance`` on every block of the primitives run prints the absolute capacitance of x and out, and on the pair of 70/2 in seven fingers a row it read 57 fF less on each with own-diffusion dummies than with shared ones. ``tests/dummy_cost.sh`` holds the saving of an odd pair against a hand estimate. ``tests/drain_capacitance.sh`` (``make test-drain-capacitance``) holds the capacitance of x and out of ``ota_ln``, and what its layout adds to each, against a hand estimate from the model parameters, the drawn diffusion and the traced wiring. The layout adds 43.97 fF to x and 41.77 fF to out, and together they take 7.6% of the unity-gain frequency at fs_1v14 (``doc/ota_ln.md``).
   * - W2
     - A pair of 50/4 needs more VGS than 160/4, so the tail node falls to 0.062 V at fs_1v14 and 0.038 V at the cold crossing, and at fs, 1.14 V and 100 C the 1 MHz density reaches 25.4 nV/rtHz, over its row.
     - high
     - ``wairn size ota_ln`` holds the binding rows at the eleven corners and the six crossings first, with 5% of margin on the 1 MHz row and 0.5 dB on the gain at the hot crossing, and only then takes the least gate area. The tail node is printed at fs_1v14 and at the cold crossing, not budgeted.
     - The trade table with simulated columns in ``doc/sizing.md``, which ``make size`` writes again in CI, and the unit tests ``margins_hold_at_the_corners_and_the_hot_crossing``, ``the_walk_goes_up_then_down`` and ``far_rows_are_not_simulated_on_the_way_down``. ``make crossings`` on the signed-off block is not built.
   * - W3
     - The 1 kHz budget treated the pair's flicker as dominant, but at 50/4 with a 10/2 load the load's flicker is about 39 of 52 nV/rtHz by hand, so the eighth-pair fault raises the total to about 90 nV/rtHz.
     - medium
     - The trade table prints the 1 kHz density with the pair's flicker, the load's flicker and the thermal share, and the shares of the point written are held against the per-device split of the noise run at tt_1v20.
     - The test ``predictions_hold_against_a_simulation_of_the_written_point`` in ``tests/size_command.rs``, which runs ``noise ... 1`` on the written netlist (pair flicker +5.1%, load flicker -2.6% and thermal +1.6% in ``doc/sizing.md``). The eighth-pair fault of ``signoff/ota_ln.toml`` reads at most 68.88 nV/rtHz at 1 kHz after extraction, a listed miss in ``signoff/pending``.
   * - W4
     - On a 2-core machine the configurations share the cores, and a fault with ``build = "make"`` recompiles the crate and redraws every cell in signoff's copy, so ``ota_ln`` and later ``opamp_ab`` can push CI past 60 minutes.
     - medium
     - Each fault rebuilds only the binary and the views that its command or row reads: the ring sweep, the pair sweep, ``ota_ref`` or ``ota_ln`` (``make target/release/wairn build/gds/ota_ln.gds``). Every configuration's time on 2 cores is recorded at its first landing, beside the limit.
     - ``.ci/run``'s printed durations and ``doc/ci.rst``, which records each configuration's time on 8 cores and on 2 cores and their sum.
   * - W5
     - The budgets did not match drawable points: a tail ratio of 0.85 needs 6:5 or 7:6, past the mirror's 4 input units, a 1:1 tail drew 18.1 to 18.4 uA at sf_1v26 against an 18 uA line, and the offset row had no estimate.
     - low
     - The sizing code offers the tail ratios 1:1 and 4:3 only, holds the supply current to 38.5 uA at the corners, and predicts the offset sigma from the kit's threshold mismatch of the pair and the load.
     - The unit tests ``only_drawable_parts_are_offered`` and ``margins_hold_at_the_corners_and_the_hot_crossing``, the supply current of every simulated condition and the offset column in ``doc/sizing.md``. The offset bench's 40 samples in ``signoff run signoff/ota_ln.toml`` read a sigma of 0.96 mV after extraction (``doc/ota_ln.md``), against 1.56 mV predicted.
