CI budget
=========

The CI of argrectsizer must end within 60 minutes on two cores, and each
issue keeps ``.ci/run`` under 45 minutes there. The budget is a table of runs
times the cost of one run, so the cost of an extracted run is measured
rather than assumed.

Extracted against schematic netlist
-----------------------------------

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
