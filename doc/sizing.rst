Sizing study
============

``rect900_gb`` is the size that ``argrectsizer size`` chose for the
reference request, and ``rect900_trad`` is the same size with every body on
VSS (``designs/rect900.py``), because row margin compares cells of equal
size. ``make reference`` writes both. The first cut of the request (page
*First cut*) gives the stage count n0 and a starting size, and an Optuna
study then sizes the cell on its extracted layout.

The study
---------

Sizes are shared by role. The study draws the stage count, W, L and finger
width of M1 and of M2, the split of the capacitor height between Cc and Cs,
and whether each of Cc and Cs is stacked.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Drawn as
   * - stage count
     - n0 - 3 to n0 + 3, at least 2 (2 to 8 for n0 = 5); the count asked
       for with ``--stages N``
     - integer
   * - W of M1 and of M2
     - 10 to 100 um
     - log-uniform, then the even finger count nearest to W over the finger
       width, and W = fingers x finger width
   * - L of M1 and of M2
     - 0.15 to 0.6 um
     - steps of 0.05 um
   * - finger width of M1 and of M2
     - 0.5 to 7 um
     - on the 5 nm grid, at least the kit's 0.42 um
   * - share of the plate height in Cc
     - 0.2 to 0.8
     - uniform
   * - stacking of Cc and of Cs
     - single or stacked MIM
     - categorical

The capacitors always fill the 148 um square that the devices leave. Cc and
Cs share the widest plate width that fits, and split the tallest total
height that fits by the share. The footprint comes from the layout
generator's ``footprint()`` without drawing, and a candidate whose devices
and least capacitors do not fit is rejected before any run. The first cut
is the study's first trial.

Each other trial is drawn under a cell name of its own
(``rect900_gb_t0042``), extracted with ``signoff extract``, reduced and run
through the steady bench with the well junctions at fs and ss at every
temperature of row pce (-40, 27 and 85 C), on the tool's own corner decks.
The objective is the worst PCE of these six points. A trial is feasible
when its least VOUT at fs and ss -40 C is at least the target plus the
guard band (1.22 V with the default 20 mV), its worst PCE is at least
``--pce`` (20 %) and its core lies within the square. The constraints reach
the TPE sampler through Optuna's constraint values, each as a fraction of
its limit, so an infeasible trial counts behind every feasible one and a
volt short weighs as much as the same share of a point of PCE. A rejected
candidate is told as pruned, and a trial whose extraction or run fails is
told as failed, so it can never be the best. Where no trial is feasible,
``size`` writes the one whose largest shortfall is the least share of its
limit and stops with one line that names ``--stages``.

The study asks for a batch of four trials, runs them on up to four workers
(one ngspice thread each) and tells the results in trial order. The trials
therefore depend on the seed, the batch size and the trial count, and not
on the number of workers. They also depend on the figures, and Magic's
resistance extraction of one GDS is not the same in every run: the
clean-clone runs of ``.ci/run`` at commits 922338d and 187d450 extracted
7448 and 7392 resistors from the same ``rect900_gb`` layout, and their
steady runs differed by 0.1 uV and 0.004 points at fs 27 C. A study run
again in a fresh folder can therefore drift from the recorded one after the
first trial whose figures move. The cache of ``build/study/cache`` replays
the figures of every trial that ran with the same sources, so a rerun
repeats a study only while the code that its trials run is unchanged. The
recorded study ran with the code of commit 5f80c36. Trial 118's sizes,
drawn again with the code of commit 922338d, give the committed design file
field for field. ``tests/test_optimize.py`` runs a short study of
four trials on the schematic at tt 27 C with one worker and with two, and
expects the same trials.

The five best feasible trials are then run at ff 85 C, where the review
study found the largest junction current. The winner is the best of them
whose largest junction current over its points stays within 1 % of the
load current (30 nA), or the one with the least junction current where none
does. The rule is applied to ``pw_fwd_ua``, the current at the peak, as the
page *Well junctions* applies it. The winner is then run at all fifteen
corner points of row vout, reusing the points that it has already run,
before the design file is written. A winner that misses row vout or row pce
at any of them stops ``size`` with one line that names the least point of
each row, after the design file is written.

