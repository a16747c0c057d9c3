Steady bench
============

Rows vout and pce are measured by the ``steady`` bench of
``signoff/rect900.toml``. It drives ``rect900_gb`` with a 0.65 V peak sine
at 900 MHz from an ideal source at RF and finds the output at which the cell
delivers exactly the load current, without simulating the whole charge-up
from zero.

Method
------

The deck ``build/benches/steady.sp`` is written by ``make benches``
(``argrectsizer bench designs/rect900_gb.json --decks build/benches``) from
the template ``src/argrectsizer/templates/steady.sp.j2``. It is one
continuous transient with trapezoidal integration, a largest step of T/20
and ngspice's KLU solver, and its lengths are all counts of RF periods:

1. Every node starts at 0 V (``uic``), and from the first step VOUT is held
   by a voltage source at the corner's ``vdd`` of 1.2 V through 1 kOhm. The
   10 pF load capacitor stays on VOUT, and the 400 kOhm load resistor is
   1e15 Ohm.
2. The held current is averaged over windows of 270 periods. A held voltage
   is settled once two successive windows agree within 0.1 %, or once the
   last three windows approach a value geometrically, each change less than
   0.9 of the one before, and two successive extrapolations of that approach
   agree within 0.1 %.
3. The held VOUT is the source voltage plus the settled current times
   1 kOhm. When the settled current is within 0.3 % of VOUT / 400 kOhm and
   the last window lies within 0.5 % of it, the search ends. Otherwise the
   held voltage moves by a secant step on the logarithm of the held current,
   of at most 1 V, and the transient resumes from where it stopped. The
   first step takes 2 n x 1.2 kT/q at 27 C for each e-fold of current
   (0.50 V for 8 stages).
4. The hold is released (1e15 Ohm) and the load resistor set to 400 kOhm,
   and the run goes on for three more windows from that state.
5. VOUT is averaged over each of the last two windows. ``drift_mv`` is their
   difference. ``vout`` is printed only when the difference is at most
   1 mV, so an unsettled run fails its row instead of passing low.

A search that has not ended within 100 windows prints neither figure. The
last 270 whole periods are written to ``steady.window`` and ``steady.rf``
in the run folder, and the bench's ``post`` script
(``python3 -m argrectsizer.power``) computes the input power from them.

Three choices of the method are not obvious.

* No operating point is solved. With RF at 0 V and VOUT held, the inner
  nodes of the chain are set only by the leakage of devices at zero
  gate-source voltage, and the two solvers of ngspice put them in
  different places at fs -40 C, so the number of windows depended on the
  solver. From 0 V the run is the same with either solver.
* The hold is a DC hold only. At 900 MHz the 10 pF load (18 Ohm) still sets
  the ripple on VOUT, about 10.6 mV peak to peak at tt 27 C, which RF
  couples in through the pump nodes. Held through 1 mOhm, VOUT has no
  ripple, and at the VOUT of a run from zero the last diode then delivered
  0.8 to 1.1 % more than the load current (tt 27 C, fs -40 C, fs 27 C and
  ff 85 C), which is about 2 mV of output.
* The held current approaches its settled value slowly, because the chain
  of storage capacitors charges through the diodes near threshold: each
  window closes only 0.30 of the remaining gap at tt 27 C and 0.23 at
  fs -40 C. The extrapolation lets the secant step about ten windows
  before two windows agree, and the release waits until the measured
  current has followed it. The current falls about exponentially with
  VOUT, so the secant on its logarithm needs two to four steps from 1.2 V
  where a secant on the current itself needed up to six.

The deck names only the cell's ports (``rf``, ``vout`` and ``0`` for VSS)
and its own hold node ``held``. It probes and precharges no inner net, so
that a fault of the layout can never make it name a node that is missing.
``tests/test_bench.py`` fails if the deck names any other net or sets an
initial condition.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``vout``
     - V
     - VOUT with the real load, averaged over the last window
   * - ``drift_mv``
     - mV
     - change of that average from the window before
   * - ``pin_uw``
     - uW
     - time average of v times i at RF over the last 270 whole periods
   * - ``pin_fft_uw``
     - uW
     - 0.5 Re(V1 I1*) from the FFT fundamentals of the same window
   * - ``pce``
     - %
     - VOUT squared over 400 kOhm, divided by ``pin_uw``

Rows vout and pce of the reference
----------------------------------

