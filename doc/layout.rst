Layout generator
================

``argrectsizer layout DESIGN`` draws a design file as one row of stages and
prints the width and height of the core it drew. A design that the generator
can't draw is refused with one line that names the field, exit status 2 and
no file or folder written. This page gives the rules that the design file
must meet, how the row is placed, and the fixed spread of sizes that every
change of the generator is judged on.

The design file
---------------

The design file is checked whole before anything is drawn. You can rely on
these rules, and each refusal names the field that breaks one.

.. list-table::
   :header-rows: 1

   * - Field
     - Rule
   * - ``name``
     - a SPICE identifier (``[A-Za-z_][A-Za-z0-9_]*``), which is also the
       stem of every output file
   * - every key
     - known, at the top level and in each device and capacitor
   * - every number
     - a finite number (``NaN`` and ``Infinity`` are refused), whole where a
       count is meant, and every drawn size on the 5 nm grid
   * - ``stages``
     - 1 to 32
   * - ``devices``
     - exactly ``m1_k`` and ``m2_k`` for each stage k, on the nets of the
       chain: ``m1_k`` from ``v<k-1>`` to ``a<k>``, ``m2_k`` from ``a<k>`` to
       ``v<k>`` (``VSS`` below the first stage, ``VOUT`` above the last)
   * - ``body``
     - the drain in ``gb``, VSS in ``trad``, the node below the stage in
       ``dc``
   * - ``fingers``
     - even, 2 to 200, so that both end columns of diffusion carry the
       terminal that is not the pump node
   * - finger width and L
     - 0.42 um up to 100 um a finger, 0.15 um up to 20.2 um, where the
       kit's ``nfet_01v8_lvt`` bins hold a model
   * - ``capacitors``
     - exactly ``cc<k>`` (top ``a<k>``, bottom RF) and ``cs<k>`` (top
       ``v<k>``, bottom VSS) for each stage, sides 1 um to 1000 um
   * - ``stacked``
     - on a capacitor, ``true`` or ``false`` (left out when false), and a
       stacked capacitor at least 1.8 um on each side
   * - ``tie_diode_um``
     - ``gb`` and ``dc`` only, 0.5 um to 20 um, 1 um when left out
   * - ``request``
     - a valid request of the variant and stage count of the design

The row
-------

Each stage takes one column. M1 is mirrored about the middle of the band, so
that the pump node ``a<k>`` lies on the upper met2 track of both devices and
the stage output on the lower one. The pump node rises through a met2 to met4
stack between M1 and M2, and the output through a stack in the gap after M2.
Each stack feeds a met4 strap that lands on the top plate of its own
capacitor.

The columns are packed from the left. A device pair is placed as far left
as the pair before it allows, half a micron past its outline, and as far
left as its two capacitors allow. Each capacitor is placed as far left as its
row allows, a plate space and both plate enclosures past its neighbour, while
it still covers the strap that reaches it with half a micron to spare. A
column is therefore as wide as its widest part, and Cc and Cs of a stage can
differ in width and height in either order. Storage capacitors hang from the
band with their top edges in line, and coupling capacitors stand on it with
their bottom edges in line, so each strap reaches its plate whatever the
height. Each bottom plate is tied to its bus by a met3 tab as wide as the
plate.

A stacked capacitor has a ``cap_mim_m3_2`` over its ``cap_mim_m3_1`` on the
same footprint. The met4 plate is then the bottom plate of a capm2 of the same
size, and met5 over the capm2 is on the capacitor's bottom net. The met5 of
every run of stacked capacitors in a row is one sheet (RF over the coupling
row, VSS over the storage row), tied to the met3 bus under it by via stacks
along the whole bus. The VSS sheet runs on over the VSS strap to a met2 to
met5 tower over the VSS track, where the VSS port is labelled. These paths
carry the reactive RF current of every stage, which flows from RF through
each Cc and the device capacitances into Cs and back to VSS. On the 2 um met3
buses alone the extracted ``rect900_gb`` read an input power of 88 uW at tt
27 C, and with the sheets and towers 64.7 uW (steady bench on the reduced
netlist, of which 44.3 uW remains with every resistor scaled by 0.001).
Stacking costs no area, because the buses already lie a met4 plate space
(cap2m.2b) from the plates. Where the tracks are tall enough, the met4 of
``a<k>`` and ``v<k>`` covers their whole span.

