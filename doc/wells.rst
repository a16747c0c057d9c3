Well junctions
==============

In ``rect900_gb`` every transistor sits in its own p-well, and all p-wells
share one deep n-well that is tied to VOUT. Each p-well is the device's
body and is tied through its p+ ring to the device's gate: ``v<k-1>`` for
M1 and the pump node ``a<k>`` for M2. Each p-well therefore forms a junction with the
deep n-well, and the deep n-well forms one with the substrate. Magic's
extraction contains neither, and the schematic cannot carry them, because
LVS would then find devices that the layout lacks. The benches add them as
lines of their own decks.

Junction lines
--------------

``src/argrectsizer/wells.py`` writes the lines from the design file and
the floorplan of the layout generator, so that a body moved in the design
file moves its junction too.

.. list-table::
   :header-rows: 1

   * - Junction
     - Kit model
     - Anode
     - Cathode
     - Drawn size in ``rect900_gb``
   * - ``dpw_<device>``, one for each device
     - ``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor``
     - the device's body terminal
     - VOUT
     - the hole in the n-well around the device's p+ ring, 13.91 um by
       8.06 um for M1 (112.11 um2, 43.94 um) and 8.47 um by 6.95 um for M2
       (58.87 um2, 30.84 um)
   * - ``xsub``
     - ``sky130_fd_pr__model__parasitic__diode_ps2dn``
     - VSS
     - VOUT
     - the deep n-well, 134.34 um by 10.12 um (1359.52 um2, 288.92 um)

The anode of a p-well junction is the node of the device's body terminal in
the netlist that the bench will simulate (``xdut.a1__m2_1_b`` in the reduced
netlist, ``xdut.a1`` in the schematic, and the VSS piece
``xdut.VSS__m1_1_b`` for the first M1), because that is where the p-well
meets its p+ ring. ``make benches`` therefore writes the deck from
``build/reduced/rect900_gb.spice`` and fails if a body terminal there lies
on another net than the design file's body.

The ``noresistor`` card is not in the kit's combined library, so
``signoff/rect900.toml`` brings it in through ``[spice] include``, and the
tool's own corner headers include the same file. The card scales its
capacitance by two multipliers that only the kit's per-corner libraries
define. The decks set them from the combined library's own parameters
(``sw_pw_dnw_cj / 3.8945e-4`` and ``sw_func_pw_dnw_cj``), so that the
junction has the capacitance of the combined library's
``sky130_fd_pr__model__parasitic__diode_pw2dn`` at every corner.

Perimeter folded into the area
------------------------------

The drawn p-well of this section and the runs of ``charge.py`` and
``run.py --drawn`` below belong to the earlier 8-stage reference (8 stages
of W = 40 um in 8 fingers at L = 0.15 um, with stacked Cc = Cs of about
4.25 pF in the 148 um square), and their figures were written at commit
887797a.

Above fc x php, ngspice 45 takes the constant term of a diode's sidewall
charge from the bottom junction's pb and mj. For this card (pb = 0.588 V and mj = 0.340 at
the bottom, php = 0.535 V and mjsw = 0.234 on the sidewall) the charge of a
junction with a perimeter steps at fc x php, and a transient that crosses
that bias cannot converge there. ``python3 doc/studies/wells/charge.py``
ramps one p-well junction from -1 V to 0.8 V and compares each charge step
with the model's own capacitance:

.. list-table::
   :header-rows: 1

   * - Point
     - fc x php
     - Drawn (40.97 um2, 25.84 um)
     - Folded (66.27 um2, no perimeter)
   * - ss, -40 C
     - 0.3235 V
     - 0.799 fC at 0.3253 V
     - 0.000 fC
   * - tt, 27 C
     - 0.2674 V
     - 0.380 fC at 0.2677 V
     - 0.000 fC

The pump node of the last stage swings across that bias every period.
``python3 doc/studies/wells/run.py --drawn`` runs the steady deck with the
drawn area and perimeter on the card. It stopped on a too small time step
on node ``a8`` at 1.23 us at ss -40 C, at 1.94 us at fs -40 C and at
2.82 us at tt 27 C, and only the ff 85 C run finished, at 2.95955 V, 0.8 mV
below the folded run there (2.96033 V). The kit's combined ``pw2dn`` card
has the same parameters and a series resistance as well, and it aborted in
the same way in the runs of design review D13.

The junction lines therefore give each p-well its drawn area plus its
perimeter times the card's ratio of cjsw to cj (0.97882 um), and no
perimeter. This keeps the zero-bias capacitance: at ss 27 C the folded line
and the combined library's ``pw2dn`` with the drawn area and perimeter give
the same capacitance within 0.5 % (``tests/test_wells.py``). It changes the
junction in two smaller ways. At 1.2 V of reverse bias the bottom grading
gives the folded perimeter 10 % less capacitance than the sidewall grading,
4.0 % of the whole junction. The forward current of the perimeter is taken
at the bottom's saturation current density, so the junction carries 23 %
more current at a given bias than the drawn one, as much as the drawn one
would carry at 5.7 mV more forward bias at 27 C. The well current figures below therefore err high.
The substrate junction keeps its drawn area and perimeter, because it is
never forward biased.

