Blocks
======

Each block is drawn whole from the primitives. Neither block below is built yet, and each stands in ``signoff/pending`` with the rule given here.

ota_ref
-------

The reference OTA is the five-transistor OTA-A of the lesson on input-referred noise at 1.8 V, on ``nfet_01v8`` and ``pfet_01v8`` devices. Its figures are compared with the published ngspice 42 ones, not gated.

Because it ships in release 0.1, its layout is a cell of ``signoff/primitives.toml`` and is held to DRC, LVS, extraction and LEF like every swept primitive. ``wairn reference`` simulates both the generated netlist and the extracted netlist at 1.8 V and prints the figures of each beside the published ones.

opamp_ab
--------

The class-AB amplifier puts a push-pull output stage with a floating class-AB bias after the low-noise OTA. Its quiescent-current row limits ``op.iq_spread_pct`` to 30%, defined as

.. math::

   \mathrm{iq\_spread\_pct} = 100 \left| \frac{I_q}{I_{q,tt}} - 1 \right|

where Iq is the quiescent drain current of the output transistors with no load current, and Iq,tt is that current at tt_1v20. Both come from the same extracted netlist. The magnitude is taken so that a current that falls is judged like one that rises, and the supply current is not used because the reference and the OTA's tail hide a collapse of the output stage.
