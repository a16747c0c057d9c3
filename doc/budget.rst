CI budget
=========

The CI of argrectsizer must end within 60 minutes on two cores, and each
issue keeps ``.ci/run`` under 45 minutes there. The budget is a table of runs
times the cost of one run, so the cost of an extracted run is measured
rather than assumed.

Extracted against schematic netlist
-----------------------------------

The figures of this section belong to the first size of ``rect900_gb``
(6 stages of W = 40 um in 8 fingers at L = 0.15 um, Cc = Cs of 22.68 um by
64 um in single MIM) and were made by ``doc/studies/budget/run.py`` below.

One transient of ``rect900_gb`` at tt and 27 C, 2 us long (1800 RF periods),
trapezoidal integration with a maximum step of T/20, one thread, from zero
with the real load (400 kOhm in parallel with 10 pF) and a 0.65 V peak sine
at 900 MHz. The extracted netlist is the RC netlist of
``signoff extract signoff/rect900.toml rect900_gb``, which has one device
for each finger (96 transistors, 2494 resistors).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run time in all
     - Transient analysis
     - VOUT at 2 us
   * - schematic (``build/netlist/rect900_gb.spice``)
     - 5.5 s
     - 2.1 s
     - 1.502 V
   * - extracted (``build/extracted/rect900_gb.spice``)
     - 81.3 s
     - 77.5 s
     - 1.369 V

The extracted run took 14.8 times as long in all and 37.5 times as long in
the transient analysis itself, which ngspice's ``rusage`` reports apart from
the 3.4 s that loading the models takes. The plan had assumed five times,
from two earlier measurements of 3.4 and 7.6. The two runs were made one
after the other on an otherwise idle machine by::

    make build
    signoff extract signoff/rect900.toml rect900_gb
    python3 doc/studies/budget/run.py

The decks and logs are in ``build/studies/budget/``. An earlier run of the
same script, made while another process of the project shared the machine,
gave 9.9 s and 111.0 s.

The extracted netlist has one transistor for each finger (96 in all) and
2494 resistors, whose values run from 0.07 Ohm to 530 MOhm with a median of
8 kOhm, on the nets ``v<k>`` and ``a<k>`` above all. That spread is the
likely cause of the slow steps. Note that the extracted netlist also charges
133 mV slower over the first 2 us, which is the first sign that the layout's
parasitics cost output.

What the ratio does to the plan
-------------------------------

The plan's table costs one extracted ``steady`` run at 40 s, five times a
schematic run. At the measured analysis ratio it costs several minutes, and
the benches of the plan would not finish in 45 minutes on two cores. The
plan's levers are run lengths, step counts and finger counts, and never
corners or rows. Fewer, wider fingers cut the transistor count, and the held
runs need fewer periods when they start from the held state. The steady bench
must therefore be sized against this ratio when it is built, and the budget
is set again from its own timed runs.

Reduced netlist
---------------

The times of this section belong to the first size and come from the
comparison runs of commit 0f22dd7, which the page *Reduced netlist* has
since replaced with those of commit 84da117.

The benches simulate the reduced netlist of ``make reduced`` instead of
Magic's, and the page *Reduced netlist* gives its comparison with Magic's
netlist. A 1 us transient of ``rect900_gb`` (900 RF periods, the deck of
``make compare``) took 1.9 s of transient analysis on the reduced netlist against
20 s on Magic's netlist with KLU and 33 s with ngspice's default solver, at
tt 27 C, ss -40 C and ff 85 C alike, and 2.5 s against 37 s and 124 s for
``rect900_trad`` at tt. Those runs shared an 8-core machine four at a time.
The plan prices the benches at 3.5 s for each simulated us on the reduced
netlist, so the measured 1.9 to 2.5 s leave that price on the safe side
until the benches time their own runs.

CI run time
-----------

Both reference cells still had the first size at commit 84da117, on which
this run was made.

