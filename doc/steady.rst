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
2. The held current is averaged over windows of 270 periods at 900 MHz, and
   as many more in a higher band as its periods are shorter (720 at
   2.4 GHz, page *Steady bench in any band*). A held voltage
   is settled once three successive windows agree within 0.1 %, or once the
   last three windows approach a value geometrically, each change less than
   0.97 of the one before, and two successive extrapolations of that
   approach agree within 0.1 %. A current that is still falling after eight
   windows and lies below a tenth of VOUT / 400 kOhm is taken as it is,
   because the held voltage is then beyond the cell's reach and would never
   settle.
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
(``python3 -m argrectsizer.power``) computes the input power from them. The
bias and conduction current of every well junction over the same periods go
to ``steady.wells``, from which ``python3 -m argrectsizer.wells`` prints the
well figures.

Three choices of the method are not obvious. The figures given with them
were measured on the earlier 8-stage reference of section *Rows vout and
pce of the reference* and written at commits 2a98f26, cab46e2 and 7b415e9.

* No operating point is solved. With RF at 0 V and VOUT held, the inner
  nodes of the chain are set only by the leakage of devices at zero
  gate-source voltage, and the two solvers of ngspice put them in
  different places at fs -40 C, so the number of windows depended on the
  solver. From 0 V the run is the same with either solver.
* The hold is a DC hold only. At 900 MHz the 10 pF load (18 Ohm) still sets
  the ripple on VOUT, about 10.6 mV peak to peak at tt 27 C, which RF
  couples in through the pump nodes. Held through 1 mOhm at the VOUT of a
  run from zero, VOUT has no ripple, and the cell delivered 0.40 to 0.69 %
  more or less than the load current, which is 1 to 3 mV of output.
  Through 1 kOhm it delivered the load current within 0.03 % (table
  below).
* The held current approaches its settled value slowly, because the chain
  of storage capacitors charges through the diodes near threshold: each
  window closes only 0.30 of the remaining gap at tt 27 C and 0.23 at
  fs -40 C. The extrapolation lets the secant step about ten windows
  before the windows agree, and the release waits until the measured
  current has followed it. The current falls about exponentially with
  VOUT, so the secant runs on its logarithm, and it took two or three steps
  from 1.2 V at each of the fifteen points below.

``tests/test_settle.py`` holds the rules to cells of known output: a
Thevenin source behind a slow inner node, whose held current approaches at
about 0.7 a window and must be extrapolated (VOUT within 2 mV of 2 V, the
input power within 0.2 % of 21.125 uW), a run one window short of the
windows it needs, which prints no VOUT, a source that a held 1.2 V cannot
reach, which must step down after eight windows, and falling currents of
0.28 uA and 0.33 uA against the tenth of the target, 0.3 uA, which must and
must not step down.

The deck names the cell's ports (``rf``, ``vout`` and ``0`` for VSS), its
own hold node ``held``, and inner nodes only on its junction lines and in
the probes of their bias. It precharges no net. ``make benches`` fails unless
every junction node is an inner node of the reduced netlist, the post script
fails a run whose junction node is missing from the netlist that it
simulated, and ``tests/test_bench.py`` fails if the deck names any other net
or sets an initial condition. The page *Well junctions* describes the
junction lines.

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

The reference is now the 5-stage size that ``size`` chose, and the page
*Sizing study* gives its figures at the fifteen points from its sign-off
run. The table below stays as the record of the earlier 8-stage reference.