Narrow fingers are contacted in every column. A drain column's met1 strip
joins the gate bar, which carries the same net, and the bar joins the drain
bus through its own vias. A source column's strip reaches below the
diffusion to the source bus. Each bus is at least 0.8 um high, so a via
stack fits on a track even at the kit's least finger width of 0.42 um. The
n+ rings of neighbours (p+ rings in ``trad``) are joined in met1 over the
full height of both ring sides, so devices of other finger widths along a
taper still join.

In ``gb`` the tie diode sits in the deep n-well left of the first device,
under a met2 pad of VSS that joins the VSS track. If it does not fit in the
deep n-well beside the devices, ``layout`` refuses ``tie_diode_um`` and
gives the largest side that fits.

Layout checks of the project
----------------------------

``make check-layout`` runs two checks on every built GDS. The guard-ring check
is described in the README. The plate check
(``python -m argrectsizer.checks.plates GDS ...``) reads the flattened GDS,
traces the nets from li to met5 with the MIM connectivity of SKY130 (a via3
inside a capm reaches the top plate, one outside every capm reaches met3,
and via4 inside a capm2 reaches its top plate), and names them from the port
labels. It fails a capacitor whose plates are one net, a top plate on RF or
VSS, met4 over a capm on another net than its top plate, two capacitors
sharing one top-plate net, a capm2 that is not in parallel with the capm
under it or has met5 of another net over it, and ports that are missing, off
metal or joined. It cannot tell a capacitor split into parallel
capms, which this chain never draws, from two capacitors shorted at their
top plates.

The spread of sizes
-------------------

The cells of ``designs/sizes/`` are written by ``designs/sizes.py``, except
``size_firstcut_gb``, which ``make firstcut`` writes with ``argrectsizer
size`` (page ``doc/size.rst``). They are listed in ``signoff/rect900.toml``
beside the two reference cells, so the
whole ``signoff run`` judges DRC, LVS and pex of each one, and
``make check-layout`` and ``make reduced`` run on each. The spread is fixed in
the script, and a test holds the committed files to it. Another test holds
``size_firstcut_gb`` to what ``size`` writes now. No sign-off bench
simulates these cells.