``.ci/run`` took 210 s on a clean clone with an empty HOME under
``taskset -c 0,1``, and ended with ``SIGNOFF OPEN`` and exit 0. No bench
exists yet, so the time is that of the tests, the build, the reduction, the
comparison at one point and the drawn checks of eighteen cells (the two
reference cells and the spread of sizes of the page *Layout generator*).

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - packages and venv
     - 20 s
   * - ``make test`` (704 cases)
     - 53 s
   * - ``make build`` and ``make check-layout`` (18 cells)
     - 9 s
   * - ``make -j2 reduced`` (18 cells)
     - 49 s
   * - ``make compare`` (``rect900_gb`` at tt 27 C, Magic on KLU and
       reduced, two runs at once)
     - 26 s
   * - ``signoff run signoff/rect900.toml``
     - 53 s

The items of the sign-off run overlap on its two threads. Its log gives DRC
of the eighteen cells 23 s, LVS 28 s, pex 28 s and the two faults 24 s. The
unit tests include ``tests/test_reduced_faults.py``, which builds and
reduces the two reference cells of two patched copies of the project (about
15 s). The run took 100 s before the spread of sizes and its tests, and most
of the 110 s added go to the reduction and sign-off of sixteen more cells
and to the new unit tests.

The clean-clone run was made on commit ``84da117`` by::

    rm -rf ../clean && git clone -q . ../clean && cd ../clean
    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

Steady bench
------------

The runs of this section were made on the earlier 8-stage reference
(8 stages of W = 40 um in 8 fingers at L = 0.15 um, with stacked Cc = Cs of
about 4.25 pF in the 148 um square).

The steady bench adds twenty held runs to the sign-off (the fifteen points
of row vout and, for row pce, each corner at its own 27 C again), and the
``cap_tenth`` fault reruns the fifteen points of row vout on the faulted
layout, on one thread. The clean-clone run of commit ``eee7331`` under
``taskset -c 0,1`` took 3367 s (56 minutes) and ended with ``SIGNOFF OPEN``.
A second clean-clone run of the next commit ran at the same time on two other
cores.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - packages, venv
     - 29 s
   * - ``make test`` (1074 cases)
     - 173 s
   * - ``make build``, ``make check-layout`` (20 cells)
     - 19 s
   * - ``make -j2 reduced`` (20 cells)
     - 69 s
   * - ``make benches``, ``make compare``
     - 48 s
   * - ``signoff run``: drc, lvs and pex
     - 257 s
   * - ``signoff run``: spec (20 steady runs on two threads)
     - 1160 s
   * - ``signoff run``: faults (``cap_tenth``, 15 steady runs on one thread)
     - 1869 s

The items of the sign-off run overlap on its two threads. One steady run
simulates 6 to 15 us (20 to 49 windows of 270 periods) and took 116 s on
average in the spec item and 125 s in the fault's rerun, against the plan's
13 us and 46 s. The run
exceeds the 45 minutes that each issue keeps to, though it stays under the
60 minutes of the CI limit. Raising the secant step limit from 0.25 V to
1 V cut the windows of the hot and fast corners (67 to 49 at ff 85 C, 53 to
22 at tt 27 C) before this run. The levers left are a start nearer the
final VOUT than the 1.2 V of ``vdd``, fewer load windows, and the cost of the
``cap_tenth`` rerun, which runs on one thread while the other core idles.

Steady bench on KLU from 0 V
----------------------------

The three runs of this section, of commits 2a98f26, cab46e2 and 7b415e9,
were made on the earlier 8-stage reference.

Every deck now runs on ngspice's KLU solver, and the held run of ``steady``
starts from every node at 0 V and takes its secant steps on extrapolated
currents (page *Steady bench*). Three clean-clone runs were made under
``taskset -c 0,1``, the two of the table while a study of one to three
ngspice runs used other cores of the machine, and a third described below.
All ended with ``SIGNOFF OPEN`` and exit 0, against 3367 s at the
steady-bench landing.

