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
     - Each pin straight to the nearer side of the ring around its row, where a via stack lands on the ring's met1. The ring carries the net.
   * - bottom
     - Each pin straight down to the block's bottom edge, where the port is labelled on met3.

Each pin is left by a stack of via and via2 to a met3 wire 0.4 um wide that runs along y to its track, ring or edge. The assembly tries every place on the port's met1 and met2 where the cut fits, nearest to the wire's end first, and takes the first whose pads, cuts and wire keep the spacing of their layer to every other net and to every other cut. A net can mirror another about the block's axis, pin for pin, and then each of its stacks must lie at the mirror image of the other net's. The pins of a net are taken with the fewest places first, except on mirrored nets. A plan that cannot be routed this way is refused with the net and the port named.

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

The load sits at the top, turned upside down so that its gate bar faces the channel below it, in an n-well ring tied to vdd whose well fills the ring. The pair and the tail sit below in a p-tap ring tied to vss. The pair's own p-tap ring lies inside it, and vss is the only net that taps the substrate. Node x (the load's input and the pair's ``da``) and out (the load's output and the pair's ``db``) run on tracks of the channel between the rings, and the tail node on the channel between the pair and the tail. Out mirrors x, so their wires are mirror images in x. They lie on tracks one pitch apart, so the wire of each from the load is as much shorter or longer as its wire from the pair, and both have the same length.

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

The block's parameter check checks each primitive, refuses a PMOS pair or tail, an NMOS load and a load other than 1:1, and then assembles the block once, so a plan that cannot be routed is refused before anything is written. The load's input and output drains must lie at mirror images of each other. At the reference sizes a load of 1, 2, 3, 5, 6 or 7 fingers a unit assembles and one of 4 or 8 does not (the unit test ``load_finger_counts_that_assemble``). The smallest primitives do not assemble either, because their pins leave no room for the via stacks of every net. The sweep in ``tests/cases/ota_ref/``, written by ``tests/cases/ota_ref/sweep.sh``, holds sizes that assemble beside the reference, and each is a cell of ``signoff/primitives.toml`` like it. The areas and the wiring capacitance (the ``area_um2`` and ``wiring_fF`` figures) below come from ``signoff run signoff/primitives.toml`` for the change that added the block, in which every cell passed DRC, LVS, extraction and LEF.

.. list-table::
   :header-rows: 1
   :widths: 25 50 12 13

   * - cell
     - sizes
     - area (um2)
     - wiring (fF)
   * - ``ota_ref``
     - pair 5/1 x 2, load and tail 4/1 x 2
     - 365.4
     - 47.1
   * - ``ota_ref_p20x2_l8x1``
     - pair 20/2 (5/2 x 4), load and tail 8/1
     - 640.0
     - 57.5
   * - ``ota_ref_p20x2_l8x2``
     - pair 20/2, load 8/2, tail 8/1
     - 640.0
     - 66.1
   * - ``ota_ref_lvt``
     - the reference sizes on the LVT devices
     - 365.4
     - 47.1
   * - ``ota_ref_w0p42_l0p50``
     - every finger 0.42/0.5, pair without dummies, mirrors of two fingers a unit without dummies
     - 183.5
     - 22.7
   * - ``ota_ref_w10p00_l4p00``
     - every finger 10/4, pair of 8 fingers a row and load of 7 a unit with 4 dummies, tail of 8 a unit with 4 dummies
     - 6051.8
     - 469.8

ota_ln
------

The low-noise OTA is the same five-transistor block on ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` devices at 1.2 V, drawn from ``cells/ota_ln.toml``, which ``wairn size ota_ln`` writes. Its floorplan, rings and routes are those of ``ota_ref``. The sizes, the trade table they were chosen from and their figures at every corner and crossing are in ``doc/sizing.md``. ``signoff/ota_ln.toml`` holds it to DRC, LVS, extraction with wire resistance and LEF, and to the rows of its specification on the extracted netlist at the eleven corners. In the clean-clone ``.ci/run`` of commit 69b1724 every check passed, the block measured 2501.6 um2 and every binding row was met after extraction. The README gives its benches, faults and figures under Sign-off of the low-noise OTA.

opamp_ab
--------

The class-AB amplifier puts a push-pull output stage with a floating class-AB bias after the low-noise OTA. Its quiescent-current row limits ``op.iq_spread_pct`` to 30%, defined as

.. math::

   \mathrm{iq\_spread\_pct} = 100 \left| \frac{I_q}{I_{q,tt}} - 1 \right|

where Iq is the quiescent drain current of the output transistors with no load current, and Iq,tt is that current at tt_1v20. Both come from the same extracted netlist. The magnitude is taken so that a current that falls is judged like one that rises, and the supply current is not used because the reference and the OTA's tail hide a collapse of the output stage.