The table gives each cell's devices as W in um, fingers and L in um, the
capacitors at the kit's nominal 2 fF/um2, the core that ``layout`` printed and
the wiring capacitance that ``pex`` reported. Every cell passed DRC, LVS and
pex in the ``signoff run signoff/rect900.toml`` of ``.ci/run`` on a clean
clone of the change that added the stacked capacitors and their met5 sheets.
``size_firstcut_gb`` passed them in ``signoff run signoff/rect900.toml
--only drc,lvs,pex`` after its cut moved to the worst corner point, and its
core and wiring capacitance are from that run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Stages
     - M1
     - M2
     - Cc (pF)
     - Cs (pF)
     - Core (um)
     - Wiring (fF)
     - Covers
   * - ``size_gb_n2_w10``
     - 2
     - 10, 2, 0.15
     - 10, 2, 0.15
     - 1
     - 1
     - 45.96 x 69.98
     - 310
     - the fewest stages and fingers
   * - ``size_trad_n2_w10``
     - 2
     - 10, 2, 0.15
     - 10, 2, 0.15
     - 1
     - 1
     - 45.96 x 69.98
     - 250
     - its ``trad`` twin
   * - ``size_gb_n3_cc5_cs1``
     - 3
     - 60, 12, 0.15
     - 60, 12, 0.15
     - 5
     - 1
     - 127.44 x 107.48
     - 1258
     - the widest devices, Cc five times Cs
   * - ``size_trad_n3_cc1_cs5``
     - 3
     - 20, 4, 0.5
     - 20, 4, 0.5
     - 1
     - 5
     - 127.44 x 107.48
     - 937
     - Cs five times Cc
   * - ``size_gb_n4_l05``
     - 4
     - 20, 4, 0.5
     - 20, 4, 0.5
     - 2
     - 3
     - 128.92 x 109.98
     - 1272
     - L = 0.5 um
   * - ``size_gb_n4_min_finger``
     - 4
     - 5.04, 12, 0.15
     - 5.04, 12, 0.15
     - 1
     - 1
     - 80.97 x 115.4
     - 593
     - 0.42 um fingers
   * - ``size_trad_n4_min_finger``
     - 4
     - 3.36, 8, 0.5
     - 3.36, 8, 0.5
     - 1
     - 2
     - 90.61 x 165.4
     - 723
     - 0.42 um fingers, a Cc 5 um wide
   * - ``size_gb_n5_unequal_roles``
     - 5
     - 30, 6, 0.25
     - 20, 4, 0.35
     - 3
     - 2
     - 160.4 x 109.98
     - 1653
     - M1 and M2 of other sizes
   * - ``size_trad_n5_f6``
     - 5
     - 30, 6, 0.35
     - 30, 6, 0.35
     - 1.5
     - 4.5
     - 210.4 x 113.73
     - 1625
     - six fingers, Cs three times Cc
   * - ``size_gb_n6_taper``
     - 6
     - 60 to 19.98, 12, 0.15
     - 60 to 19.98, 12, 0.15
     - 5 to 1
     - 3
     - 191.88 x 153.31
     - 2385
     - devices and Cc tapered along the chain
   * - ``size_trad_n6_taper``
     - 6
     - 16 to 40, 8, 0.15
     - 16 to 40, 8, 0.15
     - 2
     - 1 to 4
     - 161.88 x 139.98
     - 1521
     - devices and Cs growing along the chain
   * - ``size_gb_n6_w10_f8``
     - 6
     - 10, 8, 0.15
     - 10, 8, 0.15
     - 2
     - 2
     - 131.88 x 116.23
     - 1447
     - 1.25 um fingers with a 0.5 um tie diode
   * - ``size_trad_n6_w10_f8``
     - 6
     - 10, 8, 0.15
     - 10, 8, 0.15
     - 2
     - 2
     - 131.88 x 116.23
     - 1308
     - its ``trad`` twin, which has no tie diode
   * - ``size_gb_n7_w40``
     - 7
     - 40, 8, 0.15
     - 40, 8, 0.15
     - 4
     - 1.5
     - 188.36 x 129.98
     - 2539
     - seven stages of the reference devices
   * - ``size_gb_n8_w10_f12``
     - 8
     - 10.2, 12, 0.15
     - 10.2, 12, 0.15
     - 1
     - 1
     - 156.81 x 82.49
     - 1164
     - the most stages, 0.85 um fingers
   * - ``size_trad_n8_w10_f12``
     - 8
     - 10.2, 12, 0.15
     - 10.2, 12, 0.15
     - 1
     - 1
     - 156.81 x 82.49
     - 992
     - its ``trad`` twin
   * - ``size_gb_n4_stacked``
     - 4
     - 20, 4, 0.15
     - 20, 4, 0.15
     - 1, stacked
     - 3, stacked
     - 108.92 x 112.48
     - 1038
     - Cc and Cs stacked, Cc only 4 um wide
   * - ``size_trad_n3_stacked_cs``
     - 3
     - 30, 6, 0.15
     - 30, 6, 0.15
     - 1.5
     - 4, stacked
     - 67.44 x 107.48
     - 840
     - only Cs stacked, at more than twice Cc
   * - ``size_firstcut_gb``
     - 5
     - 53.58, 12, 0.5
     - 53.58, 12, 0.5
     - 7.04, stacked
     - 7.04, stacked
     - 147.97 x 147.99
     - 3523
     - the first cut of the reference request, written by ``size``

Note that several cells are wider than the 150 um of rows width and height.
Those rows judge ``rect900_gb`` only, and the spread tests the generator, not
a block.
