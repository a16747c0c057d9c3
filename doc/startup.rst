Start-up bench
==============

Row t90 asks that VOUT of ``rect900_gb`` reach 90 % of its final value
within 50 us from zero, at the five corners at 27 C. It is measured by the
``tran`` bench of ``signoff/rect900.toml``, which is the only bench that
simulates the whole charge-up from 0 V. RF is driven from t = 0 by an ideal
0.65 V peak sine. Behind an antenna matched to the settled input impedance,
with the power that gives 0.65 V at RF once settled, the charge-up fails the
50 us of row t90, so such a source needs its match or its power chosen for
the charge-up.

Method
------

The deck ``build/benches/tran.sp`` is written by ``make benches`` together
with the steady deck, from the template
``src/argrectsizer/templates/tran.sp.j2``. It runs two transients in one
ngspice session, both with trapezoidal integration, a largest step of T/20
and KLU, and with every length a count of RF periods.

1. The held secant of the steady bench (page *Steady bench*, steps 1 to 3)
   finds the VOUT at which the cell delivers VOUT / 400 kOhm at the corner.
   That held VOUT is the final value and is printed as ``vfinal``. Both
   benches share the secant through ``templates/held.j2``.
2. The hold is released, the load resistor set to 400 kOhm, and a new
   transient starts with every node at 0 V (``uic`` and no initial
   condition on any net). It stops at the first time step at which VOUT
   exceeds 90 % of ``vfinal`` by 1 mV, and at the latest after the whole
   periods that cover 50 us (45,000 periods at 900 MHz, 120,000 at
   2.4 GHz). The 1 mV lies past the level because ngspice's ``echo`` and
   ``set`` keep six digits: until commit 1bd7c36 the run stopped at the
   level rounded to six digits, and the clean-clone run of that commit
   stopped at tt at 1.6844310 V, below the 1.684431 V that the post script
   takes from the six digits of ``vfinal``, so it found no crossing and
   row t90 failed. That run's reduced netlist, with the mended deck, gave
   3.23027 us at tt (``signoff sim``), and the clean-clone run of commit
   44bbf91 gave 3.22917 us there.
3. VOUT of that run goes to ``tran.vout``, ``vfinal`` and the run's bound to
   ``tran.final``, and the bias and conduction current of every well
   junction to ``tran.wells``. The bench's ``post`` script
   (``python3 -m argrectsizer.startup``) finds the first time at which VOUT
   reaches the level, linear between time steps, and prints ``t90_us``,
   with the largest forward bias (``pw_fwd_mv``) and current
   (``pw_fwd_ua``) of any junction over the whole start-up.

A run that does not cross the level within its bound prints no ``t90_us``,
so row t90 fails. The crossing is taken on the instantaneous VOUT, so the
RF ripple on VOUT can move it by a fraction of a period, which is far below
the limit. Where VOUT crosses, dips back below the level and crosses again,
the first crossing is the figure, because it is the first time that VOUT
reaches 90 % of its final value.

Checks of the method
--------------------

``python doc/studies/startup/run.py`` runs the bench at tt 27 C on the
reduced netlist of ``rect900_gb``, then runs the same cell from zero to the
end, at least five times t90 and until two windows of 270 periods agree
within 0.2 mV (the deck of ``bench.from_zero``), and compares the two with
``startup.agree``, which fails beyond 2 % on the crossing or 5 mV on the
final value. It writes ``doc/studies/startup/rect900_gb_tt_27.csv``.

.. list-table:: tran bench against a run to the end, ``rect900_gb`` at tt 27 C
   :header-rows: 1

   * - Figure
     - tran bench
     - Run to the end
     - Apart
   * - 90 % crossing
     - 3.2292 us
     - 3.2136 us
     - -0.48 %
   * - Final VOUT
     - 1.87158 V (held)
     - 1.86977 V (settled)
     - -1.82 mV

The run to the end was 16.5 us long and took 44.8 s, the bench 28.1 s.