Trials of the reference study
-----------------------------

``make reference`` ran ``size --load 400k --vout 1.2 --freq 900e6 --variant
gate-bulk --stages auto --trials 120 --seed 1 --batch 4 --guard 20m`` with
the code of commit 5f80c36, whose study ran fs and ss at -40 C and 27 C,
held VOUT at -40 C and scored PCE at 27 C only. Its table below and its
finalists are judged by that rule. The first cut gave n0 = 5 at L = 0.5
um, so the study drew 2 to 8 stages. It
took 3.18 CPU hours of its child processes (extraction, reduction and
ngspice) and 51.6 minutes on four workers, with the finalists and the
check at all fifteen points included. Its table of every trial, with the
sizes, VOUT and PCE at its four points, the well figures and the reason of
each rejection, is ``doc/studies/sizing/study.csv``.

Of the 120 trials, 17 were rejected by the footprint before any run (6 to 8
stages of narrow fingers, whose device row alone was wider than the square),
103 ran to the end and none failed. 85 met the constraints, and all of them
had 5 to 8 stages.

.. list-table::
   :header-rows: 1

   * - Stages
     - Trials run
     - Feasible
     - Best worst PCE (%)
     - Highest least VOUT (V)
   * - 2
     - 3
     - 0
     - none
     - 0.651
   * - 3
     - 2
     - 0
     - none
     - 0.840
   * - 4
     - 12
     - 0
     - none
     - 1.163
   * - 5
     - 77
     - 76
     - 21.17
     - 1.338
   * - 6
     - 5
     - 5
     - 20.37
     - 1.484
   * - 7
     - 2
     - 2
     - 17.67
     - 1.458
   * - 8
     - 2
     - 2
     - 15.66
     - 1.411

Four stages fall short of 1.22 V at fs -40 C, and every stage above five
costs PCE at fs 27 C, so from trial 20 on the study drew five stages in 78
of its 100 trials and four to seven stages in the rest. The first cut (trial 0: 5 stages, 53.58 um at L = 0.5 um
for both devices) read 1.2954 V and 20.24 %. The best worst PCE rose to
20.78 % at trial 20, 20.97 % at trial 32 and 21.17 % at trial 107. Most
trials stacked both capacitors (92 of the 103 that ran). From trial 40 on,
L of M1 stayed between 0.35 and 0.55 um and M2 was about half as wide as M1
(median ratio 0.54), as the length probe of
*argrectsizer architecture* (section Feasibility) had suggested.

The five best feasible trials, all five stages with both capacitors
stacked, were run at ff 85 C:

.. list-table::
   :header-rows: 1

   * - Trial
     - M1 W / L (um), fingers
     - M2 W / L (um), fingers
     - Cc, Cs (pF)
     - VOUT fs -40 C (V)
     - PCE fs 27 C (%)
     - PCE ss 27 C (%)
     - Junction current ff 85 C (uA)
   * - 107
     - 68.81 / 0.40, 14
     - 31.04 / 0.40, 8
     - 6.55, 7.49
     - 1.2939
     - 21.17
     - 22.46
     - 0.3105
   * - 101
     - 81.84 / 0.40, 16
     - 31.36 / 0.40, 8
     - 6.69, 7.34
     - 1.3028
     - 21.15
     - 22.43
     - 0.3101
   * - 113
     - 80.88 / 0.40, 16
     - 35.60 / 0.35, 8
     - 6.76, 7.27
     - 1.3150
     - 21.10
     - 22.47
     - 0.2495
   * - 115
     - 87.12 / 0.45, 18
     - 33.84 / 0.35, 8
     - 6.83, 7.22
     - 1.3075
     - 21.06
     - 22.39
     - 0.2645
   * - 118
     - 83.84 / 0.45, 16
     - 41.30 / 0.35, 10
     - 7.09, 6.92
     - 1.3232
     - 21.05
     - 22.40
     - 0.2330

