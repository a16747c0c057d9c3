Sizing study
============

The first reference size of ``rect900_gb`` and ``rect900_trad`` comes from a
study inside the 150 um core, made with the tool's own steady bench
(``argrectsizer.bench.run_steady``) and corner decks (``corners.py``, which
load the same process, resistor and capacitor corners as ``signoff``). Every
candidate is placed by the layout generator's ``footprint()`` in a 148 um
square: the stages, W and finger count are chosen, and the widest and then
tallest capacitors that fit are taken. Cc and Cs share the plate height
equally unless the table says otherwise. The schematic carries the areas and
perimeters of the drawn fingers, and a stacked capacitor is a
``cap_mim_m3_2`` over a ``cap_mim_m3_1`` of the same size. L is 0.15 um
throughout. The capacitances in the tables are at the kit's nominal
2 fF/um2 for each layer.

Schematic passes
----------------

The first four passes simulated the schematic at ss -40 C (row vout) and
ss 27 C (row pce), because the architecture names ss -40 C as the slowest
point (``python3 doc/studies/sizing/run.py --pass first`` and so on, with
their tables in ``doc/studies/sizing/first.csv`` to ``fourth.csv``). The
table keeps the equal split at each size.

.. list-table::
   :header-rows: 1

   * - Stages
     - W (um)
     - Fingers
     - MIM
     - Cc = Cs (pF)
     - VOUT ss -40 C (V)
     - PCE ss 27 C (%)
   * - 6
     - 40
     - 8
     - single
     - 2.89
     - 1.108
     - 19.90
   * - 6
     - 20
     - 4
     - stacked
     - 5.79
     - 1.078
     - 18.12
   * - 6
     - 40
     - 8
     - stacked
     - 5.79
     - 1.215
     - 20.77
   * - 6
     - 100
     - 8
     - stacked
     - 5.44
     - 1.260
     - 23.00
   * - 7
     - 30
     - 6
     - single
     - 2.46
     - 1.175
     - 17.95
   * - 7
     - 40
     - 8
     - stacked
     - 4.92
     - 1.342
     - 19.97
   * - 7
     - 100
     - 10
     - stacked
     - 4.72
     - 1.365
     - 21.71
   * - 8
     - 40
     - 8
     - stacked
     - 4.25
     - 1.454
     - 19.14
   * - 8
     - 100
     - 8
     - stacked
     - 4.00
     - 1.430
     - 20.59
   * - 5
     - 100
     - 8
     - stacked
     - 6.63
     - 1.145
     - 24.30

Stacking is worth about 110 mV at ss -40 C (1.108 V against 1.215 V at six
stages of 40 um). A shift of the plate height between Cc and Cs by a fifth
either way cost 3 to 22 mV, so the equal split stays. Wider devices raised
both figures up to about 100 um, and every added stage raised VOUT by about
100 mV and cut PCE by about 1.5 points. In the schematic, seven stages of
100 um in 10 fingers met both rows at ss, which the fourth pass chose.

Extracted pass
--------------

The size of the fourth pass, drawn and extracted, read 2.069 V and a PCE of
12.2 % at tt 27 C on the reduced netlist, against 2.251 V and 26.4 % on its
schematic. Its input power had nearly doubled (88 uW against 48 uW). Every
pump node swings with RF, so a reactive current of several mA flows from RF
through each Cc and the device capacitances into Cs and back to VSS, and it
heats every ohm on that path. Scaling each net's resistors by 0.001 in turn
showed VSS as the largest loss, then the pump and output nets, then RF. The
met5 sheets and towers of the layout generator (*Layout generator*) brought
the input power down to 64.7 uW. Most of the remaining 20 uW is in the
devices themselves, mainly in the gate poly, which is contacted at one end
(about 183 Ohm for each device of 10 um fingers). Its loss grows with the
square of the finger width, which is why the schematic passes, without
wiring resistance, favoured wide fingers.

The schematic passes also missed that fs, not ss, is the worst corner of
both rows in the extraction. The last pass therefore drew, extracted and
reduced each candidate and ran the steady bench at ss and fs, -40 C for
VOUT and 27 C for PCE (``python3 doc/studies/sizing/extracted.py``, table in
``doc/studies/sizing/extracted.csv``). Fingers are about 5 um wide. Seven
stages of 80 um or more in 5 um fingers, and eight of 60 um in twelve, leave
no room for the capacitors in the row.

.. list-table::
   :header-rows: 1

   * - Stages
     - W (um)
     - Fingers
     - Cc = Cs (um)
     - VOUT ss -40 C (V)
     - VOUT fs -40 C (V)
     - PCE ss 27 C (%)
     - PCE fs 27 C (%)
   * - 5
     - 80
     - 16
     - 27.5 x 64.0
     - 1.100
     - 1.014
     - 19.23
     - 17.32
   * - 6
     - 40
     - 8
     - 22.6 x 64.0
     - 1.164
     - 1.055
     - 18.15
     - 16.37
   * - 6
     - 60
     - 12
     - 22.6 x 64.0
     - 1.199
     - 1.103
     - 18.56
     - 16.69
   * - 6
     - 80
     - 16
     - 22.5 x 64.0
     - 1.208
     - 1.116
     - 18.30
     - 16.44
   * - 7
     - 40
     - 8
     - 19.2 x 64.0
     - 1.268
     - 1.150
     - 17.45
     - 15.60
   * - 7
     - 60
     - 12
     - 19.1 x 64.0
     - 1.299
     - 1.192
     - 17.70
     - 15.97
   * - 7
     - 72
     - 12
     - 19.1 x 63.5
     - 1.268
     - 1.167
     - 16.73
     - 15.09
   * - 8
     - 40
     - 8
     - 16.6 x 64.0
     - 1.356
     - 1.222
     - 16.64
     - 14.86
   * - 8
     - 56
     - 8
     - 16.6 x 63.0
     - 1.306
     - 1.182
     - 15.26
     - 13.57
   * - 8
     - 60
     - 10
     - 16.4 x 63.5
     - 1.338
     - 1.211
     - 16.06
     - 14.49

No candidate meets rows vout and pce together. Eight stages of 40 um in 8
fingers of 5 um are the only point that holds 1.2 V at fs -40 C, and they
are the first reference size of both cells (``designs/rect900.py``). The best
PCE at fs 27 C, 17.3 % at five stages, is 2.7 points short of row pce, and
that point gives only 1.01 V. The out-of-reach record of row pce starts with
the attempts of this page: stacked MIM (+110 mV, and no PCE gain once
extracted), the Cc and Cs split, W from 20 um to 140 um and 5 to 8 stages in
the schematic, and the lower wiring resistance of the layout. The row stays
on ``signoff/pending`` with its best figure. The well junctions, which the benches now
simulate, lower both figures further: on the reference size they cost 43 mV at fs -40 C and
1.7 points at fs 27 C (page *Well junctions*), and this study was run without them.