``tests/test_wells.py`` holds the card to hand values at tt 27 C: 25.34 fF
at 0 V (3.824e-4 F/m2 times 66.27 um2) and the forward current at 0.5 V
from js, n, eg and xti of the card, within 1 % and 2 %.

Well figures
------------

The steady deck writes the bias and the conduction current of every junction
(``@d[id]`` less ``@d[capcur]``, so without the charging current of its
capacitance) over the same 270 periods that give the input power, into
``steady.wells``. Its post script, ``python3 -m argrectsizer.wells``, first
fails the run unless every junction node of the deck in the run folder is an
inner node of the netlist that the deck included, and then prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``pw_fwd_mv``
     - mV
     - largest forward bias of any junction at any instant of the window
   * - ``pw_fwd_ua``
     - uA
     - largest forward current of any junction at any instant of the window
   * - ``pw_avg_ua``
     - uA
     - largest current of any junction averaged over the window

Design review D15 judges a junction against 1 % of the load current, 30 nA.
The rule is applied here to ``pw_fwd_ua``, the current at the peak, as the
review applied it. ``pw_avg_ua`` is the charge that the junction carries in
a period, which is the share of the load current that it takes.

With and without the junctions
------------------------------

These runs were made on the earlier 8-stage reference.

``python3 doc/studies/wells/run.py`` runs the steady deck of ``rect900_gb``
on its reduced netlist at four points, once with the junction lines and once
without (``doc/studies/wells/with-without.csv``, run on commit 5d5c1ec).

.. list-table::
   :header-rows: 1

   * - Point
     - VOUT with (V)
     - VOUT without (V)
     - Change (mV)
     - PCE with (%)
     - PCE without (%)
     - ``pw_fwd_mv``
     - ``pw_fwd_ua``
   * - ss, -40 C
     - 1.31589
     - 1.36113
     - -45.2
     - 10.900
     - 12.352
     - 531.4
     - 0.000081
   * - fs, -40 C
     - 1.18353
     - 1.22695
     - -43.4
     - 9.290
     - 10.822
     - 541.8
     - 0.000130
   * - tt, 27 C
     - 2.16160
     - 2.19681
     - -35.2
     - 19.750
     - 20.901
     - 482.7
     - 0.020297
   * - ff, 85 C
     - 2.96033
     - 2.98525
     - -24.9
     - 28.266
     - 29.037
     - 436.2
     - 0.442416

The junctions cost 25 to 45 mV of VOUT and 0.8 to 1.5 points of PCE. Row
vout is now missed at fs -40 C, by 16.5 mV, and stays on
``signoff/pending``. Resizing belongs to the sizing work that follows.

