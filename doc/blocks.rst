Blocks
======

Each block is drawn whole from the primitives. ``ota_ref`` and ``ota_ln`` are built, and ``opamp_ab`` stands in ``signoff/pending`` with the rule given here.

Assembly
--------

A block is a floorplan and a net list (``src/block/mod.rs``). The floorplan stacks rows of primitive cells from the top down, each row centred on the block's axis, and draws a guard ring around each group of rows that the plan names. Every primitive is placed as a structure reference to its own cell, drawn by the same code and from the same parameters as the swept primitives, and the block's SPICE file holds each primitive's subcircuit ahead of the block's, which calls them by name. The net list gives each net its pins (an instance and one of its ports) and its route.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - route
     - wiring
   * - channel
     - Pins in two neighbouring rows, joined on one met2 track of the channel between the rows. A track carries one net, and two nets given one track are refused.
   * - ring
     - Each pin to the nearer side of the ring around its row, where a via stack lands on the ring's met1. The ring carries the net.
   * - bottom
     - Each pin down to the block's bottom edge, where the port is labelled on met3.

Each pin is left by a stack of via and via2 to a met3 wire 0.4 um wide that runs along y to its track, ring or edge. The assembly tries every place on the port's met1 and met2 where the cut fits, nearest to the wire's end first, and takes the first whose pads, cuts and wire keep the spacing of their layer to every other net and to every other cut. Where no straight wire fits, the wire jogs. It runs across on met3 to another column, at the height of its stack or, failing that, at a height between the stack and the wire's end in steps of 0.5 um, and then along y to its end. Jogs are tried from up to 80 stacks, the best of each 0.25 um square, to columns 0.25 um apart, the nearest first. A net can mirror another about the block's axis, pin for pin. Each of its stacks then lies at the mirror image of the other net's, or, where the port has no metal there, its wire's last column does, from a stack at the same height if one fits and from any stack if not. The pins of a net are taken with the fewest places first, except on mirrored nets. A plan that cannot be routed even with jogs is refused with the net, the port and the member named.

After routing, the assembly joins the block's wiring with the metal of its instances, taking each port of an instance as one net inside it, and fails unless every port label reaches exactly the primitive pins of its own net, no two nets meet and every net inside the block is one piece. An instance off the 5 nm grid is refused by the cell's own check. The block's LEF is the abstract of the whole, with the instances' metal of each port's net as pin geometry and all other metal as obstruction.

``wairn check`` judges the rings the block draws, each with the gates of the instances it holds, and the rings and pairs of the instances themselves, their ties and labels read through the block's nets. A pair is judged on the gates that lie wholly inside its instance, so the block's other transistors are left out of its centroids.

ota_ref
-------

The reference OTA is the five-transistor OTA-A of the lesson on input-referred noise at 1.8 V, on ``nfet_01v8`` and ``pfet_01v8`` devices. Its parameters are the ``[ota]`` table of ``cells/ota_ref.toml``, with one sub-table for each primitive (``[ota.pair]``, ``[ota.load]`` and ``[ota.tail]``). The block (``src/block/ota.rs``) is the five-transistor OTA, which the low-noise OTA will share on LVT devices at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 12 28 20 40

   * - part
     - primitive
     - devices
     - drawn as
   * - ``pair``
     - common-centroid pair
     - M1, M2, 10/1
     - two rows of one 5 um finger of each device, one dummy at each end of each row
   * - ``load``
     - ratioed mirror 1:1
     - M3, M4, 8/1
     - two 4 um fingers a unit, one dummy at each end
   * - ``tail``
     - ratioed mirror 1:1
     - bias diode and tail, 8/1
     - two 4 um fingers a unit, one dummy at each end