.. list-table::
   :header-rows: 1

   * - Step
     - Commit 2a98f26
     - Commit cab46e2
   * - all of ``.ci/run``
     - 1424 s
     - 1550 s
   * - packages, venv
     - 17 s
     - 20 s
   * - ``make test``
     - 119 s (1098 cases)
     - 138 s (1101 cases)
   * - ``make build``, ``make check-layout`` (20 cells)
     - 23 s
     - 28 s
   * - ``make -j2 reduced`` (20 cells)
     - 47 s
     - 57 s
   * - ``make benches``, ``make compare``
     - 34 s
     - 34 s
   * - ``signoff run``: drc, and lvs and pex beside spec
     - 26 s, 182 s
     - 32 s, 148 s
   * - ``signoff run``: spec (15 steady runs on two threads)
     - 411 s
     - 427 s
   * - ``signoff run``: faults (``cap_tenth``, 15 steady runs on one thread)
     - 772 s
     - 844 s

Commit cab46e2 holds the bench as it stands. Its steady bench ran each
corner and temperature once: rows vout, pce and pce_tt now share the fifteen
runs, because the locked limits give rows pce and pce_tt temperatures of
row vout in ``at`` (27 C for both then, and -40, 27 and 85 C for row pce
since), and a run is shared between rows of the same bench and conditions. One steady point of the spec item took 52.7 s on average (39.9 s to
81.8 s) and 30.7 windows (24 to 35), against 116 s and 20 to 49 windows at
the landing. That is 1.72 s a window, against about 3 s before, so KLU gave
most of the gain, and the windows fell by a fifth. The spec item ran two
points at a time, and the two at tt that ran beside LVS and extraction took
the longest (67.3 s and 81.8 s). ``cap_tenth`` ran its fifteen reruns one
after the other on one thread (``-j 1`` in its command line), 54.9 s each on
average, so the faults item took 844 s. At commit 2a98f26 the figures were
50.2 s and 30.5 windows a point and 50.4 s a rerun. A third clean-clone run,
of commit 7b415e9, which changes only pages, took 1606 s with nothing else
running on the machine: spec 455 s and faults 870 s, 55.5 s a point
(42.5 s to 77.8 s, 1.81 s a window) and 56.1 s a rerun. The three runs of
the same benches thus spread by 10 % in the time of a window. These times
are those of each ngspice run, from the writing of its deck (or the end of the run before
it on the same thread) to the last line of its log, in
``build/signoff/rect900/spec/steady/`` and
``build/signoff/rect900/faults/cap_tenth/run/spec/steady/``. The sign-off
does not record the CPU time of a run, and each run has one thread on a
core of its own, so these times stand for the CPU time.

The goal of 40 s a point was not reached. The held run cannot be much
shorter from 0 V. After each step up of the held voltage, the storage
capacitors of the chain must charge before the last diode conducts again
(three to eight windows), and the held current then closes only 0.23 to 0.30
of its remaining gap each window. Three variants were run on a changed copy
of ``bench.py`` and not kept: decisions of the secant every 135 periods
instead of 270 (tt 27 C, fs -40 C, fs 27 C and ff 85 C: the same simulated
time, 60 to 68 half windows, with VOUT 0.9 to 1.4 mV lower), a first step of
2 n kT/q instead of 2 n x 1.2 kT/q (fifteen points with ``argrectsizer
bench``: 31.1 windows on average against 30.5), and secant steps of up to
2 V instead of 1 V (ff 85 C, sf 85 C, sf 27 C and ff 27 C: 124 windows in
all against 120).

Steady bench with the well junctions
------------------------------------

Both runs of this section, of commits 5d5c1ec and bb53d85, were made on the
earlier 8-stage reference.

Commit 5d5c1ec added the junction lines and the well figures to the steady
deck, and commit bb53d85 moved the first M1's junction onto its body
terminal. ``.ci/run`` on a clean clone under ``taskset -c 0,1`` ended with
``SIGNOFF OPEN`` and exit 0 both times.

.. list-table::
   :header-rows: 1

   * - Commit
     - In all
     - Before the sign-off
     - spec
     - faults
     - Steady point
     - Rerun of ``cap_tenth``
   * - 5d5c1ec, two study runs on the other cores
     - 1903 s
     - 329 s
     - 542 s
     - 1032 s
     - 64.9 s (2.11 s a window)
     - 99.1 s
   * - bb53d85, nothing else running
     - 1916 s
     - 381 s
     - 516 s
     - 1018 s
     - 61.8 s (2.01 s a window)
     - 94.9 s (2.74 s a window)

