Parts not built yet
===================

These parts follow from the second review of the plan. Each has a row in
``signoff/pending`` until it is built, and each comes with its own test or
bench when it is.

Output limiter
--------------

The rectifier has no maximum output. The schematic study of the second
review put 2.35 V on VOUT at ff and 85 C, above the 1.95 V maximum of the
1.8 V devices of the charge amplifier that runs from this rail. That figure
belongs to the first size of ``rect900_gb`` (6 stages of W = 40 um in
8 fingers at L = 0.15 um), from ``doc/studies/second-review/run.py``. A shunt
limiter is therefore placed on VOUT ahead of the charge amplifier. It takes
the excess load current above a set voltage, so the multiplier itself keeps
its size. The limiter gets its own limits file with a maximum-voltage row over
all fifteen points and at the highest input amplitude the node is specified
for, and a row for its leakage at 1.2 V, which adds to the 400 kOhm load.
Until it exists, the datasheet of ``rect900_gb`` must state the highest VOUT
over the fifteen points.

Touchstone view
---------------

The input impedance is swept over the band on the extracted RC netlist and
not on the schematic. The extraction of the first layout has 139.7 fF from
RF to VSS and 124.6 fF from RF to each pump node, which a schematic sweep
would leave out.

Verilog-A view
--------------

The behavioural model has a load axis. It tabulates the output current and
the input power against the input amplitude and the held VOUT, from held
runs of the tool's own benches, and models VOUT as that current source into
whatever load the integrator connects. The model is checked against the
transistor level at a second load as well as at 400 kOhm.

Limits of a retargeted design
-----------------------------

A design retargeted with ``size`` (for example ``--vout 1.8``) cannot be
judged against the limits of ``rect900``, whose corner vdd of 1.2 V is the
benches' target. ``argrectsizer signoff STEM`` therefore writes
``STEM.limits.toml`` from the design's request, with rows vout, pce, t90,
width and height at the new target, ``--pce`` and ``--side``, and
``STEM.toml`` beside it, and a STEM without its design file stops with an
error. Rows margin and the stretch rows need a traditional twin and the
2.4 GHz benches, so a design of your own leaves them out and its
configuration names them. The locked file stays that of ``rect900``.