The load sits at the top, turned upside down so that its gate bar faces the channel below it, in an n-well ring tied to vdd whose well fills the ring. The pair and the tail sit below in a p-tap ring tied to vss. The pair's own p-tap ring lies inside it, and vss is the only net that taps the substrate. Node x (the load's input and the pair's ``da``) and out (the load's output and the pair's ``db``) run on tracks of the channel between the rings, and the tail node on the channel between the pair and the tail. Both inner nets carry a text label on their tracks, which is neither a pin nor a port. Out mirrors x, so their wires are mirror images in x. They lie on tracks one pitch apart, so the wire of each from the load is as much shorter or longer as its wire from the pair, and both have the same length. Where the load's drains do not lie at mirror images (four or eight fingers a unit at the reference sizes), the two wires jog across the load to mirrored columns. Inn mirrors inp. The pair's ``gb`` lies only between its rows, so inp takes ``ga`` at the same height on the end strap, and inn's wire jogs from ``gb`` to the mirror of inp's column. Both then run down to the bottom edge over the same length. The nets are routed in the order x, out, tail, vdd, vss, inp, inn and nb, so the short ring wires are placed before the long input wires, which can jog around them.

.. figure:: ota_ref.png
   :width: 30%

   ``ota_ref`` as drawn, written by ``doc/render_layout.py`` from ``build/gds/ota_ref.gds``.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - port
     - layer
     - net
   * - ``inp``
     - met3
     - gate of M1, labelled at the bottom edge
   * - ``inn``
     - met3
     - gate of M2, labelled at the bottom edge
   * - ``out``
     - met2
     - drains of M2 and M4, labelled on its channel track
   * - ``vdd``
     - met2
     - the n-well ring, the load's sources and body, labelled on a via stack on the ring's top side
   * - ``vss``
     - met2
     - the p-tap rings, the tail's sources and body and the pair's ring, labelled on a via stack on the ring's bottom side
   * - ``nb``
     - met3
     - gate and drain of the bias diode, labelled at the bottom edge

The block measures 10.7 by 34.15 um. Because it ships in release 0.1, it is a cell of ``signoff/primitives.toml`` with ``parasitics = "rc"``, held to DRC, LVS, extraction with wire resistance and LEF like every swept primitive, and ``make check-geometry`` runs both geometry rules on it. ``wairn reference`` simulates the generated netlist and the extracted netlist on the lesson's bench at 1.8 V and prints their figures beside the published ones and the lesson's own deck. Its table, written by that command, is ``doc/reference.md``.

The block's parameter check checks each primitive, refuses a PMOS pair or tail, an NMOS load and a load other than 1:1, and then assembles the block once, so a plan that cannot be routed is refused before anything is written. Its message names the net, the port and the table whose fingers or width leave the wires other room, as for ``tests/cases/bad/ota_unroutable.toml``, a pair of one 0.5 um finger under a tail of 28 fingers (the unit test ``a_sizing_that_cannot_be_routed_names_the_sizes_to_change``). Of 120 sizings drawn at random within the primitives' ranges by ``tests/cases/ota_ref/draw.py 24 120 FOLDER`` (the draw is a score and gates nothing), that one was the only one refused, and the assembly of commit 49de39d, without jogs, refused 52. At the reference sizes a load of any finger count from 1 to 8 assembles (``every_load_finger_count_assembles``). The sweep in ``tests/cases/ota_ref/``, written by ``tests/cases/ota_ref/sweep.sh``, holds the sizes below, and each is a cell of ``signoff/primitives.toml`` like the reference. The areas and the wiring capacitance (the ``area_um2`` and ``wiring_fF`` figures) below come from ``signoff run signoff/primitives.toml`` on the tree of the change that added jogs, in which every cell passed DRC, LVS, extraction and LEF, and for the two pairs of 70/2 from a run of those two cells alone on the same tree. The capacitance of x and out and the wiring between each input and its own drain come from ``make balance`` on the tree of commit 675169f, whose blocks label x and the tail node in the top cell and are otherwise drawn as on the earlier tree. The label moved the node that ``wairn balance`` drives for x, and with it the reading of x, by -0.9% to +28% (README, The drain balance). The wires of x and out, and of inp and inn, are mirror images, yet inp couples more to x than inn to out, by 5% to 190%. Most of that lies inside the pair's own cell, whose ``ga`` runs along the outer side of each row and up both end straps, beside both drain straps, while ``gb`` lies only between the rows. In the bare pair of ``ota_ref``'s sizes (``pair_nsvt_w5p00_f1``), the extracted netlist couples ``ga`` to ``da`` by 2.07 fF and ``gb`` to ``db`` by 0.63 fF.