Row vout failing on the clean design also disarms the fault ``cap_tenth``,
because ``signoff`` counts a fault as caught only when it turns a passing
item into a failing one ("spec:vout fails without the fault too, so it can
catch nothing"). Its fifteen reruns still ran, on the faulted reduced
netlist with the junction lines that its build rewrote, and their post
scripts found every junction node in that netlist. The fault moved VOUT
from 1.1835 V to 1.0315 V at fs -40 C and from 1.3159 V to 1.1469 V at
ss -40 C, so it will be caught again once row vout holds on the clean
design with less than about 150 mV to spare. ``rect900:faults:cap_tenth``
was on ``signoff/pending`` until then. On the 5-stage reference that the
sizing study chose, row vout is met and the fault is caught, so both rows
are off the list (page *Sizing study*).

Against runs from zero
----------------------

This comparison was made on the earlier 8-stage reference, at the commits
5d5c1ec and bb53d85 named below.

With the junctions, the held run starts from every node at 0 V as before,
so the inner nodes do not start near VOUT as in the runs of design review
D14. ``python3 doc/studies/steady-checks/run.py --points ss:-40 fs:-40
--label junctions`` compares the steady bench with runs from zero that last
at least 200 windows and until two windows agree within 0.2 mV
(``doc/studies/steady-checks/junctions.csv``, commit 5d5c1ec), and
``--points tt:27 ff:85 --step-point ss:27 --label junctions-warm`` does the
same at tt 27 C and ff 85 C and adds a run at half the step at ss 27 C
(``junctions-warm.csv``, commit bb53d85). All four lie inside the limits of
2 mV and 0.1 points, and the well figures of the held runs and the runs
from zero agree too. Halving the step moved the input power at ss 27 C by
-0.200 % (50.6933 uW against 50.5920 uW), inside the limit of 0.5 %.

.. list-table::
   :header-rows: 1

   * - Point
     - Held VOUT (V)
     - From zero (V)
     - VOUT
     - PCE
     - ``pw_fwd_mv`` held, from zero
     - Windows held
   * - ss, -40 C
     - 1.31589
     - 1.31523
     - +0.66 mV
     - +0.023 points
     - 531.4, 531.6
     - 33
   * - fs, -40 C
     - 1.18353
     - 1.18367
     - -0.14 mV
     - -0.004 points
     - 541.8, 542.1
     - 36
   * - tt, 27 C
     - 2.16160
     - 2.16153
     - +0.08 mV
     - +0.003 points
     - 482.7, 483.0
     - 26
   * - ff, 85 C
     - 2.96033
     - 2.96085
     - -0.52 mV
     - -0.029 points
     - 436.2, 436.5
     - 33

Well figures at the fifteen points
----------------------------------

The 5-stage reference that ``size`` chose meets the 1 % rule at -40 C and
27 C and misses it at the five 85 C points, by most at fs 85 C (0.84 uA at
the peak), and the page *Sizing study* gives its figures. The table below is
the record of the earlier 8-stage reference.

The table gives the well figures of the fifteen steady runs of the
``signoff run`` in ``.ci/run`` on a clean clone of commit 5d5c1ec, and the
peak current as a share of each point's own load current (VOUT / 400 kOhm).
The largest forward bias and the largest current are those of the last M2's
p-well (``dpw_m2_8``, on pump node ``a8``) at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - ``pw_fwd_mv``
     - Peak current (nA)
     - Average current (nA)
     - Peak over load current (%)
   * - tt
     - -40
     - 510.8
     - 0.03151
     - 0.003035
     - 0.00
   * - tt
     - 27
     - 482.7
     - 20.3
     - 2.179
     - 0.38
   * - tt
     - 85
     - 458.2
     - 857
     - 96.57
     - 13.51
   * - ss
     - -40
     - 531.4
     - 0.08073
     - 0.007952
     - 0.00
   * - ss
     - 27
     - 503.2
     - 42.32
     - 4.504
     - 0.96
   * - ss
     - 85
     - 477.1
     - 1510
     - 169
     - 28.15
   * - ff
     - -40
     - 487.1
     - 0.01088
     - 0.0009332
     - 0.00
   * - ff
     - 27
     - 459.5
     - 8.825
     - 0.9564
     - 0.14
   * - ff
     - 85
     - 436.2
     - 442.4
     - 50.25
     - 5.98
   * - sf
     - -40
     - 476.7
     - 0.006907
     - 0.0005224
     - 0.00
   * - sf
     - 27
     - 448.5
     - 5.957
     - 0.6498
     - 0.09
   * - sf
     - 85
     - 424.8
     - 314.7
     - 35.96
     - 4.04
   * - fs
     - -40
     - 541.8
     - 0.1302
     - 0.01282
     - 0.00
   * - fs
     - 27
     - 514.4
     - 63.23
     - 6.681
     - 1.57
   * - fs
     - 85
     - 487.8
     - 2081
     - 231.5
     - 41.68

The current figure is held to a hand calculation at fs 85 C. The folded
junction of 66.27 um2 has a saturation current of 1.4693e-17 A/um2 times
its area, scaled from the card's tnom of 30 C to 85 C with eg = 1.17 eV,
xti = 3 and n = 1.0791, which gives 0.907 pA. At the peak bias of
487.8 mV that is 2.081 uA, the figure that the run printed. The bias figure
is held to the runs from zero of the section above.

The largest forward bias is 541.8 mV at fs -40 C. The 1 % rule of design
review D15 (30 nA) is missed at seven points: at 85 C at every corner, and
at ss and fs at 27 C. The worst is fs 85 C, 2.08 uA at the peak and 0.23 uA
averaged over a period, 41.7 % and 4.6 % of that point's load current. As
the section on the folded perimeter explains, these currents read about
23 % high.

Only the last stage's M2 well conducts. Its p-well sits on pump node
``a8``, which is the device's gate and drain, and the deep n-well on VOUT,
which is its source, so the junction's forward bias is the device's own
drop while it conducts. In the ff 85 C run the other wells peak at 69 mV
(``dpw_m2_7``) or stay reverse biased, and at ss -40 C the next largest is
370 mV (``dpw_m2_7``, 0.4 pA). The gate-bulk variant fixes both ties: each
body on its gate, and one deep n-well on VOUT, the highest DC node of the
chain. No other tie within that definition changes the last well's bias,
so the tie as drawn is the only one on record, and the review case stays on
``signoff/pending`` with the figure above. What can lower the current lies
in the size of the last stage: a smaller p-well around M2 (the current
scales with its area) or a wider M2 that conducts the same charge at a
smaller drop. That belongs to the sizing work.

Cost
----

These costs were measured on the earlier 8-stage reference.

The paired runs of ``python3 doc/studies/wells/run.py`` took 1.78 s a
window on average with the junctions and 1.72 s without, 3.7 % more, and
about the same number of windows (128 against 127 for the four points).
Each pair ran at the same time on one thread each. In the ``signoff run``
of commit bb53d85, on an otherwise idle machine, a steady point took 61.8 s
on average and 102.9 s at most, in 30.7 windows (2.01 s a window), against
55.5 s and 30.7 windows (1.81 s a window) at commit 7b415e9. The sign-off
records no CPU time, so the spread between runs cannot be told apart from
the junctions' own cost there. The page *CI budget* prices the plan from
the sign-off figures.
