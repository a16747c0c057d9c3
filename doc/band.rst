Steady bench in any band
========================

The steady bench holds VOUT and counts its run in windows of RF periods.
Until commit f542e13 a window was 270 periods in every band, and the held
run stopped after 100 windows. At 2.4 GHz those 100 windows cover 11.25 us,
2.67 times less than at 900 MHz, while the chain charges in about the same
time in us, so the held run of ``rect900_gb`` at fs -40 C printed no figure
(the band study of commit c47480e, which the plan's fourth review quotes).

Windows and the bound
---------------------

A window is now ``bench.window_periods(freq)`` periods: 270 at 900 MHz and
as many more as the band is higher, rounded to a whole period (720 at
2.4 GHz, 735 at 2.45 GHz, 260 at 866 MHz). The bound stays a count: 100
held windows and 3 load windows, which cover 30 us of held run in every
band. A run from zero (``bench.from_zero``) takes its length and its least
length in whole windows of the design's band, at least two by default, and
refuses a length that is not a whole number of windows. The step stays
T/20, so a window at 2.4 GHz takes 14,400 steps against 5,400 at 900 MHz.

The steady deck of ``rect900_gb`` at 900 MHz is byte for byte the deck of
commit 7b4bb7d, before the change: both commits wrote the steady, tran and
sense decks from the same reduced netlist, and ``cmp`` found them equal. So
the 900 MHz figures of ``signoff run`` do not move with this change. The
clean-clone run of commit 4c6316b gave the same VOUT, PCE and input power
at all fifteen points of ``steady``, to the printed digits (0.1 mV, 0.01
points, 0.01 uW), as the table of the clean-clone run of commit 922338d on
the page *Sizing study*. Magic's resistance extraction of the same layout
differs from run to run (7448 or 7392 resistors, page *Sizing study*, and
the terminal node that carries each net's name after the reduction). The clean-clone run of commit 1bd7c36 had the other one
and read 26.5287 % at tt 27 C against 26.5244 %, and 9.2492 % against
9.2436 % for row pce_24 at fs 27 C; its VOUT at fs -40 C was the same
within 0.2 uV in both bands. The clean-clone run of commit 44bbf91, with a
third reduced netlist, read 26.5243 % and 9.2435 %.

The tests hold the arithmetic at 900 MHz, 866 MHz, 2.4 GHz, 2.45 GHz and
450 MHz, a band of zero, a negative, an infinite and a garbled band, and a
run from zero one period past a whole window. On the synthetic Thevenin
cell of ``tests/cases/steady``, whose inner node settles in us, the held run
needs the same count of windows (26) at 900 MHz and at 2.4 GHz, and at
2.4 GHz one window fewer than it needs prints no VOUT.

``make benches`` writes ``build/benches/steady24.sp``, the steady deck of
``rect900_gb`` with the band as its only change (``bench --band 2.4e9``),
and ``signoff/rect900.toml`` runs it as the bench ``steady24`` of the
stretch rows vout_24 and pce_24. The benches tran24 and sense24 are not
built, so rows t90_24 and margin_24 stay on ``signoff/pending``.

Held bench against runs from zero at 2.4 GHz
--------------------------------------------

The held bench was set against runs from zero at fs -40 C and fs 27 C on
the reduced netlist of ``rect900_gb`` at 2.4 GHz (the comparison of design
review D22), by::

    make build/reduced/rect900_gb.spice
    python3 doc/studies/steady-checks/run.py --band 2.4g --points fs:-40 fs:27 --workers 1 --label comparison24

at commit f542e13, in ``build/studies/steady-checks/rect900_gb_2.4g``. Each
run from zero starts with every node at 0 V, has the real load and
signoff's corner header, and runs at least 200 windows of 720 periods
(60 us) and then until two successive window averages of VOUT agree within
0.2 mV. Both ended at 200 windows. The table is
``doc/studies/steady-checks/comparison24.csv``.

.. list-table:: Steady bench against runs from zero at 2.4 GHz (limits 2 mV and 0.1 points)
   :header-rows: 1

   * - Point
     - VOUT held (V)
     - VOUT from zero (V)
     - Difference
     - PCE held / from zero (%)
     - Held windows
     - Run time held / from zero
   * - fs -40 C
     - 1.31812
     - 1.31788
     - +0.24 mV, +0.005 points
     - 7.057 / 7.052
     - 30
     - 70.4 s / 413.8 s
   * - fs 27 C
     - 1.60374
     - 1.60385
     - -0.11 mV, +0.004 points
     - 9.244 / 9.239
     - 25
     - 53.8 s / 447.0 s

The held run at fs -40 C, which printed no figure before, settled in 30
windows, against 27 at 900 MHz in the sign-off run of the next section and
the 136 windows of 270 periods that the band study's probe needed.

Rows vout_24 and pce_24
-----------------------

The clean-clone ``.ci/run`` of commit 4c6316b under ``taskset -c 0,1`` ran
``steady24`` at the fifteen points of row vout_24 as part of ``signoff
run signoff/rect900.toml``. Its spec item printed::

    stretch row vout_24, met: 1.318122 V (at least 1.2) at fs temp=-40; 15 values from 1.3181 to 2.3807
    stretch row pce_24, missed: 9.24364 % (at least 20) at fs temp=27; 5 values from 9.2436 to 20.601, 4 outside

The table gives each point from ``build/signoff/rect900/spec/steady24``.
The limits of that run held row pce_24 at the 27 C points only, as its
printed line shows; they now hold it at all fifteen points, which the same
runs serve. The run time is the time from the deck to
the end of its log, with two runs at once.

.. list-table:: ``steady24`` of ``rect900_gb``, ``signoff run`` of commit 4c6316b
   :header-rows: 1

   * - Point
     - VOUT (V)
     - Pin (uW)
     - PCE (%)
     - Held windows
     - Run (s)
   * - tt -40 C
     - 1.5767
     - 53.90
     - 11.53
     - 26
     - 75.5
   * - tt 27 C
     - 1.8674
     - 60.96
     - 14.30
     - 26
     - 73.4
   * - tt 85 C
     - 2.1097
     - 66.58
     - 16.71
     - 25
     - 73.3
   * - ss -40 C
     - 1.3680
     - 57.75
     - 8.10
     - 25
     - 71.7
   * - ss 27 C
     - 1.6540
     - 65.36
     - 10.46
     - 24
     - 68.7
   * - ss 85 C
     - 1.8955
     - 71.33
     - 12.59
     - 26
     - 69.2
   * - ff -40 C
     - 1.7845
     - 50.95
     - 15.63
     - 27
     - 71.6
   * - ff 27 C
     - 2.0782
     - 57.64
     - 18.73
     - 26
     - 68.2
   * - ff 85 C
     - 2.3224
     - 62.82
     - 21.46
     - 32
     - 80.9
   * - sf -40 C
     - 1.8438
     - 49.05
     - 17.33
     - 21
     - 64.5
   * - sf 27 C
     - 2.1380
     - 55.47
     - 20.60
     - 26
     - 70.8
   * - sf 85 C
     - 2.3807
     - 60.47
     - 23.43
     - 29
     - 76.2
   * - fs -40 C
     - 1.3181
     - 61.55
     - 7.06
     - 30
     - 70.0
   * - fs 27 C
     - 1.6037
     - 69.56
     - 9.24
     - 25
     - 57.7
   * - fs 85 C
     - 1.8464
     - 75.81
     - 11.24
     - 28
     - 63.2

Every point settled, in 21 to 32 held windows (21 to 28 at 900 MHz in
the same run). Row vout_24 is met at all fifteen points, least 1.3181 V
at fs -40 C, 5.1 mV below the 1.3232 V of row vout at the same point. Row
pce_24 is met at three of its fifteen points (ff 85 C, sf 27 C and sf
85 C) and missed at the other twelve, by most at fs -40 C (7.06 %) and
at 27 C by most at fs (9.24 %). Row vout_24 is off
``signoff/pending``, and row pce_24 stays on it with its least figure. The
900 MHz size is the cause, as the next section shows, and a size of its own
for the band is the way to the row. Rows t90_24 and margin_24 need the
benches tran24 and sense24, which are not built, and stay on the list.

Input power against the band
----------------------------

At 2.4 GHz VOUT of ``rect900_gb`` stays within 5 mV of its 900 MHz figure
while the input power nearly doubles, so PCE falls by 12 points. The input
power was run at four bands at tt, fs and ss 27 C, with the steady bench on
the reduced netlist and the request's band as the only change, by::

    python3 doc/studies/band/run.py --workers 1

at commit f542e13. The table is ``doc/studies/band/pin.csv``; it gives also
the input capacitance and conductance at the fundamental, from the phasors
of the same record (``power.phasors``). These are study runs, not the
sign-off figures, which the next section gives.

.. list-table:: Input power of rect900_gb against the band (uW)
   :header-rows: 1

   * - Point
     - 450 MHz
     - 900 MHz
     - 1.65 GHz
     - 2.4 GHz
     - Rise from 900 MHz to 2.4 GHz
   * - tt 27 C
     - 29.56
     - 33.02
     - 43.82
     - 60.96
     - 27.95
   * - fs 27 C
     - 25.93
     - 30.73
     - 45.74
     - 69.56
     - 38.83
   * - ss 27 C
     - 26.42
     - 30.70
     - 44.11
     - 65.36
     - 34.66

The input capacitance at the fundamental is 0.98 pF at tt, 1.07 pF at fs
and 1.03 pF at ss, the same to 0.1 % in all four bands.

**Hand estimate.** A capacitance on the ideal sine takes no real power, so
the power that grows with the band is lost in resistance. The chain takes
two parts of input power:

* the pumping: each period the load's charge ``I_L / f`` passes each of the
  2n diodes at a peak of the pump node, which swings with the amplitude
  times ``r = (Cc + C_RF,a) / (Cc + C_RF,a + C_a)``. With Cc = 7.09 pF, the
  wiring capacitance of 0.28 pF from RF to each pump node in the reduced
  netlist, and C_a = 0.2 pF (the input capacitance shared by the five pump
  nodes), r = 0.974, and the pumping takes ``I_L * 2n * 0.65 V * r``, which
  does not depend on the band: 29.61 uW at tt (``I_L`` = 1.8716 V /
  400 kOhm), 25.45 uW at fs and 26.24 uW at ss;
* the rest, which at 900 MHz is the measured input power less the pumping:
  3.41 uW at tt, 5.28 uW at fs and 4.46 uW at ss.

If the rest is the RF current ``omega * C * V`` through series resistance,
it grows with the square of the band, by ``(2.4 / 0.9)^2 - 1 = 6.11``
times, to a rise of 20.8 uW at tt, 32.3 uW at fs and 27.3 uW at ss, which is
0.74, 0.83 and 0.79 of the measured 27.95, 38.83 and 34.66 uW. If it were
charge moved into parasitic capacitance each period, it would grow with the
band, by 1.67 times, to 5.7, 8.8 and 7.4 uW, a factor of 4.4 to 4.9 below
the measured rise. The estimate is low by about 20 % because the diodes do
not conduct only at the peak, so the pumping takes less than the peak
figure (the fit below puts it at 28.38 uW at tt).

**Which dominates, and why.** A fit of ``P0 + a f + b f^2`` through the
three lower bands gives at tt P0 = 28.38 uW, a = 0.10 uW/GHz and
b = 5.61 uW/GHz^2 (fs: 24.30, 0.12 and 7.80; ss: 24.94, 0.14 and 6.95), and
predicts the fourth band, 2.4 GHz, within 0.04 uW at all three points. The
part that grows with the square of the band is 50 times the linear part at
900 MHz and 130 times it at 2.4 GHz. The reason is the size of the two
charges. Each period the five pump nodes swap about
``C_in * 2 * 0.65 V`` = 1.3 pC of charge with the source through the
coupling capacitors, whether or not a diode conducts, and that RF current
(3.6 mA at 900 MHz and 9.6 mA at 2.4 GHz at tt) flows through the terminal
resistances of the devices and wells, a few ohms to the drains and tens of
ohms to the gates and p-wells in the reduced netlist. Its loss
``0.5 * (omega C_in V)^2 * R`` fits an effective 0.70 Ohm at the RF port at
tt (0.82 Ohm at fs, 0.78 Ohm at ss), or 3.5 Ohm in series with each pump
node's 0.2 pF. The diodes move only the load's charge each period, 5.2 fC
at 900 MHz, 250 times less, so charge moved into parasitic capacitance
through the diodes is a small part. PCE at 2.4 GHz therefore needs less
capacitance on the pump nodes or less resistance in series with it:
smaller M2 gates and p-wells, or more contacts to them, and a size of its
own for the band.

``size`` at 2.44 GHz
--------------------

Before the change, ``size`` on a gate-bulk request at 2.45 GHz with
``--trials 8`` told all six trials that ran as failed, each because the
held current did not settle within 100 windows. At commit f542e13 the
request of the issue was run from ``/work/runs/size244``, a folder outside
the checkout, with the package installed in its own venv, on two cores
(``taskset -c 0,1``)::

    argrectsizer size --load 600k --vout 1.0 --freq 2.44e9 --variant gate-bulk --stages auto --trials 8 --workers 2 -o r244.json

The first cut took 4 stages at L = 0.5 um (W = 29.64 um in 6 fingers, Cc =
Cs = 8.87 pF stacked). Of the 8 trials, 2 were rejected before any run
because 6 and 7 stages with the least capacitors leave the 148 um square,
and the other 6 ran to the end at their four points; none failed.

.. list-table:: Trials of ``size`` at 2.44 GHz (target 1.0 V, guard 20 mV)
   :header-rows: 1

   * - Trial
     - Stages
     - Least VOUT at fs -40 C (V)
     - Worst PCE at fs 27 C (%)
     - Verdict
   * - 0 (first cut)
     - 4
     - 1.1276
     - 7.63
     - feasible
   * - 1
     - 4
     - 0.6036
     - 5.66
     - infeasible
   * - 2
     - 3
     - 0.7106
     - 5.04
     - infeasible
   * - 3
     - 7
     -
     -
     - rejected (footprint)
   * - 4
     - 6
     -
     -
     - rejected (footprint)
   * - 5
     - 3
     - 0.6145
     - 5.86
     - infeasible
   * - 6
     - 2
     - 0.5937
     - 6.24
     - infeasible
   * - 7
     - 2
     - 0.6872
     - 3.41
     - infeasible

The first cut, the only feasible trial, passed DRC and LVS as a finalist
and was written as ``r244.json``: least VOUT 1.1276 V at fs -40 C and PCE
at 27 C of 12.26 % at tt, 8.82 % at ss, 16.55 % at ff, 18.54 % at sf and
7.63 % at fs, with the largest junction current 0.18 uA at ff 85 C. The
study took 0.50 CPU hours and 16.2 minutes on two workers, and the whole
command 990 s. Eight trials are a probe of the band, not a study: the
reference's study ran 120. No trial reached 20 % PCE at fs 27 C, the row
pce of the reference; the request of this run was not run at 900 MHz, so
the loss to the band is not measured for it.