The table gives the figures of ``rect900_gb`` (8 stages of 40 um, stacked
MIM) on its reduced extracted netlist with the well junctions at the fifteen
points of row vout, from the ``signoff run signoff/rect900.toml`` of
``.ci/run`` on a clean clone of commit 5d5c1ec under ``taskset -c 0,1``. Row
vout is judged at every point, row pce and the stretch row pce_tt at 27 C,
and ``signoff`` ran each of the fifteen points once. Row vout is missed at
fs -40 C (1.1835 V) and holds at the other fourteen points. Row pce is met
at ff and sf and missed at ss (15.23 %), fs (13.51 %) and tt (19.75 %).
Since every gate finger is contacted at both ends and the capacitors are
63.76 um tall (page ``doc/layout.rst``), the ``signoff run`` of ``.ci/run``
on a clean clone of commit 7c7f19d under ``taskset -c 0,1`` read 1.1764 V
at fs -40 C and 13.65 %, 15.39 % and 19.99 % at fs, ss and tt 27 C, and row
vout still holds at the other fourteen points (1.3082 V at ss -40 C is the
least of them). The
page *Well junctions* compares these runs with runs without the junctions,
and the page *Sizing study* explains why no size inside the core reaches
row pce. The run time is that of the ngspice run on one thread, from the
writing of its deck to the last line of its log, while the other core ran
the second steady point or LVS and extraction, and two study runs shared the
machine's other cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VOUT (V)
     - PCE (%)
     - Input power (uW)
     - drift (mV)
     - Windows
     - Run (s)
   * - tt
     - -40
     - 1.7193
     - 15.30
     - 48.30
     - 0.016
     - 36
     - 89.4
   * - tt
     - 27
     - 2.1616
     - 19.75
     - 59.15
     - -0.100
     - 26
     - 74.8
   * - tt
     - 85
     - 2.5372
     - 23.59
     - 68.22
     - -0.026
     - 34
     - 80.2
   * - ss
     - -40
     - 1.3159
     - 10.90
     - 39.72
     - -0.006
     - 33
     - 81.1
   * - ss
     - 27
     - 1.7577
     - 15.23
     - 50.70
     - 0.072
     - 28
     - 65.8
   * - ss
     - 85
     - 2.1449
     - 19.18
     - 59.98
     - -0.062
     - 32
     - 71.1
   * - ff
     - -40
     - 2.1596
     - 20.08
     - 58.08
     - -0.016
     - 26
     - 61.7
   * - ff
     - 27
     - 2.5962
     - 24.49
     - 68.80
     - -0.036
     - 31
     - 63.8
   * - ff
     - 85
     - 2.9603
     - 28.26
     - 77.52
     - -0.029
     - 33
     - 60.3
   * - sf
     - -40
     - 2.3010
     - 21.75
     - 60.84
     - -0.129
     - 25
     - 50.4
   * - sf
     - 27
     - 2.7470
     - 26.30
     - 71.72
     - -0.035
     - 28
     - 49.6
   * - sf
     - 85
     - 3.1187
     - 30.18
     - 80.57
     - -0.054
     - 29
     - 52.4
   * - fs
     - -40
     - 1.1835
     - 9.29
     - 37.71
     - -0.075
     - 36
     - 56.5
   * - fs
     - 27
     - 1.6159
     - 13.51
     - 48.33
     - -0.068
     - 29
     - 47.9
   * - fs
     - 85
     - 1.9973
     - 17.28
     - 57.71
     - -0.066
     - 35
     - 68.8

A window is 270 periods (0.3 us), so the runs simulated 8.4 to 11.7 us
with their three load windows. The same bench without the junctions, on a
clean clone of commit cab46e2, read 1.2270 V at fs -40 C and PCE 16.86 % at
ss and 15.24 % at fs, and the checks of the method below were made on it.
The page *Well junctions* repeats the comparison with runs from zero at
ss -40 C and fs -40 C with the junctions.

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

The checks of this section were run on the earlier 8-stage reference,
without the well junctions, on the benches of commits 2a98f26 and cab46e2
that the text names.

The held run is held to runs from zero at tt 27 C, fs -40 C, fs 27 C and
ff 85 C on the reduced netlist of the reference ``rect900_gb``, by::

    python3 doc/studies/steady-checks/run.py --workers 4
    python3 doc/studies/steady-checks/run.py --points --step-point ss:27 --workers 2

The runs are in ``build/studies/steady-checks/rect900_gb/`` and the table in
``doc/studies/steady-checks/comparison.csv``. Each run from zero starts with
every node at 0 V (``uic``, the deck of ``bench.from_zero``), has the real
load and signoff's own corner header, runs for at least 200 windows (60 us)
and then until two successive window averages of VOUT agree within 0.2 mV.
All four ended at 200 windows with the last two windows equal within
0.01 mV. The 0.2 mV rule alone is not enough: in earlier runs of the same
deck it was first met after 70 to 82 windows, with VOUT still 2.3 to 3.1 mV
below its settled value, because VOUT settles with a time constant of about
4 us on the load and its own capacitance.

.. list-table:: Steady bench against runs from zero (limits 2 mV and 0.1 points)
   :header-rows: 1

   * - Point
     - VOUT held (V)
     - VOUT from zero (V)
     - Difference (mV)
     - PCE held (%)
     - PCE from zero (%)
     - Difference (points)
     - Held windows
     - Held run (s)
     - Run from zero (s)
   * - tt 27 C
     - 2.19681
     - 2.19674
     - +0.07
     - 20.901
     - 20.898
     - +0.003
     - 27
     - 46.5
     - 315.6
   * - fs -40 C
     - 1.22695
     - 1.22674
     - +0.22
     - 10.822
     - 10.814
     - +0.008
     - 33
     - 54.5
     - 337.3
   * - fs 27 C
     - 1.66105
     - 1.65964
     - +1.41
     - 15.243
     - 15.184
     - +0.060
     - 30
     - 54.5
     - 320.4
   * - ff 85 C
     - 2.98525
     - 2.98574
     - -0.49
     - 29.037
     - 29.064
     - -0.028
     - 32
     - 58.3
     - 318.6