None of them keeps its junction current within 30 nA at ff 85 C, where the
last M2's p-well conducts near the RF peak, so the rule chose trial 118,
the one with the least current. The five lie within 0.12 points of PCE, so
the choice cost 0.12 points at fs 27 C and gained 29 mV at fs -40 C. At the
study's own points trial 118 carried at most 18 nA. The review case of the
1 % rule therefore stays open with its figure (``signoff/pending``).

The reference
-------------

``designs/rect900_gb.json`` is trial 118 under the name ``rect900_gb``:
5 stages, M1 of W = 83.84 um in 16 fingers of 5.24 um at L = 0.45 um, M2 of
W = 41.3 um in 10 fingers of 4.13 um at L = 0.35 um, and Cc = 7.09 pF and
Cs = 6.92 pF, each a ``cap_mim_m3_2`` stacked over a ``cap_mim_m3_1``
(plates 27.52 x 64.42 um and 27.52 x 62.87 um). The core is 148 x
148 um, as is that of ``rect900_trad``, which has the same devices and
capacitors with every body on VSS.

Before the design file was written, ``size`` ran the steady bench on the
trial's reduced netlist at the ten corner points that the study had not
run (table in ``build/study/rect900_gb/verify.md``). VOUT was at least
1.3232 V (fs -40 C) at every point, and PCE at 27 C was 26.53 % at tt,
22.40 % at ss, 30.59 % at ff, 31.99 % at sf and 21.05 % at fs.

Sign-off of the reference
-------------------------

The ``signoff run signoff/rect900.toml`` of ``.ci/run`` on a clean clone of
commit 922338d under ``taskset -c 0,1`` met row vout at every point. Row pce
is met at every 27 C and 85 C point and at tt, ff and sf -40 C, and missed
at ss and fs -40 C. Each figure below is from the steady runs of that sign-off
(``build/signoff/rect900/spec/steady``), on the reduced netlist of
``rect900_gb`` with the well junctions. A sign-off run of the same tree in
the working checkout before that commit gave the same figures to every
printed digit. The clean-clone run of commit 187d450 read the same VOUT
to 0.1 uV and PCE up to 0.004 points apart (21.0532 % at fs 27 C), from the
extraction difference that the section *The study* describes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VOUT (V)
     - PCE (%)
     - Input power (uW)
     - Junction current (uA)
   * - tt
     - -40
     - 1.5813
     - 22.02
     - 28.38
     - 0.0000
   * - tt
     - 27
     - 1.8716
     - 26.52
     - 33.02
     - 0.0072
   * - tt
     - 85
     - 2.1139
     - 30.33
     - 36.83
     - 0.3998
   * - ss
     - -40
     - 1.3729
     - 18.10
     - 26.03
     - 0.0000
   * - ss
     - 27
     - 1.6585
     - 22.40
     - 30.70
     - 0.0136
   * - ss
     - 85
     - 1.9000
     - 26.14
     - 34.52
     - 0.6732
   * - ff
     - -40
     - 1.7883
     - 25.92
     - 30.84
     - 0.0000
   * - ff
     - 27
     - 2.0826
     - 30.59
     - 35.45
     - 0.0038
   * - ff
     - 85
     - 2.3254
     - 34.37
     - 39.33
     - 0.2330
   * - sf
     - -40
     - 1.8479
     - 27.30
     - 31.27
     - 0.0000
   * - sf
     - 27
     - 2.1418
     - 31.99
     - 35.85
     - 0.0028
   * - sf
     - 85
     - 2.3846
     - 35.88
     - 39.62
     - 0.1838
   * - fs
     - -40
     - 1.3232
     - 16.85
     - 25.98
     - 0.0000
   * - fs
     - 27
     - 1.6085
     - 21.05
     - 30.73
     - 0.0179
   * - fs
     - 85
     - 1.8510
     - 24.73
     - 34.64
     - 0.8406

Row vout holds with 123 mV to spare at fs -40 C, the least point. Row pce
misses by 3.15 points at fs -40 C (16.85 %) and by 1.90 points at ss -40 C
(18.10 %), and its least point at 27 C is fs 27 C, with 1.05 points to
spare (21.05 %). Row pce_tt, a stretch row, reads
26.52 % against its 40 %. The junction current stays below 30 nA at every
point at -40 C and 27 C and passes it at all five 85 C points, by most at
fs 85 C (0.84 uA at the peak), where the last M2's p-well conducts.