The table gives the figures of ``rect900_gb`` (8 stages of 40 um, stacked
MIM) on its reduced extracted netlist at the fifteen points of row vout, from
the ``signoff run signoff/rect900.toml`` of ``.ci/run`` on a clean clone of
commit eee7331 under ``taskset -c 0,1``. Row vout is judged at every point,
row pce at 27 C. Row vout holds everywhere, with 23 mV to spare at fs -40 C.
Row pce is missed at ss and fs, and the page *Sizing study* explains why no
size inside the core reaches it. The well junctions are not in these runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VOUT (V)
     - PCE (%)
     - Input power (uW)
     - drift (mV)
     - Windows
   * - tt
     - -40
     - 1.7498
     - 16.19
     - 47.28
     - -0.009
     - 41
   * - tt
     - 27
     - 2.1964
     - 20.88
     - 57.76
     - -0.345
     - 22
   * - tt
     - 85
     - 2.5662
     - 24.49
     - 67.22
     - 0.247
     - 44
   * - ss
     - -40
     - 1.3565
     - 12.17
     - 37.81
     - -0.040
     - 30
   * - ss
     - 27
     - 1.8017
     - 16.71
     - 48.57
     - -0.062
     - 40
   * - ss
     - 85
     - 2.1836
     - 20.51
     - 58.13
     - 0.348
     - 37
   * - ff
     - -40
     - 2.1881
     - 21.01
     - 56.98
     - -0.637
     - 25
   * - ff
     - 27
     - 2.6188
     - 25.10
     - 68.31
     - -0.025
     - 47
   * - ff
     - 85
     - 2.9800
     - 28.75
     - 77.22
     - 0.188
     - 49
   * - sf
     - -40
     - 2.3226
     - 22.20
     - 60.74
     - 0.008
     - 35
   * - sf
     - 27
     - 2.7684
     - 26.75
     - 71.63
     - 0.125
     - 42
   * - sf
     - 85
     - 3.1381
     - 30.53
     - 80.64
     - 0.317
     - 44
   * - fs
     - -40
     - 1.2231
     - 10.68
     - 35.01
     - -0.113
     - 20
   * - fs
     - 27
     - 1.6548
     - 15.00
     - 45.65
     - -0.017
     - 43
   * - fs
     - 85
     - 2.0355
     - 18.85
     - 54.96
     - 0.109
     - 45

A window is 270 periods (0.3 us), so the runs simulated 6 to 15 us. ``signoff``
also ran each corner at its own 27 C for row pce, which repeats the 27 C runs
and gave the same figures.

Input power
-----------

``power.py`` reads the two files strictly: a missing or empty file, a
garbled number, a missing column or a window that is not written as whole
periods fails. The average is a trapezoidal integral of -v i over the
window, with both ends interpolated, because the source current of ngspice
flows into its positive terminal. The fundamental is taken from a cubic
spline resampled at 64 points a period. The two must agree within 2 % of
the average, or the script prints no figure and fails. A negative input
power beyond 1e-4 of the apparent power means a swapped current sense and
fails too. With an ideal sine source the two figures are equal by
construction, so their agreement catches a wrong window or sense but not
integration error.

The unit tests run three loads through a check deck with the bench's own
integration settings (10 periods after 20 of settling).

.. list-table::
   :header-rows: 1

   * - Load
     - Hand calculation
     - Average
     - Fundamental
     - Under gear at T/20
   * - 1 pF
     - 0
     - -0.010 uW
     - -0.001 uW
     - 9.10 uW
   * - 10 kOhm
     - 21.125 uW
     - 21.123 uW
     - 21.124 uW
     - 21.12 uW
   * - 0.65 pF in parallel with 15 kOhm
     - 14.083 uW
     - 14.075 uW
     - 14.082 uW
     - 20.0 uW

The last column comes from ``tests/cases/power/gear_t20.patch``, a
deliberate test bug that switches the integration method in a copy of the
package to gear, and which a test applies to check that the bounds of the
first two columns then fail.

Checks of the method
--------------------

Two one-off comparisons were run on the reduced netlist of the reference
``rect900_gb`` (8 stages) with ``python3 doc/studies/steady-checks/run.py
--held-point fs:-40 --step-point ss:27``, whose runs are in
``build/studies/steady-checks/rect900_gb/``. The held point is fs -40 C,
where VOUT is lowest. The run from zero starts with every node at 0 V
(``uic``, the deck of ``bench.from_zero``) and runs 54,000 periods (60 us)
with the real load, and its last 270 periods are measured as the steady
bench measures its own.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Steady bench
     - Second run
     - Difference
     - Limit
   * - VOUT at fs -40 C, against 60 us from zero
     - 1.2234 V
     - 1.2266 V
     - -3.24 mV
     - 5 mV
   * - PCE at fs -40 C, against 60 us from zero
     - 10.693 %
     - 10.813 %
     - -0.12 points
     -
   * - input power at ss 27 C, against a step of T/40
     - 48.566 uW
     - 48.507 uW
     - -0.122 %
     - 0.5 %

The held run took 59 s and the run from zero 564 s, each on one core. The
T/20 and T/40 decks of the script were run again at ss 27 C after the secant
step limit was raised from 0.25 V to 1 V, which the table gives. The held run
at fs -40 C, whose steps stay under 0.25 V, gave the same 1.2234 V with
either limit.