The steady points took 30.7 windows on average, as before, but each window
took 2.01 s against 1.72 to 1.81 s in the three runs of the last landing.
The paired runs of the page *Well junctions*, made at the same time on one
machine, put the junctions' own cost at 3.7 % a window, so part of the
difference is the spread between runs, which the sign-off logs cannot
separate because they record no CPU time. The reruns of ``cap_tenth`` took
520 windows in all, 58 of them at fs -40 C, where the faulted cell settles
at 1.03 V, far below the 1.2 V start. ``make test`` grew to 196 s with the
held run and the card checks of the junctions.

First cut in the spread
-----------------------

The clean-clone run of commit e3c9e3f still judged the earlier 8-stage
reference.

Commit e3c9e3f added ``size``, its tests and the cell ``size_firstcut_gb``
to the spread that DRC, LVS and pex judge. ``.ci/run`` on a clean clone under
``taskset -c 0,1`` took 2037 s and ended with ``SIGNOFF OPEN`` and exit 0.
``make test`` took 225 s against 196 s, of which the runs of ``size`` in
``tests/test_size.py`` take about 20 s on one core (operating points and one
transfer sweep, no transient). The sign-off took 1617 s, with DRC at 40 s
and LVS and pex at 206 s for the twenty-one cells, and the faults item at
1046 s.

Commands from any folder
------------------------

The clean-clone run of commit 73d01f3 and the single steady point after it
were made on the earlier 8-stage reference.

Commit 73d01f3 moved the first cut to the worst corner point of row vout,
so each pass of ``size`` runs the operating points at fifteen corner points
instead of one, and added ``bench`` on the schematic and a test that runs
``size``, ``layout -o`` and ``bench`` from a folder outside the checkout.
The sign-off decks did not change: the steady deck of ``make benches`` was
the same text as at commit eceb125. ``.ci/run`` on a clean clone under
``taskset -c 0,1`` took 2586 s and ended with ``SIGNOFF OPEN`` and exit 0.

.. list-table::
   :header-rows: 1

   * - Item
     - Time
   * - ``make test``
     - 353 s
   * - build, own checks, reduction, benches and comparison
     - 167 s
   * - ``signoff run``: drc, lvs and pex of twenty-one cells
     - 44 s, 221 s and 220 s
   * - ``signoff run``: spec
     - 633 s
   * - ``signoff run``: faults
     - 1405 s

The fifteen steady points took 461 windows in all, 30.7 a point as at
commit bb53d85, but 2.75 s a window on two threads against 2.01 s. One
steady point of ``rect900_gb`` at tt 27 C, run alone on an idle core after
that run with ``argrectsizer bench``, took 77.8 s for its 26 windows
(3.0 s a window), so the machine ran about a third slower on this day, and
the spec and faults items grew with it. ``make test`` grew from 225 s to
353 s, mostly through the runs of ``size`` in ``tests/test_size.py``, each
of which now takes fifteen operating-point runs a pass. Note that before
this commit ``bench`` and ``size`` took their default of four workers from
``os.cpu_count``, which ``taskset`` does not narrow, and they now take it
from the cores that the process may use.

Gate contacts at both ends
--------------------------

The figures of this section belong to the earlier 8-stage reference, whose
capacitors commit 7c7f19d refilled to 4.24 pF, and come from the
clean-clone run of that commit.

Commit 7c7f19d contacted every gate finger at both ends and added the gate
contact check to ``make check-layout``. The steady deck and the reduced
netlist of ``rect900_gb`` kept their element counts (517 resistors and 269
capacitors), with new values.
``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 1962 s and ended
with ``SIGNOFF OPEN`` and exit 0, with nothing else running on the machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Time
   * - ``make test`` (1357 cases)
     - 317 s
   * - build, own checks, reduction, benches and comparison
     - 156 s
   * - ``signoff run``: drc, lvs and pex of twenty-one cells
     - 39 s, 178 s and 178 s
   * - ``signoff run``: spec
     - 520 s
   * - ``signoff run``: faults
     - 951 s

The whole run was 624 s shorter than that of commit 73d01f3, and the
faults item, whose fifteen reruns of ``cap_tenth`` are the same kind of
steady run as the spec item's, was 454 s shorter. The benches did not get
cheaper, so most of the difference is the speed of the machine on each day,
which the sign-off logs cannot show because they record no CPU time.