At the study's four points and at ff 85 C the sign-off figures agree with
the study's figures of trial 118 within 0.1 mV and 0.01 points (1.3232 V
and 1.3729 V at fs and ss -40 C, 21.05 % and 22.40 % at fs and ss 27 C),
because the trial and the reference are the same layout under two cell
names and both run the same deck. Design review D9 asks for 10 mV and 0.5
points.

Runs from zero at 27 C
~~~~~~~~~~~~~~~~~~~~~~

``python3 doc/studies/steady-checks/run.py --points fs:27 ss:27 --label
zero27`` ran the steady bench and a run from zero with the junctions on the
reduced netlist of the reference. Each run from zero went on for at least
200 windows of 270 periods, until two windows agreed within 0.2 mV
(``doc/studies/steady-checks/zero27.csv``).

.. list-table::
   :header-rows: 1

   * - Point
     - Steady VOUT (V)
     - From zero VOUT (V)
     - Difference (mV)
     - Steady PCE (%)
     - From zero PCE (%)
     - Difference (points)
   * - fs 27 C
     - 1.60848
     - 1.60856
     - -0.08
     - 21.049
     - 21.062
     - -0.013
   * - ss 27 C
     - 1.65847
     - 1.65851
     - -0.04
     - 22.396
     - 22.406
     - -0.010

Both lie well inside 2 mV and 0.1 points, and the 1.05 points by which row
pce is met at fs 27 C are eighty times the disagreement found there.

The fault cap_tenth
~~~~~~~~~~~~~~~~~~~

The fault ``cap_tenth`` cuts the height of ``cc2`` to a tenth (6.44 um
instead of 64.42 um). Before the sign-off, ``python3
doc/studies/sizing/cap_tenth.py`` drew, extracted and reduced the faulted
reference and ran the steady bench on it at fs and ss -40 C
(``doc/studies/sizing/cap_tenth.csv``). That prediction put VOUT below
1.2 V at both points, so the fault fails row vout without any change to the
design. The fault's rerun in the sign-off of the working checkout confirmed it, and
the faults check of the clean-clone run passed with it.

.. list-table::
   :header-rows: 1

   * - Point
     - Clean (V)
     - Predicted with cap_tenth (V)
     - Sign-off rerun with cap_tenth (V)
   * - fs -40 C
     - 1.3232
     - 1.1525
     - 1.1525
   * - ss -40 C
     - 1.3729
     - 1.1886
     - 1.1886

The fault takes 171 mV at fs -40 C and 184 mV at ss -40 C, more than the
123 mV and 173 mV of margin there. The prediction and the rerun run the
same deck on the same reduced netlist, so they agree to 0.1 mV, and they
show only that the fault's build step redraws and reduces the faulted cell
as the study script does.

Row pce at -40 C
----------------

Row pce asks for 20 % at every corner at -40, 27 and 85 C. The reference
misses it at ss -40 C (18.10 %) and fs -40 C (16.85 %), and no size or
layout that has been tried meets it there, so the row stays on
``signoff/pending`` with its figures and the attempts.

At fs -40 C the reference takes 25.98 uW from RF for 4.38 uW into the load.
``python3 doc/studies/pce-cold/run.py`` ran the steady bench there on its
reduced netlist with parts of the wiring resistance scaled by 0.001, with
the junctions placed otherwise, with the layout generator changed by
``doc/studies/pce-cold/ring_strap.patch``, and on sizes outside the study's
ranges (``doc/studies/pce-cold/fs-40.csv``).

.. list-table:: Steady bench at fs -40 C, ``doc/studies/pce-cold/run.py``
   :header-rows: 1

   * - Case
     - VOUT (V)
     - Pin (uW)
     - PCE (%)
   * - reference
     - 1.3232
     - 25.98
     - 16.85
   * - every resistor x 0.001
     - 1.3250
     - 20.45
     - 21.47
   * - resistors of the pump nets x 0.001
     - 1.3240
     - 22.42
     - 19.55
   * - resistors of the output nets x 0.001
     - 1.3242
     - 24.72
     - 17.74
   * - resistors of VSS x 0.001
     - 1.3234
     - 25.39
     - 17.25
   * - resistors of RF x 0.001
     - 1.3232
     - 25.88
     - 16.91
   * - each M2's well junction on its pump node
     - 1.3233
     - 23.74
     - 18.44
   * - every body tied to its net by 10 mOhm
     - 1.3231
     - 23.32
     - 18.77
   * - near side of each p+ ring strapped to its bus
     - 1.3231
     - 25.94
     - 16.87

