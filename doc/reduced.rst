Reduced netlist
===============

Every row of the specification is judged on the extracted layout, and the
benches of ``signoff run`` simulate the project's reduced netlist
``build/reduced/{cell}.spice`` in place of Magic's R+C netlist. The
reduction keeps every capacitor and every drawn device of Magic's netlist
and replaces the resistor network of each net by the exact DC equivalent
between a few kept nodes. It cuts a 1 us transient of ``rect900_gb`` from
about 20 s with KLU to 2 s and moves VOUT by at most 1.1 mV. These figures,
like every figure on this page, were taken on the first size of both cells
(6 stages of W = 40 um in 8 fingers at L = 0.15 um, Cc = Cs of 22.68 um by
64 um in single MIM), which came before the 8-stage reference and the
5-stage size that ``size`` chose, and were written at commits 0f22dd7 and
84da117.

Making it
---------

``make reduced`` builds the layouts, runs
``signoff extract -D reduced= signoff/rect900.toml CELL`` for each cell,
which writes Magic's netlist to ``build/extracted/CELL.spice``, and then
runs::

    python -m argrectsizer.reduce build/extracted/CELL.spice build/netlist/CELL.spice -o build/reduced/CELL.spice

The empty ``reduced`` variable takes the project's netlist away for the
extraction, because ``signoff extract`` otherwise refuses to run while
``build/reduced/CELL.spice`` does not exist yet. ``signoff extract`` writes
no netlist for a layout that does not match its schematic, so only a
matching layout is ever reduced.

The reduction works net by net. The nodes that it keeps are:

- the port, and the node that carries the net's own name (``a1``, ``v1``),
- one node for each terminal of each drawn device, which joins that
  terminal of all of its fingers,
- each terminal of a MIM capacitor and of the tie diode.

Every other node is eliminated by the Schur complement of the net's
conductance matrix, so the resistance between any two kept nodes is that of
Magic's network at DC. A resistor that joins two fingers of the same
terminal disappears, because the fingers are joined. Each wiring capacitor
is moved, with its full value, onto the kept node that its end reaches
through the lowest series resistance.

The fingers of a drawn device are found by their nets: gate, the two
channel ends in either order, and body. A finger whose nets match no device
of the schematic stops the reduction with a one-line error, as do a node
that reaches no kept node, an element type that the reduction does not know
and a garbled line. Each drawn transistor becomes one instance with the
fingers' width, ``m`` equal to the finger count and the mean drain and
source areas and perimeters of its fingers. Kept nodes other than the net's
own are named ``NET__DEVICE_TERMINAL`` (``a2__m1_2_s``, ``RF__cc1_2``),
which follows the form ``NET__*`` of the other pieces of a net.

.. list-table:: Netlists of the first layout
   :header-rows: 1

   * - Cell
     - Magic's netlist
     - Reduced netlist
   * - ``rect900_gb``
     - 96 fingers, 13 other devices, 2494 resistors, 106 capacitors
     - 12 transistors, 13 other devices, 157 resistors, 106 capacitors
       (2139.1 fF), 77 nodes
   * - ``rect900_trad``
     - 96 fingers, 12 other devices, 7086 resistors, 85 capacitors
     - 12 transistors, 12 other devices, 206 resistors, 85 capacitors
       (1884.5 fF), 75 nodes

``signoff run`` matches each reduced netlist against its schematic in
``lvs`` and finds all of Magic's wiring capacitance in it in ``pex``.

Device form
-----------

The schematic writes each transistor in the same form as the reduced
netlist: the width of one finger, ``m`` equal to the finger count, and the
areas and perimeters of one finger. The ``nf`` form read 17.5 mV higher than
single fingers at ss -40 C. The perimeters include the gate edges, because
the kit's ``nfet_01v8_lvt`` models set ``permod = 1`` and Magic extracts
them that way. A finger of 5 um with a full diffusion column on each side
then has a drain perimeter of 5.29 um where the first layout's schematic
had 0.29 um. The drain and source areas and perimeters of the schematic now
equal those of the reduced netlist for both cells of the first layout.

Comparison with Magic's netlist
-------------------------------