Reference chosen by the sizing study
------------------------------------

Commit 922338d made the 5-stage size that ``size`` chose the reference
(page *Sizing study*) and added the study's tests to ``make test``.
``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 1270 s and ended
with ``SIGNOFF OPEN`` and exit 0, with nothing else running on the machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Time
   * - ``make test`` (1413 cases)
     - 267 s
   * - build, own checks, reduction, benches and comparison
     - 197 s
   * - ``signoff run``: drc, lvs and pex of twenty-one cells
     - 33 s, 160 s and 160 s
   * - ``signoff run``: spec
     - 281 s
   * - ``signoff run``: faults
     - 503 s

The spec and faults items took 239 s and 448 s less than at commit 7c7f19d,
because a steady point of five stages settles sooner than one of eight. The
short study of four trials on the schematic at tt 27 C, run once with one
worker and once with two, took 32 s of the test time in a run of the test
file alone. The study itself runs outside CI: the recorded study of 120
trials took 3.18 CPU hours and 51.6 minutes on four workers, against the
5 to 6 core-hours that the plan had priced.

Start-up, sense and steady24 benches
------------------------------------

Commit 4c6316b added the benches tran, sense and steady24 to the sign-off
and the fault ``bulk_to_source``. ``.ci/run`` on a clean clone under
``taskset -c 0,1`` with an empty HOME took 2200 s (36.7 minutes) and ended
with ``SIGNOFF OPEN`` and exit 0, while a study of ``size`` ran with two
workers on two other cores of the eight-core machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Time
   * - ``make test`` (1643 cases)
     - 563 s
   * - build, own checks, reduction, benches and comparison
     - 173 s
   * - ``signoff run``: drc, lvs and pex of twenty-two cells
     - 34 s, 154 s and 154 s
   * - ``signoff run``: spec
     - 988 s
   * - ``signoff run``: faults
     - 471 s

The spec item ran 41 runs on two threads. From the time between each deck
and the end of its log in ``build/signoff/rect900/spec``, one run of
``steady`` took 22 to 56 s (the longest two shared the threads with
lvs and pex), ``steady24`` 58 to 81 s (70 s on average, 2.5 times a
``steady`` run, for 2.67 times the steps of a window and the same count of
windows), ``tran`` 34 to 39 s and ``sense`` 105 s. ``steady24`` alone took
about 520 s of the item's wall time. The faults item ran ``cap_tenth``
(fifteen points) beside ``bulk_to_source`` (one sense run).

The clean-clone run of commit 44bbf91, the same benches with the start-up
run stopping 1 mV past its level, took 2124 s under ``taskset -c 0,1``
(``make test`` of 1646 cases 588 s, spec 909 s, faults 433 s) and ended
with ``SIGNOFF OPEN``.

``tran24`` and ``sense24`` are not built. Priced as ``tran`` and ``sense``
with 2.67 times the steps, they would add about 5 x 90 s / 2 = 230 s and
280 s, and the run would end after about 2,710 s (45.2 minutes), just past
the 45 minutes that each issue keeps. Their levers, which change run
lengths and never corners or rows:

* ``tran24`` spends most of each run on its held secant (24 to 28 windows
  of the 35 to 39 s of ``tran``). Its final value at the five corners at
  27 C is a figure that ``steady24`` measures at the same points, so its
  first held voltage can start near that value and its secant needs a few
  windows instead of about 25.
* ``sense24`` bisects both twins from the bracket of 300 to 900 mV, ten
  halvings to 1 mV after its two ends. VOUT at 2.4 GHz lies within 6 mV of
  its 900 MHz figure at every point of ``steady24``, so a bracket of 64 mV
  around each twin's 900 MHz amplitude would hold the crossing and need
  six halvings, four fewer runs of each twin.
* ``make test`` takes 563 s, a quarter of the whole run, on one thread.

Plan for the remaining benches
------------------------------

The plan is priced from the steady runs of the earlier 8-stage reference at
commits cab46e2 and bb53d85, and it has not been priced again for the
5-stage reference.