VOUT hardly moves in any case, so the loss is input power. About 5.5 uW of
the 25.98 uW is lost in resistance, and most of it in the pump nets. Each
pump node swings the p-well of its M2 against the deep n-well on VOUT, and
the RF current of that junction reaches the pump net through the well
between the device's fingers and its p+ ring. In the reduced netlist that
path is a resistor of 39 to 49 Ohm from the node of each coupling
capacitor's plate to the body terminal of its M2 (stages 1 to 5), and the
junction lines sit on the body terminal behind it. Strapping the ring to
its bus leaves that resistor as it was (38.29 against 38.56 Ohm in stage
1), because it lies between the ring and the body terminal that Magic's
extraction places in the well under the fingers, and not in the metal from
the ring to its bus. A body contact at every finger
can do no better than the case with every body tied to its net, 18.77 %,
which still misses the row by 1.2 points. Only a cell whose wiring
resistance is cut to a thousandth reaches it.

Sizes do not close the gap either. The table of the reference study
(``doc/studies/sizing/study.csv``) holds PCE at fs -40 C for each of its
103 trials that ran: the best was 17.37 % (trial 44, four stages at
1.070 V), and 17.12 % (trial 107) among those that held VOUT. The study
that holds ``--pce`` at every temperature (section *The study*) ran the
reference request with the recorded arguments of ``make reference`` outside
the checkout with the study code of commit dab25bb, on three workers (``--workers 3``), and
took 8.75 CPU hours and 189.2 minutes. Of its 120 trials, 16 were rejected
by the footprint and 104 ran, and none met VOUT and PCE together. Its best
trial that held VOUT, trial 108 (5 stages, M1 47.64 um and M2 32.8 um),
read 17.15 % at fs -40 C and 18.33 % at ss -40 C. The least short, trial 44
(4 stages), read 17.49 % at fs -40 C at 1.0793 V, so ``size`` wrote it and
stopped (``doc/studies/pce-cold/study.csv``). The reference stays trial 118
of the earlier study, because no trial of the new one meets the row and the
best of them gains 0.30 points at fs -40 C. Sizes outside its ranges, with L up to
1 um, M1 and M2 far apart in width, and four stages, gave 15.06 % to 16.81 % at fs -40 C in the same
run, all below the reference. Wider devices raise VOUT but take more input
power through their larger wells and junctions, and fewer stages lower the
input power but leave VOUT below the target.

Earlier hand passes
-------------------

Before ``size`` had its study, the first reference size came from hand
passes inside the 148 um square with L held at 0.15 um, on the same steady
bench and corner decks. Their tables stay here because the record of row
pce rests on them.

Schematic passes
~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~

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


No candidate of these passes met rows vout and pce together. Eight stages
of 40 um in 8 fingers of 5 um held 1.2 V at fs -40 C and were the first
reference size, and the best PCE at fs 27 C, 17.3 % at five stages, gave
only 1.01 V. This page then recorded row pce as out of reach. That record
was wrong for two reasons. Every pass held L at 0.15 um, although the
threshold of the lvt model falls with L (0.15 to 0.5 um), so an attempt
that held the first lever fixed did not count as an attempt. Once L was
free, the length probe met both rows without the well junctions. The well
junctions, which the benches simulate since, then took 3.0 to 3.4 points
of PCE at fs 27 C, mostly through each M2's p-well capacitance, and only a
5-stage size still met row pce, by 0.25 points. The study on this page,
with L, W and finger width free for M1 and M2 apart and the junctions in
every trial, met row pce at fs 27 C with 1.05 points to spare. Row pce at
-40 C, which the limits add since, is the subject of the section *Row pce at
-40 C*.