The reduction is held to Magic's netlist by a second simulation.
``python -m argrectsizer.compare`` runs the same transient on both: 1 us
(900 RF periods) from zero, a 0.65 V peak sine at 900 MHz into RF,
400 kOhm in parallel with 10 pF on VOUT, trapezoidal integration with a
maximum step of T/20, one thread, and the corner header that the project
builds from ``signoff/rect900.limits.toml``. VOUT is the mean over the last
90 periods. The command fails when VOUT of the reduced netlist differs from
Magic's by more than 3 mV at any point. CI runs ``make compare``, which is
the tt point of ``rect900_gb`` with Magic's netlist on KLU.

The table holds figures of the first size, written at commit 84da117, and
was made after ``make reduced`` by::

    python -m argrectsizer.compare --cell rect900_gb --point tt:27 ss:-40 ff:85 \
        --views schematic magic magic-klu reduced --workers 4 --out build/compare/gb
    python -m argrectsizer.compare --cell rect900_trad --point tt:27 \
        --views schematic magic magic-klu reduced --workers 4 --out build/compare/trad

Four runs shared an 8-core machine at a time, so the times are those of a
loaded machine. The schematic and reduced runs of the table were made on
ngspice's default solver. Every deck that the tool writes now takes KLU from
``simulation.py``, the reduced view of the comparison included, and only the
``magic`` view keeps the default solver. The transient time is ngspice's own
figure for the analysis, without loading the models.

.. list-table:: VOUT after 1 us, run time and equations
   :header-rows: 1

   * - Cell
     - Point
     - Netlist
     - VOUT
     - Transient
     - Equations
   * - ``rect900_gb``
     - tt 27 C
     - schematic
     - 1.2229 V
     - 2.03 s
     - 76
   * -
     -
     - Magic, default solver
     - 1.0866 V
     - 40.74 s
     - 995
   * -
     -
     - Magic, KLU
     - 1.0866 V
     - 24.18 s
     - 995
   * -
     -
     - reduced
     - 1.0874 V
     - 3.43 s
     - 139
   * - ``rect900_gb``
     - ss -40 C
     - schematic
     - 0.6864 V
     - 1.53 s
     - 76
   * -
     -
     - Magic, default solver
     - 0.5687 V
     - 38.80 s
     - 995
   * -
     -
     - Magic, KLU
     - 0.5687 V
     - 24.51 s
     - 995
   * -
     -
     - reduced
     - 0.5691 V
     - 1.98 s
     - 139
   * - ``rect900_gb``
     - ff 85 C
     - schematic
     - 1.7281 V
     - 1.14 s
     - 76
   * -
     -
     - Magic, default solver
     - 1.5820 V
     - 39.51 s
     - 995
   * -
     -
     - Magic, KLU
     - 1.5820 V
     - 22.75 s
     - 995
   * -
     -
     - reduced
     - 1.5831 V
     - 2.03 s
     - 139
   * - ``rect900_trad``
     - tt 27 C
     - schematic
     - 0.6129 V
     - 1.11 s
     - 75
   * -
     -
     - Magic, default solver
     - 0.5576 V
     - 164.23 s
     - 1099
   * -
     -
     - Magic, KLU
     - 0.5576 V
     - 40.09 s
     - 1099
   * -
     -
     - reduced
     - 0.5578 V
     - 3.06 s
     - 136

The reduced netlist lies 0.73 mV above Magic's at tt, 0.39 mV at ss -40 C
and 1.11 mV at ff 85 C for ``rect900_gb``, and 0.23 mV above at tt for
``rect900_trad``, so all four points hold the 3 mV limit. Every run took
18,100 to 18,500 timepoints, so the gain is the cost of one step: the
reduced netlist runs 7 to 13 times faster than Magic's on KLU and 12 to 54
times faster than on the default solver. The schematic reads 136 mV more
than the extraction at tt after 1 us for ``rect900_gb``, which is the cost
of the wiring that the benches now see.

The table was made on the layout of the current generator, in which drain
columns join the gate bar and each capacitor is placed against its own
strap (page *Layout generator*). The first layout, compared in the same way,
gave VOUT up to 1.0 mV higher and the same differences within 0.03 mV.