The same script makes a hand estimate of t90 from the held current of the
steady deck at three values of VOUT (the secant stopped at its first
settled window) and the charge that the load and the chain need. Stage k
ends with its storage capacitor at k/n of VOUT and its coupling capacitor at
about (k - 1/2)/n of VOUT on average, so the chain stores the energy of a
capacitance of sum C (share)^2 at VOUT. With the kit's nominal 2 fF/um2 that
is 15.23 pF of storage and 11.70 pF of coupling capacitors beside the
10 pF load, 36.93 pF in all. The held current falls faster than a straight
line, so a parabola is put through the three points, and C dV/dt =
I(VOUT) - VOUT / 400 kOhm is integrated from 0 V to 90 % of the final value.

.. list-table:: Hand estimate of t90, ``rect900_gb`` at tt 27 C
   :header-rows: 1

   * - VOUT held
     - Held current
     - Load current at that VOUT
   * - 0.6228 V
     - 61.37 uA
     - 1.56 uA
   * - 1.1474 V
     - 24.44 uA
     - 2.87 uA
   * - 1.6918 V
     - 7.33 uA
     - 4.23 uA

The estimate is 3.31 us against the 3.23 us of the bench, 1.02 times it. A
straight line through the same three points gave 4.90 us, 1.52 times the
bench, because it takes too little current near 0 V.

Figures at the five corners
---------------------------

``signoff sim signoff/rect900.toml tran --corner NAME`` ran the bench at each
corner on the reduced netlist of ``rect900_gb``, one corner at a time.

.. list-table:: Row t90 of ``rect900_gb``, ``signoff sim`` at 27 C
   :header-rows: 1

   * - Corner
     - vfinal (V)
     - t90 (us)
     - Junction bias (mV)
     - Junction current (uA)
     - Run (s)
   * - tt
     - 1.8716
     - 3.2292
     - 619.6
     - 0.0121
     - 40.4
   * - ss
     - 1.6587
     - 3.4681
     - 616.2
     - 0.0214
     - 35.6
   * - ff
     - 2.0825
     - 3.0458
     - 620.7
     - 0.0046
     - 37.0
   * - sf
     - 2.1417
     - 2.7436
     - 619.0
     - 0.0048
     - 33.8
   * - fs
     - 1.6086
     - 3.8714
     - 618.2
     - 0.0281
     - 43.5

The same figures came from the whole sign-off: the clean-clone ``.ci/run`` of
commit 4c6316b under ``taskset -c 0,1`` ran ``signoff run
signoff/rect900.toml``, whose spec item printed ``3.87139 us (at most 50) at
fs; 5 values from 2.7436 to 3.8714``. Each point's run time is the time
from its deck to the end of its log in
``build/signoff/rect900/spec/tran/CORNER``, with two runs at once.

.. list-table:: Row t90 of ``rect900_gb``, ``signoff run`` of commit 4c6316b at 27 C
   :header-rows: 1

   * - Corner
     - vfinal (V)
     - t90 (us)
     - Held windows
     - Run (s)
   * - tt
     - 1.87158
     - 3.22918
     - 26
     - 34.3
   * - ss
     - 1.65866
     - 3.46806
     - 24
     - 38.9
   * - ff
     - 2.08251
     - 3.04584
     - 28
     - 35.4
   * - sf
     - 2.14173
     - 2.74361
     - 25
     - 34.5
   * - fs
     - 1.60864
     - 3.87139
     - 25
     - 38.5

Row t90 is met at every corner, by more than 46 us. Each ``vfinal`` lies
within 0.2 mV of the VOUT that the steady bench prints at the same point
(page *Sizing study*). During start-up every p-well swings above the still
discharged deep n-well by up to 621 mV, but the largest junction current is
28 nA at fs, under the 30 nA of 1 % of the load current. The run time covers
the held secant, which is most of it, the run from zero and ngspice's start.
