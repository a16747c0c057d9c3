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
       ``dc``, or the device's source where ``tie`` is given
   * - ``tie``
     - on a device, ``"source"`` only, in ``gb`` and ``dc`` only, and with
       ``body`` equal to ``source`` (left out on every other device)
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
each Cc and the device capacitances into Cs and back to VSS. On an early
size, seven stages of 100 um from the fourth hand pass of the page *Sizing
study* (section Extracted pass), the 2 um met3 buses alone read an input
power of 88 uW at tt 27 C, and the sheets and towers brought it to 64.7 uW
(steady bench on the reduced netlist, of which 44.3 uW remains with every
resistor scaled by 0.001). The committed 5-stage ``rect900_gb`` takes 33.02 uW at
tt 27 C (sign-off table of the page *Sizing study*).
Stacking costs no area, because the buses already lie a met4 plate space
(cap2m.2b) from the plates. Where the tracks are tall enough, the met4 of
``a<k>`` and ``v<k>`` covers their whole span.

Every gate finger runs from a poly bar above the diffusion to a second bar
below it, and each bar carries a row of licon, li, mcon and met1 along its
whole length. A drain column's met1 strip reaches both bars, which carry the
same net, and the upper bar joins the drain bus through its own vias.
A source column's strip stops a met1 space above the lower bar's met1. The
lower bar lies 0.25 um below the diffusion, like the upper one above it,
except on fingers narrower than 0.58 um. There it moves down until one via1
fits between the source strip and the source bus, which lies below the
middle of the device (0.41 um at the kit's least finger width of 0.42 um).
Each bus is at least 0.8 um high, so a via stack fits on a track even at
that width. The
n+ rings of neighbours (p+ rings in ``trad``) are joined in met1 along their
top and bottom sides. Where the rings differ in height, each bridge reaches
from the side of the shorter ring outwards over the side of the taller one,
so devices of other finger widths still join, but it is never taller than
3 um (see Large met1 between the stages).

In ``gb`` the tie diode sits in the deep n-well left of the first device,
under a met2 pad of VSS that joins the VSS track. If it does not fit in the
deep n-well beside the devices, ``layout`` refuses ``tie_diode_um`` and
gives the largest side that fits.

Gate contacts at both ends
--------------------------

A finger fed from one end keeps its far end behind the whole poly length of
the finger, and the gate current of a diode-connected device flows at the RF
frequency. The lower bar was added to every primitive for that reason, and
it makes every device 0.49 um taller (0.65 um at 0.42 um fingers). The
width of every cell stays the same. The design scripts fill a 148 um square,
so they now give ``rect900_gb`` and ``rect900_trad`` capacitors 63.76 um tall
in place of 64 um (4.24 pF a stacked capacitor), and ``size`` gives the first
cut 7.02 pF in place of 7.04 pF.

.. list-table:: Cells before and after the lower bars
   :header-rows: 1

   * - Cell
     - One contact (um)
     - Both, same design file (um)
     - Both, regenerated (um)
   * - ``rect900_gb``
     - 147.96 x 147.98
     - 147.96 x 148.47
     - 147.96 x 147.99
   * - ``size_firstcut_gb``
     - 147.97 x 147.99
     - 147.97 x 148.47
     - 147.97 x 148.00

``argrectsizer bench`` ran ``rect900_gb`` on its reduced netlist with the
well junctions at fs and ss at 27 C and at fs -40 C, three times. The first
runs (``one_end``) used the layout of commit aae3f97, which contacts each
finger at the upper bar only. The second ones (``both_ends``) used the new
layout of the same design file, so the contacts are the only change besides
the 0.49 um. The third ones (``both_ends_regen``) used the regenerated
design file, which is what ``signoff run`` now judges. The first runs were
made in a checkout of commit aae3f97 after ``make
build/reduced/rect900_gb.spice``. Each run wrote
``build/bench/RUN/rect900_gb/steady.csv``, for example with
``argrectsizer bench designs/rect900_gb.json --corners fs,ss --temps 27 --out
build/bench/both_ends_27``, and the tables are kept as
``doc/studies/gatecontacts/RUN.csv`` (``RUN`` is ``one_end_27``,
``both_ends_m40``, ``both_ends_regen_firstcut`` and so on).

.. list-table:: ``rect900_gb``, reduced netlist with the well junctions
   :header-rows: 1

   * - Point
     - Layout
     - VOUT (V)
     - Input power (uW)
     - PCE (%)
   * - fs 27 C
     - one contact
     - 1.6159
     - 48.327
     - 13.51
   * - fs 27 C
     - both ends
     - 1.6100
     - 47.432
     - 13.66
   * - fs 27 C
     - both ends, regenerated
     - 1.6089
     - 47.408
     - 13.65
   * - ss 27 C
     - one contact
     - 1.7577
     - 50.693
     - 15.24
   * - ss 27 C
     - both ends
     - 1.7512
     - 49.765
     - 15.41
   * - ss 27 C
     - both ends, regenerated
     - 1.7501
     - 49.729
     - 15.40
   * - fs -40 C
     - one contact
     - 1.1835
     - 37.702
     - 9.29
   * - fs -40 C
     - both ends
     - 1.1775
     - 36.897
     - 9.39
   * - fs -40 C
     - both ends, regenerated
     - 1.1764
     - 36.875
     - 9.38

The second contact saves 0.80 to 0.93 uW of input power and gains 0.10 to
0.17 points of PCE, but it costs 5.9 to 6.5 mV of VOUT, so row vout at fs
-40 C moves further from its 1.2 V. The first cut (5 stages, L = 0.5 um,
fingers of 4.465 um) gained 0.24 points at fs 27 C, from 20.01 % (31.082 uW)
to 20.25 % (30.542 uW), and lost 4.3 mV (``one_end_firstcut`` and
``both_ends_firstcut``). That is less than the 0.5 to 0.7 points of the
6-stage probe in section Measured on the extracted layout of the
architecture, whose fingers were 5 um at L = 0.35 um (14.3 squares against
8.9 here) and which had no well junctions.

The gain matches a hand estimate of the gate loss. The kit's Magic
extraction rules give poly 48.2 Ohm per square, so a finger of 5 um at
L = 0.15 um has 33.3 squares and 1607 Ohm along its gate. Its RC corner
lies far above 900 MHz (1607 Ohm times about 1.6 fF is 2.6 ps), so the
gate current enters evenly along the finger. The loss is then that of R/3 =
536 Ohm when one end is contacted and R/12 = 134 Ohm when both are. A
second simulation of one such finger at fs 27 C, with its gate, drain and
body at 0 V and its source driven with 0.1 - 0.6 cos(wt) V (a pump node
swinging 0.6 V and VOUT/2n = 0.1 V), gave 3.77 uA rms of gate current
(``doc/studies/gatecontacts/gate_current.sp`` and ``.txt``).
The 0.25 um poly stub from the diffusion to the bar (80 Ohm) and the bar's
9 licons at 152 Ohm each (135 Ohm for each finger's share) are halved by
the second end as well. For the 128 fingers this gives

    128 x (3.77 uA)^2 x (536 - 134 + (215 - 108)) Ohm = 0.93 uW,

beside the 0.90 uW that the input power fell at fs 27 C. At the same VOUT
that would lift PCE by 13.51 % x 0.93 / 48.33 = 0.26 points, and the 5.9 mV
that VOUT fell takes 0.10 points, which leaves 0.16 points against the
0.15 measured.

The reduced netlist joins the gates of a device's fingers at one node.
Between that node and the drain node it reads 135.1 Ohm for each M1 of 8
fingers (1081 Ohm a finger) with one contact, and 69.9 Ohm (559 Ohm a
finger) with both, and each M2 reads 0.8 Ohm less
(``doc/studies/gatecontacts/gate_resistance.py`` on both reduced netlists,
output in ``gate_resistance.txt``). The same hand figures with the gate
lumped at the middle of the finger give 803 + 80 + 135 = 1018 Ohm and half
of that, 509 Ohm, 6 % and 9 % below the extraction.

Part of the VOUT that is lost comes from the added metal and poly. Magic's wiring
capacitance of ``rect900_gb`` rose from 3549.1 fF to 3577.7 fF with the
same design file. In the regenerated one each pump node ``a<k>`` (M2's gate)
carries 1.21 to 1.24 fF more than before, and so does each ``v<k>``
(``doc/studies/gatecontacts/node_capacitance.py``, output in
``node_capacitance.txt``). Against the 4.24 pF of each Cc, 1.21 fF takes
0.03 % of the pump swing, or about 3 mV of VOUT over 16 diodes at 0.6 V.
The rest of the 5.9 mV was not traced.

Body tied to the source
-----------------------

Each device of ``gb`` sits in its own p-well, which its p+ ring contacts.
The ring's side columns cross both met2 buses of the device, and a via1 on
each side column where it crosses the drain bus ties the p-well to the
drain, which is the gate of the diode-connected device. A device with
``"tie": "source"`` in the design file gets these two via1 groups on the
source bus instead, and none on the drain bus, so its p-well is on its
source net. The schematic writes the source as the device's body pin.
Nothing else is drawn differently, so the cell keeps its size. Every
reference cell and every cell of the spread draws as before, and an XOR of
the old and new GDS is empty on every layer.

You can tie any device of ``rect900_gb``. Each one was tied in a copy of
its own, named ``rect900_gb_b2s_`` and the device, and run through the
three checks of the next section and ``signoff run --only drc,lvs`` (Magic's
full DRC and the KLayout deck).

.. list-table:: ``rect900_gb`` with one device tied to its source
   :header-rows: 1

   * - Device
     - Drain
     - Body and source
     - Guard ring, plates, gate contacts
     - DRC
     - LVS
   * - ``m1_1``
     - VSS
     - ``a1``
     - pass
     - pass
     - pass
   * - ``m2_1``
     - ``a1``
     - ``v1``
     - pass
     - pass
     - pass
   * - ``m1_2``
     - ``v1``
     - ``a2``
     - pass
     - pass
     - pass
   * - ``m2_2``
     - ``a2``
     - ``v2``
     - pass
     - pass
     - pass
   * - ``m1_3``
     - ``v2``
     - ``a3``
     - pass
     - pass
     - pass
   * - ``m2_3``
     - ``a3``
     - ``v3``
     - pass
     - pass
     - pass
   * - ``m1_4``
     - ``v3``
     - ``a4``
     - pass
     - pass
     - pass
   * - ``m2_4``
     - ``a4``
     - ``v4``
     - pass
     - pass
     - pass
   * - ``m1_5``
     - ``v4``
     - ``a5``
     - pass
     - pass
     - pass
   * - ``m2_5``
     - ``a5``
     - VOUT
     - pass
     - pass
     - pass

LVS sees the tie. The layout with ``m2_3`` tied, compared with the untied
schematic, fails with unmatched nets. In the reduced netlists of the copies
with ``m2_5`` and ``m1_1`` tied, the body terminal of the tied device lies on
its source net (VOUT and ``a1``), so the benches can place its well junction
there. With ``m2_5`` tied, that junction has VOUT on both sides, because the
deep n-well is on VOUT as well.

``python tests/faults/make_bulk_to_source.py DEVICE`` writes the planted
fault ``bulk_to_source``, a patch of ``designs/rect900_gb.json`` that ties
one device to its source (``m2_5`` when no device is given).

Layout checks of the project
----------------------------

``make check-layout`` runs three checks on every built GDS. The guard-ring
check is described in the README. The gate contact check
(``python -m argrectsizer.checks.gate_contacts GDS ...``) takes every gate
(poly over diffusion) of the flattened GDS, finds the poly that it runs into
past each edge of its diffusion, and requires a licon inside that piece of
poly under li that carries an mcon under met1. It fails a finger whose poly
stops at the diffusion on one side, whose two ends are one piece of poly
(one contact would then serve both), or whose end has no such contact, and
it names the primitive and the finger's centre. The plate check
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
the wiring capacitance that ``pex`` reported. The cores and wiring
capacitances are those of ``signoff run signoff/rect900.toml --only
drc,lvs,pex`` after every finger got its lower gate bar, in which every cell
passed DRC, LVS and pex. The table of commit aae3f97 had each height
0.49 um lower (0.65 um at 0.42 um fingers) and each wiring capacitance 2 to
42 fF lower.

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
     - 45.96 x 70.47
     - 315
     - the fewest stages and fingers
   * - ``size_trad_n2_w10``
     - 2
     - 10, 2, 0.15
     - 10, 2, 0.15
     - 1
     - 1
     - 45.96 x 70.47
     - 252
     - its ``trad`` twin
   * - ``size_gb_n3_cc5_cs1``
     - 3
     - 60, 12, 0.15
     - 60, 12, 0.15
     - 5
     - 1
     - 127.44 x 107.97
     - 1275
     - the widest devices, Cc five times Cs
   * - ``size_trad_n3_cc1_cs5``
     - 3
     - 20, 4, 0.5
     - 20, 4, 0.5
     - 1
     - 5
     - 127.44 x 107.97
     - 943
     - Cs five times Cc
   * - ``size_gb_n4_l05``
     - 4
     - 20, 4, 0.5
     - 20, 4, 0.5
     - 2
     - 3
     - 128.92 x 110.47
     - 1286
     - L = 0.5 um
   * - ``size_gb_n4_min_finger``
     - 4
     - 5.04, 12, 0.15
     - 5.04, 12, 0.15
     - 1
     - 1
     - 80.97 x 116.05
     - 610
     - 0.42 um fingers
   * - ``size_trad_n4_min_finger``
     - 4
     - 3.36, 8, 0.5
     - 3.36, 8, 0.5
     - 1
     - 2
     - 90.61 x 166.05
     - 732
     - 0.42 um fingers, a Cc 5 um wide
   * - ``size_gb_n5_unequal_roles``
     - 5
     - 30, 6, 0.25
     - 20, 4, 0.35
     - 3
     - 2
     - 160.4 x 110.47
     - 1673
     - M1 and M2 of other sizes
   * - ``size_trad_n5_f6``
     - 5
     - 30, 6, 0.35
     - 30, 6, 0.35
     - 1.5
     - 4.5
     - 210.4 x 114.22
     - 1639
     - six fingers, Cs three times Cc
   * - ``size_gb_n6_taper``
     - 6
     - 60 to 19.98, 12, 0.15
     - 60 to 19.98, 12, 0.15
     - 5 to 1
     - 3
     - 191.88 x 153.8
     - 2414
     - devices and Cc tapered along the chain
   * - ``size_trad_n6_taper``
     - 6
     - 16 to 40, 8, 0.15
     - 16 to 40, 8, 0.15
     - 2
     - 1 to 4
     - 161.88 x 140.47
     - 1539
     - devices and Cs growing along the chain
   * - ``size_gb_n6_w10_f8``
     - 6
     - 10, 8, 0.15
     - 10, 8, 0.15
     - 2
     - 2
     - 131.88 x 116.72
     - 1478
     - 1.25 um fingers with a 0.5 um tie diode
   * - ``size_trad_n6_w10_f8``
     - 6
     - 10, 8, 0.15
     - 10, 8, 0.15
     - 2
     - 2
     - 131.88 x 116.72
     - 1335
     - its ``trad`` twin, which has no tie diode
   * - ``size_gb_n7_w40``
     - 7
     - 40, 8, 0.15
     - 40, 8, 0.15
     - 4
     - 1.5
     - 188.36 x 130.47
     - 2568
     - seven stages of the reference devices
   * - ``size_gb_n8_w10_f12``
     - 8
     - 10.2, 12, 0.15
     - 10.2, 12, 0.15
     - 1
     - 1
     - 156.81 x 82.98
     - 1206
     - the most stages, 0.85 um fingers
   * - ``size_trad_n8_w10_f12``
     - 8
     - 10.2, 12, 0.15
     - 10.2, 12, 0.15
     - 1
     - 1
     - 156.81 x 82.98
     - 1031
     - its ``trad`` twin
   * - ``size_gb_n4_stacked``
     - 4
     - 20, 4, 0.15
     - 20, 4, 0.15
     - 1, stacked
     - 3, stacked
     - 108.92 x 112.97
     - 1050
     - Cc and Cs stacked, Cc only 4 um wide
   * - ``size_trad_n3_stacked_cs``
     - 3
     - 30, 6, 0.15
     - 30, 6, 0.15
     - 1.5
     - 4, stacked
     - 67.44 x 107.97
     - 847
     - only Cs stacked, at more than twice Cc
   * - ``size_gb_n2_narrow_m1``
     - 2
     - 9.76, 16, 0.5
     - 12.62, 2, 0.45
     - 9.48
     - 16.89, stacked
     - 148 x 148
     - 2535
     - M1 and M2 of other finger widths, a random draw of the sizing study
   * - ``size_firstcut_gb``
     - 5
     - 53.58, 12, 0.5
     - 53.58, 12, 0.5
     - 7.02, stacked
     - 7.02, stacked
     - 147.97 x 148
     - 3540
     - the first cut of the reference request, written by ``size``

Note that several cells are wider than the 150 um of rows width and height.
Those rows judge ``rect900_gb`` only, and the spread tests the generator, not
a block.

``size_gb_n2_narrow_m1`` was added later, and its wiring capacitance comes
from a ``pex`` run of that cell alone. Its plates are given in um in the
script (71.02 x 66.77 um for Cc, 71.02 x 59.45 um for Cs), because they are
those of the drawn design and a height computed from the capacitance would
round them off.

Coverage of the sizing study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``size`` draws its trials from a wider space than the spread holds. The table
compares the two.

.. list-table::
   :header-rows: 1

   * - Size
     - Drawn by the study
     - Held by the spread
   * - Stages
     - 2 to 8
     - 2 to 8
   * - W
     - 10 to 100 um, log-uniform
     - 3.36 to 60 um
   * - Finger width
     - 0.5 to 7 um, M1 and M2 apart
     - 0.42 to 6.31 um, equal within a stage except in
       ``size_gb_n2_narrow_m1``
   * - Fingers
     - even, 2 to 200 (W over the finger width)
     - 2 to 16
   * - L
     - 0.15 to 0.6 um in 0.05 um steps
     - 0.15, 0.25, 0.35, 0.45 and 0.5 um
   * - Cc and Cs
     - one plate width, Cc taking 0.2 to 0.8 of the plate height, plates as
       large as the 148 um square allows
     - Cc to Cs from 1:5 to 5:1 in capacitance, mostly 1 to 5 pF on plates
       of their own widths, and only ``size_firstcut_gb`` and
       ``size_gb_n2_narrow_m1`` filling the square
   * - Stacking
     - Cc and Cs each stacked or not
     - both stacked, Cs alone stacked, or neither

The spread therefore does not hold W above 60 um, finger widths above
6.31 um, more than 16 fingers, L of 0.55 and 0.6 um, or a stacked Cc over a
plain Cs. Wide plates, which set wide gaps between the stages, appear in two
cells only. The random draws of the next section cover part of that space in
DRC and LVS.

Large met1 between the stages
-----------------------------

A bridge between two rings that was drawn over the full height of both ring
sides became large met1 (wider than 3 um, rule met1.3a in Magic's deck,
m1.3ab in the KLayout deck) where the rings differ by more than 2.71 um in
height and lie more than 2.42 um apart. Met1 attached to large met1 and
within 0.28 um of it must keep 0.28 um from other such met1. Where the bridge
ends on the shorter ring, that ring's side column next to the bridge and its
side past the bridge are both in that halo and meet only at a corner of the
bridge, which Magic's full DRC flags as a spacing of zero. The KLayout
deck, LVS and the own layout checks all pass such a cell. The fault was
found in a random draw from the study's space (2 stages, M1 in 16 fingers of
0.61 um, M2 in 2 fingers of 6.31 um, plates 71.02 um wide), whose rings
differ by 2.85 um across the 37 um between its stages. That draw is held in the spread as ``size_gb_n2_narrow_m1``.

The router now holds each bridge to 3 um in height from the side of the
shorter ring. It meets the taller ring on its side column, so no bridge is
large met1. The change moves no shape of the 21 cells that were signed off
before it, whose rings never differed by more than 0.56 um. Their GDS
geometry is the same on every layer, so ``rect900_gb`` and ``rect900_trad``
are still 148 x 148 um. A unit test draws every design and requires that no
met1 lies within 0.28 um of large met1 without being part of it, and
``tests/cases/patches/undo_met1_spacing.patch`` puts the old bridge back as a
deliberate test bug.

``python doc/studies/random-draw/run.py`` draws designs from the study's
space as ``size`` does (an Unfit candidate is drawn again), builds each
design file with the study's own plate fit into the 148 um square, lays it
out under ``/tmp/random-draw`` and runs the three own checks on each GDS and
one ``signoff run --only drc,lvs`` over all of them. It writes one row per design
to ``doc/studies/random-draw/draws.csv`` and the counts below to
``summary.txt`` beside it. The column Held counts the designs with at least
one bridge that the new rule holds to 3 um. The seeds 20261225 and 1225 are
those of the earlier draw that found the fault, but the script draws its own
designs from them, which differ from that draw's.

.. list-table:: Random draws, designs that pass each check
   :header-rows: 1

   * - Seed
     - Designs
     - Drawn again
     - Held
     - Guard ring
     - Plates
     - Gate contacts
     - DRC
     - LVS
   * - 20261225
     - 12
     - 12
     - 0
     - 12
     - 12
     - 12
     - 12
     - 12
   * - 1225
     - 24
     - 14
     - 1
     - 24
     - 24
     - 24
     - 24
     - 24
   * - 7919
     - 24
     - 19
     - 0
     - 24
     - 24
     - 24
     - 24
     - 24

The same 60 designs were drawn once more in a copy of the sources with the
test bug applied. There ``draw1225_10_gb`` (2 stages, M1 in 2 fingers of
6.87 um, M2 in 44 fingers of 1.195 um), the one design with a held bridge,
failed met1.3a in Magic and all the others passed. Only one draw in 60
reaches the fault, so a clean random draw says little about it, and the
spread cell and the unit test are what hold the fix.