.. list-table::
   :header-rows: 1
   :widths: 18 42 8 8 6 6 6 6

   * - cell
     - sizes, W/L in um, fingers
     - area (um2)
     - wiring (fF)
     - x (fF)
     - out (fF)
     - inp to x (fF)
     - inn to out (fF)
   * - ``ota_ref``
     - standard; pair 5/1 x 1 a row, 1 dummy; load 4/1 x 2, 1 dummy; tail 4/1 x 2 at 1:1, 1 dummy
     - 365.4
     - 47.7
     - 74.9
     - 40.3
     - 2.25
     - 0.81
   * - ``ota_ref_load_f4``
     - standard; pair 5/1 x 1 a row, 1 dummy; load 4/1 x 4, 1 dummy; tail 4/1 x 2 at 1:1, 1 dummy
     - 540.3
     - 58.1
     - 113.9
     - 45.2
     - 2.25
     - 0.81
   * - ``ota_ref_lvt``
     - LVT; pair 5/1 x 1 a row, 1 dummy; load 4/1 x 2, 1 dummy; tail 4/1 x 2 at 1:1, 1 dummy
     - 365.4
     - 47.7
     - 92.3
     - 34.8
     - 2.25
     - 0.81
   * - ``ota_ref_p20x2_l8x1``
     - standard; pair 5/2 x 2 a row, 1 dummy; load 4/1 x 2, 1 dummy; tail 4/1 x 2 at 1:1, 1 dummy
     - 640.0
     - 58.9
     - 59.3
     - 24.6
     - 2.63
     - 1.88
   * - ``ota_ref_p20x2_l8x2``
     - standard; pair 5/2 x 2 a row, 1 dummy; load 4/2 x 2, 1 dummy; tail 4/1 x 2 at 1:1, 1 dummy
     - 640.0
     - 67.5
     - 89.0
     - 25.3
     - 2.72
     - 1.93
   * - ``ota_ref_p70x2_f7_own``
     - LVT; pair 10/2 x 7 a row, 1 dummy, own dummies; load 10/2 x 1, 1 dummy; tail 7/0.5 x 1 at 1:1, 1 dummy
     - 2273.2
     - 165.0
     - 245.8
     - 119.8
     - 12.96
     - 11.39
   * - ``ota_ref_p70x2_f7_shared``
     - LVT; pair 10/2 x 7 a row, 1 dummy; load 10/2 x 1, 1 dummy; tail 7/0.5 x 1 at 1:1, 1 dummy
     - 2213.7
     - 165.9
     - 303.1
     - 177.2
     - 14.39
     - 11.47
   * - ``ota_ref_size_01_svt``
     - standard; pair 1/0.15 x 3 a row, 1 dummy; load 8/4 x 5, 1 dummy; tail 0.65/4 x 2 at 2:1, 2 dummies
     - 1496.3
     - 145.0
     - 613.1
     - 36.4
     - 0.89
     - 0.46
   * - ``ota_ref_size_02_lvt``
     - LVT; pair 4/0.5 x 6 a row, 2 dummies; load 0.5/1 x 6, 1 dummy; tail 0.65/1.5 x 2 at 1:1, 2 dummies
     - 529.8
     - 73.8
     - 69.3
     - 42.1
     - 2.79
     - 2.17
   * - ``ota_ref_size_03_lvt``
     - LVT; pair 0.65/0.8 x 4 a row, 0 dummies; load 10/1 x 8, 0 dummies; tail 2/0.35 x 1 at 1:1, 0 dummies
     - 712.3
     - 105.1
     - 551.4
     - 46.5
     - 1.35
     - 1.14
   * - ``ota_ref_size_04_lvt``
     - LVT; pair 1.5/4 x 6 a row, 1 dummy; load 3/0.8 x 4, 0 dummies; tail 4/1 x 4 at 2:1, 0 dummies
     - 1702.1
     - 141.5
     - 114.4
     - 44.0
     - 3.98
     - 4.17
   * - ``ota_ref_size_05_lvt``
     - LVT; pair 3/3 x 6 a row, 0 dummies; load 0.65/2 x 8, 1 dummy; tail 6/4 x 4 at 1:4, 0 dummies
     - 2549.1
     - 194.9
     - 139.0
     - 48.4
     - 4.57
     - 4.21
   * - ``ota_ref_size_06_svt``
     - standard; pair 1/0.8 x 3 a row, 2 dummies; load 3/3 x 4, 1 dummy; tail 2/3 x 2 at 1:4, 1 dummy
     - 982.7
     - 95.6
     - 172.2
     - 28.2
     - 1.58
     - 0.94
   * - ``ota_ref_size_07_svt``
     - standard; pair 7/2 x 1 a row, 1 dummy; load 6/0.5 x 4, 1 dummy; tail 3/4 x 1 at 1:2, 1 dummy
     - 969.4
     - 65.7
     - 136.3
     - 83.1
     - 3.53
     - 1.36
   * - ``ota_ref_size_08_lvt``
     - LVT; pair 2.5/4 x 4 a row, 0 dummies; load 3.3/3 x 3, 2 dummies; tail 3/0.5 x 1 at 2:1, 2 dummies
     - 1160.0
     - 124.9
     - 254.4
     - 37.3
     - 3.32
     - 3.05
   * - ``ota_ref_size_09_lvt``
     - LVT; pair 2/0.8 x 5 a row, 0 dummies; load 9/0.35 x 3, 0 dummies; tail 8/0.35 x 1 at 2:1, 2 dummies
     - 699.2
     - 71.7
     - 105.1
     - 37.5
     - 2.16
     - 1.60
   * - ``ota_ref_size_10_lvt``
     - LVT; pair 7/0.8 x 4 a row, 1 dummy; load 1/1.5 x 6, 1 dummy; tail 3.3/2 x 2 at 1:1, 1 dummy
     - 962.5
     - 90.2
     - 125.2
     - 48.5
     - 4.11
     - 3.15
   * - ``ota_ref_size_11_svt``
     - standard; pair 1/0.8 x 3 a row, 1 dummy; load 0.42/0.18 x 4, 1 dummy; tail 0.42/0.15 x 3 at 2:1, 2 dummies
     - 278.1
     - 39.3
     - 21.1
     - 17.7
     - 1.36
     - 0.94
   * - ``ota_ref_size_12_svt``
     - standard; pair 4/2 x 6 a row, 1 dummy; load 0.5/0.5 x 8, 0 dummies; tail 1.5/0.5 x 4 at 1:2, 2 dummies
     - 967.0
     - 103.0
     - 64.2
     - 50.9
     - 4.99
     - 4.43
   * - ``ota_ref_size_13_svt``
     - standard; pair 10/0.5 x 5 a row, 2 dummies; load 3.3/3 x 8, 1 dummy; tail 0.65/1.5 x 3 at 4:3, 1 dummy
     - 2488.6
     - 186.4
     - 459.9
     - 148.9
     - 6.92
     - 4.10
   * - ``ota_ref_size_14_svt``
     - standard; pair 1/0.15 x 6 a row, 0 dummies; load 0.5/0.15 x 8, 1 dummy; tail 6/3 x 1 at 1:4, 0 dummies
     - 476.9
     - 54.3
     - 26.9
     - 19.2
     - 1.12
     - 0.82
   * - ``ota_ref_size_15_lvt``
     - LVT; pair 6/0.5 x 1 a row, 0 dummies; load 4/3 x 4, 1 dummy; tail 6/0.5 x 2 at 1:2, 0 dummies
     - 1366.5
     - 88.1
     - 370.1
     - 25.8
     - 1.64
     - 0.56
   * - ``ota_ref_size_16_lvt``
     - LVT; pair 8/3 x 3 a row, 2 dummies; load 7/0.8 x 4, 2 dummies; tail 4/0.35 x 1 at 2:1, 2 dummies
     - 1638.4
     - 115.4
     - 346.3
     - 199.9
     - 7.39
     - 4.68
   * - ``ota_ref_size_17_lvt``
     - LVT; pair 8/2 x 2 a row, 1 dummy; load 0.65/0.35 x 4, 2 dummies; tail 1.5/0.5 x 3 at 1:1, 2 dummies
     - 646.6
     - 62.3
     - 40.4
     - 30.3
     - 3.88
     - 2.78
   * - ``ota_ref_size_18_lvt``
     - LVT; pair 0.42/0.5 x 2 a row, 2 dummies; load 9/0.8 x 6, 1 dummy; tail 3.3/1.5 x 4 at 1:4, 0 dummies
     - 1178.8
     - 96.8
     - 309.3
     - 29.8
     - 0.77
     - 0.41
   * - ``ota_ref_size_19_svt``
     - standard; pair 0.65/0.18 x 3 a row, 0 dummies; load 0.42/0.8 x 3, 1 dummy; tail 2/0.15 x 4 at 1:4, 1 dummy
     - 264.9
     - 45.6
     - 16.5
     - 10.3
     - 0.82
     - 0.42
   * - ``ota_ref_size_20_lvt``
     - LVT; pair 1/0.35 x 2 a row, 2 dummies; load 2/0.35 x 3, 2 dummies; tail 3.3/0.35 x 3 at 1:4, 2 dummies
     - 364.5
     - 46.8
     - 32.4
     - 11.7
     - 0.79
     - 0.43
   * - ``ota_ref_size_21_lvt``
     - LVT; pair 7.5/1.5 x 3 a row, 0 dummies; load 9/4 x 8, 1 dummy; tail 3.3/0.5 x 3 at 1:4, 2 dummies
     - 3478.6
     - 246.8
     - 2009.4
     - 77.9
     - 4.75
     - 3.47
   * - ``ota_ref_size_22_svt``
     - standard; pair 8/1 x 3 a row, 1 dummy; load 4/1 x 1, 2 dummies; tail 7.5/0.25 x 2 at 1:1, 1 dummy
     - 685.3
     - 75.8
     - 99.3
     - 82.0
     - 5.13
     - 3.06
   * - ``ota_ref_w0p42_l0p50``
     - standard; pair 0.42/0.5 x 1 a row, 0 dummies; load 0.42/0.5 x 2, 0 dummies; tail 0.42/0.5 x 2 at 1:1, 0 dummies
     - 183.5
     - 22.9
     - 9.1
     - 5.9
     - 0.65
     - 0.23
   * - ``ota_ref_w10p00_l4p00``
     - standard; pair 10/4 x 8 a row, 4 dummies; load 10/4 x 7, 4 dummies; tail 10/4 x 8 at 1:1, 4 dummies
     - 6051.8
     - 474.6
     - 1186.2
     - 181.2
     - 17.50
     - 16.21

