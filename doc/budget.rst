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
     - Run time
     - VOUT at 2 us
   * - schematic (``build/netlist/rect900_gb.spice``)
     - 9.9 s
     - 1.502 V
   * - extracted (``build/extracted/rect900_gb.spice``)
     - 111.0 s
     - 1.369 V

The extracted run took 11.25 times as long as the schematic run. The plan
had assumed five times, from two earlier measurements of 3.4 and 7.6. The
two runs were made one after the other by::

    make build
    signoff extract signoff/rect900.toml rect900_gb
    python3 doc/studies/budget/run.py

The decks and logs are in ``build/studies/budget/``. Another process of the
project was running on the second core at the time.

Note that the extracted netlist also charges 133 mV slower over the first
2 us, which is the first sign that the layout's parasitics cost output.

What the ratio does to the plan
-------------------------------

With a ratio of 11.25, one extracted ``steady`` run of the plan's length
costs about 90 s instead of 40 s, and the benches of the plan add up to about
2.25 times the CPU time of its table. That does not close in 45 minutes on two
cores. The plan's levers are run lengths, step counts and finger counts, and
never corners or rows. The steady bench must therefore be sized against this
ratio when it is built, and the budget is set again from its own timed runs.

CI run time
-----------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``.ci/run`` on a clean clone, empty HOME, ``taskset -c 0,1``
     - see below

The clean-clone run was made by::

    rm -rf ../clean && git clone -q . ../clean && cd ../clean
    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