The first command was run on the bench of commit cab46e2, with four runs
sharing an 8-core machine at a time. An earlier run of it on commit 2a98f26
gave the same figures. fs 27 C comes closest to the
limits: its last window still drifted by -0.08 mV, so the release took place
about 0.3 % of the load current from the settled state. The steady bench
of the earlier landing, held through 1 mOhm from an operating point and
settled by two windows within 0.5 %, read -0.3, -3.6, -4.8 and -5.7 mV and
up to -0.31 points against the same runs (figures of page *Rows vout and
pce* below against this table).

The second command, run on the bench of commit 2a98f26, found that the input power
at ss 27 C moved by -0.099 % when the step was halved
(48.319 uW at T/20, 48.272 uW at T/40, limit 0.5 %).

The start from 0 V makes the run independent of the solver.
``python3 doc/studies/steady-checks/solver.py`` runs the bench with KLU and
with ngspice's default solver at fs -40 C and tt 27 C, one run at a time, on
commit cab46e2. At both points the two gave the same VOUT to 1 uV, the same
PCE to 1e-4 points and the same number of windows, and KLU took 0.53 and
0.62 of the default solver's time.

.. list-table:: Steady bench on the two solvers
   :header-rows: 1

   * - Point
     - Solver
     - VOUT (V)
     - PCE (%)
     - Windows
     - Run (s)
   * - fs -40 C
     - KLU
     - 1.226955
     - 10.8224
     - 33
     - 49.4
   * - fs -40 C
     - default
     - 1.226955
     - 10.8224
     - 33
     - 93.7
   * - tt 27 C
     - KLU
     - 2.196814
     - 20.9009
     - 27
     - 41.9
   * - tt 27 C
     - default
     - 2.196814
     - 20.9009
     - 27
     - 68.0

``python3 doc/studies/steady-checks/hold.py`` holds VOUT at the settled value
of each run from zero for 20 us, once through 1 mOhm and once through 1 kOhm,
and compares the held current of the last window with VOUT / 400 kOhm.

.. list-table:: Held current at the VOUT of the runs from zero, against VOUT / 400 kOhm
   :header-rows: 1

   * - Point
     - VOUT (V)
     - Through 1 mOhm
     - Through 1 kOhm
     - Ripple through 1 kOhm (mV peak to peak)
   * - tt 27 C
     - 2.19674
     - +0.49 %
     - -0.03 %
     - 10.64
   * - fs -40 C
     - 1.22674
     - +0.46 %
     - -0.00 %
     - 10.82
   * - fs 27 C
     - 1.65964
     - +0.69 %
     - -0.03 %
     - 10.93
   * - ff 85 C
     - 2.98574
     - -0.40 %
     - -0.00 %
     - 10.12

The ripple of the runs from zero was 10.6 mV peak to peak at tt 27 C, the
same as through 1 kOhm.

Far below the start voltage
---------------------------

These runs were made on both cells of the earlier 8-stage reference, and
their figures were written at commit cab46e2.

The sense bench and the sizing study reach points whose output lies far
below the 1.2 V at which the held run starts. ``python3
doc/studies/steady-checks/amplitude.py`` runs the bench on both reference
cells at tt 27 C at lower input amplitudes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Amplitude
     - VOUT
     - Windows
   * - ``rect900_trad``
     - 0.65 V
     - 1.0297 V
     - 72
   * - ``rect900_trad``
     - 0.55 V
     - 0.4711 V
     - 88
   * - ``rect900_gb``
     - 0.45 V
     - none within 100 windows
     - 100

Held at 1.2 V, ``rect900_gb`` at 0.45 V delivers a few pA that keep
falling, and the bench steps down after eight windows. Near its output of
about 0.34 V its held current closes only about 3 % of its gap each window,
so the release still waited for the measured current when the run reached
100 windows, and the bench printed no figure. Before the rules for three
agreeing windows and for a falling current, the two runs of
``rect900_trad`` took 95 windows and more than 100. Such points need more
windows than the fifteen points of row vout, and the benches that reach
them have to price that.