The own-diffusion dummies of ``ota_ref_p70x2_f7_own`` take 57 fF off each of x and out against ``ota_ref_p70x2_f7_shared``, whose seven fingers a row put two shared dummies of 10/2 on each drain, and cost 59.5 um2 of area.

ota_ln
------

The low-noise OTA is the same five-transistor block on ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` devices at 1.2 V, drawn from ``cells/ota_ln.toml``, which ``wairn size ota_ln`` writes. Its floorplan, rings, routes and labels are those of ``ota_ref``. With jogs the assembly draws the tail of 7/0.35 that it had refused before, and the sizing takes it. ``doc/ota_ln.md`` describes the drawn block, its node capacitance and its sign-off, with every row at every corner on the generated and the extracted netlist, and ``doc/sizing.md`` the trade table its sizes were chosen from.

opamp_ab
--------

The class-AB amplifier puts a push-pull output stage with a floating class-AB bias after the low-noise OTA. Its quiescent-current row limits ``op.iq_spread_pct`` to 30%, defined as

.. math::

   \mathrm{iq\_spread\_pct} = 100 \left| \frac{I_q}{I_{q,tt}} - 1 \right|

where Iq is the quiescent drain current of the output transistors with no load current, and Iq,tt is that current at tt_1v20. Both come from the same extracted netlist. The magnitude is taken so that a current that falls is judged like one that rises, and the supply current is not used because the reference and the OTA's tail hide a collapse of the output stage.