The plan prices every bench that is still to come from the measured 1.72 s a
window on two cores, with a factor for each cost that is not measured yet.
Its sum is wall time on two cores.
Run lengths, start states and step counts are its levers, and no corner,
row or fault is cut.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Windows a run
     - CPU time
     - Basis
   * - ``steady`` with the junctions
     - 15
     - 31
     - 930 s
     - 61.8 s a point measured at commit bb53d85 (30.7 windows of 2.01 s)
   * - ``tran``
     - 5
     - 55
     - 470 s
     - its own held secant from 0 V (30 windows), then the run from zero to
       the 90 % crossing (t90 of 4.7 us, 16 windows, at tt 27 C; up to 25
       at fs 27 C)
   * - ``sense``
     - 1 (both cells)
     - 130
     - 225 s
     - one charge-up of each cell at 1.2 V (15 windows) and about ten
       bisection steps of 5 windows
   * - ``steady24``
     - 15
     - 35
     - 900 s
     - a window is the same 270 periods and 5,400 steps at 2.4 GHz, and the
       chain settles in about the same number of periods; if it settles in
       the same us instead, 2.67 times as much (2,410 s)
   * - ``tran24``
     - 5
     - 85
     - 730 s
     - t90 is the same in us, so the run from zero takes 2.67 times the
       windows (43 to 67), after a held secant of 30
   * - ``sense24``
     - 1
     - 130
     - 225 s
     - as ``sense``
   * - ``cap_tenth``
     - 15
     - 35
     - 1,020 s
     - reruns row vout with the junctions; the faults item measured at
       commit bb53d85
   * - ``bulk_to_source``
     - 1
     - 130
     - 225 s
     - reruns row margin, beside ``cap_tenth``

The benches of rows and stretch rows add up to 3,480 s of CPU time, or
1,740 s on two threads. LVS and extraction of the twenty cells share the
threads with them at the start, which cost the spec item 32 s at commit
cab46e2 (427 s against 395 s for fifteen points of 52.7 s on two threads).
The faults item runs ``cap_tenth`` (1,020 s as measured) while
``bulk_to_source`` has the other thread (225 s). With the 381 s before the
sign-off, the run ends after about 381 + 1,770 + 1,020 = 3,170 s, or
53 minutes. That is 8 minutes over the 45 minutes that each issue keeps,
and 7 minutes inside the 60 of the specification, so the plan does not
close. The lines other than ``steady`` and ``cap_tenth`` are still priced at
1.72 s a window without the junctions.

The start-up bench has the largest lever. If ``tran`` runs from zero first,
to the crossing of 90 % of its final value as the settling of its own window
averages predicts it, and then holds VOUT from the state that the run has
reached, its held secant starts with the chain charged and needs about ten
windows instead of thirty. That saves 200 windows over ``tran`` and
``tran24``, 170 s on two threads, and the run then ends after about
3,000 s (50 minutes). The bench must still fail where the crossing of the
measured final value lies beyond the run from zero.

If every other bench runs at the 2.01 s a window that ``steady`` took with
the junctions, the lines priced at 1.72 s grow by 17 %, and the run ends
after about 56 minutes, or 53 with the lever above.

The other levers are smaller. Each 10 % fewer windows in the steady runs
(``steady``, ``steady24`` and the reruns of ``cap_tenth``) saves about
2.5 minutes, and ``steady24`` settling in the same us rather than the same
periods would add 12 minutes.

* The release waits until the measured held current is within 0.5 % of its
  extrapolated value. That cost 20 of the 457 windows of the fifteen points
  at commit 2a98f26 (4 %).
* A first held voltage nearer the final one than the corner's vdd saves the
  first step up and its charge-up (about 8 windows of 30). The start must
  stay independent of the solver, so the estimate can come only from the
  deck itself, such as the held current of the first windows at vdd.
* Two load windows instead of three save one window a run (3 %).
* ``make test`` and the reduction of the twenty cells take 195 s before the
  sign-off starts, on one thread for most of the tests.

``steady24`` is the first bench to measure when the 2.4 GHz benches are
built, because it carries the largest doubt.

Each bench issue measures its own runs from its sign-off log and sets this
table again.
