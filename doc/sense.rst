Sense bench
===========

Row margin asks that ``rect900_gb`` need at least 30 mV less input amplitude
than ``rect900_trad``, its traditional twin of equal size, to deliver 1.2 V
into 400 kOhm at tt. It is measured by the ``sense`` bench of
``signoff/rect900.toml``, which finds for each cell the amplitude at which it
delivers exactly the load current with VOUT at 1.2 V.

Method
------

The deck ``build/benches/sense.sp`` is written by ``make benches``
(``argrectsizer bench designs/rect900_gb.json --decks build/benches --twin
designs/rect900_trad.json``) from the template
``src/argrectsizer/templates/sense.sp.j2``. The writer refuses two design
files that differ in anything but the variant and the body nets, because
row margin compares cells of equal size. Both cells sit in one circuit, each
with its own RF source, and one transient with trapezoidal integration, a
largest step of T/20 and KLU searches for both amplitudes at once.

1. VOUT of each cell is held at DC through 1 kOhm, with the 10 pF load
   capacitor on VOUT. The source sits at 1.197 V, 1.2 V less the 3 mV that
   the load current of 3 uA drops across the 1 kOhm, so VOUT itself is at
   1.2 V where the held current equals 1.2 V / 400 kOhm.
2. Every node starts at 0 V. The held current is averaged over windows of
   270 periods and taken as settled by the rules of the steady bench (three
   windows that agree within 0.1 %, or two extrapolations of a geometric
   approach that agree), with the tolerance taken of the larger of the
   current and the target, so a current near zero settles too.
3. Each settled current is written to ``sense.record`` with its amplitude.
   The search measures 300 mV and 900 mV first. Both must lie on either
   side of the target, and 900 mV keeps each diode within the kit's 1.8 V
   rating, since it blocks about twice the amplitude. The search then
   bisects on a grid of 1 mV until the bracket is 1 mV wide, altering the
   source's amplitude and resuming the transient, so only the first
   amplitude pays the charge-up from zero.
4. An amplitude that has not settled within 60 windows, and a search that
   has not ended within 600 windows, end the run with no figure.

The bench's ``post`` script (``python3 -m argrectsizer.sense``) takes the
bisection again in Python from the recorded currents. The deck must have
measured exactly the amplitudes that the Python search asks for, in the same
order, or the script fails. It prints ``vin_gb_mv`` and ``vin_trad_mv``, the
middle of each final bracket, the ends of each bracket
(``vin_gb_low_mv``, ``vin_gb_high_mv`` and the same for ``trad``), and
``margin_mv``, trad less gb. A cell whose bracket holds no crossing prints
no figure.

Figures
-------

``signoff sim signoff/rect900.toml sense --corner tt`` ran the bench on the
reduced netlists with the well junctions of ``rect900_gb``, in 115 s.

.. list-table:: Row margin at tt 27 C
   :header-rows: 1

   * - Cell
     - Final bracket (mV)
     - Amplitude (mV)
     - Settled steps
   * - ``rect900_gb``
     - 560 to 561
     - 560.5
     - 12
   * - ``rect900_trad``
     - 714 to 715
     - 714.5
     - 11

The margin is 154.0 mV against the 30 mV of the row, so row margin is met.
The whole sign-off gave the same figures: the clean-clone ``.ci/run`` of
commit 4c6316b under ``taskset -c 0,1`` printed ``154 mV (at least 30) at
tt`` for row margin, from ``vin_gb_mv`` 560.5, ``vin_trad_mv`` 714.5 and
``margin_mv`` 154 in ``build/signoff/rect900/spec/sense/tt/post.log``, in
104.7 s from the deck to the end of the log. Its faults item reran the
bench under ``bulk_to_source`` and read ``vin_gb_mv`` 572.5,
``vin_trad_mv`` 714.5 and ``margin_mv`` 142, the figures of the patched
copy below.
The search took 63 windows. A run of the same deck from ``bench.run_sense``
gave the same brackets, and the currents at their ends were 2.970 and
3.045 uA for ``rect900_gb``, 2.998 and 3.067 uA for ``rect900_trad``.

Checks
------

``python doc/studies/sense/run.py bracket --low 560`` runs the steady bench
with the real load on the reduced netlist of ``rect900_gb`` at both ends of
its final bracket, with the request's amplitude moved and nothing else
(``doc/studies/sense/bracket.csv``).

.. list-table:: Steady runs at the ends of the final bracket, tt 27 C
   :header-rows: 1

   * - Amplitude
     - VOUT
     - PCE
   * - 560 mV
     - 1.19680 V
     - 18.57 %
   * - 561 mV
     - 1.20442 V
     - 18.70 %

VOUT lies below 1.2 V at the lower end and above it at the upper end, so the
crossing lies inside the bracket that the sense bench found. One mV of
amplitude moves VOUT by 7.6 mV, so the middle of the bracket is the figure
to within 0.5 mV, and a check of VOUT at that middle within 5 mV would say
less than this one.

``python doc/studies/sense/run.py hand`` estimates the margin by equation
(2) of Bulk Biased RF Energy Harvesting Dedicated to 900MHz/2.4GHz ISM Bands,
section II.A, solved for the amplitude, Vin = VOUT / 2n + Vth, with the chain
threshold of each variant as the first cut computes it (section II.B,
equation (3)): one threshold run at tt 27 C and the load current for each
device of the reference (M1 in 16 fingers of 5.24 um at L = 0.45 um, M2 in
10 fingers of 4.13 um at L = 0.35 um), and each device's threshold at the
source-to-body voltage at which it conducts, averaged over the chain
(``doc/studies/sense/hand.csv``).

.. list-table:: Margin by equation (2) against the bench
   :header-rows: 1

   * - Variant
     - Chain threshold
     - Vin by equation (2)
     - Vin by the bench
   * - gate-bulk
     - 0.4510 V
     - 571.0 mV
     - 560.5 mV
   * - traditional
     - 0.6224 V
     - 742.4 mV
     - 714.5 mV
   * - margin
     -
     - 171.4 mV
     - 154.0 mV

Equation (2) gives a margin 11 % above the bench, with the same sign.

The bulk_to_source fault
------------------------

The fault ``bulk_to_source`` moves one gate-bulk device's body to its
source in the design file, with ``"tie": "source"``, so that schematic and
layout follow (page *Layout*, section Body tied to the source), and must
fail row margin. ``tests/faults/make_bulk_to_source.py`` writes its patch
from the current design file.

The device was chosen by ``python doc/studies/sense/run.py candidates``,
which runs the steady bench with the well junctions on the schematic of
``rect900_gb`` at tt 27 C and 561 mV, clean and with each device's body on
its source in turn (``doc/studies/sense/candidates.csv``).

.. list-table:: VOUT with one body on its source, schematic at 561 mV
   :header-rows: 1

   * - Body on its source
     - VOUT (V)
     - Drop (mV)
   * - none
     - 1.24656
     -
   * - ``m1_1``
     - 1.16921
     - 77.4
   * - ``m2_1``
     - 1.17717
     - 69.4
   * - ``m1_2``
     - 1.16223
     - 84.3
   * - ``m2_2``
     - 1.17730
     - 69.3
   * - ``m1_3``
     - 1.16176
     - 84.8
   * - ``m2_3``
     - 1.17745
     - 69.1
   * - ``m1_4``
     - 1.16109
     - 85.5
   * - ``m2_4``
     - 1.17764
     - 68.9
   * - ``m1_5``
     - 1.15990
     - 86.7
   * - ``m2_5``
     - 1.18042
     - 66.1

``m1_5`` matters most. Before the fault was added, its drop of 86.7 mV at
the 7.6 mV of VOUT for each mV of amplitude of the bracket check predicted
a shift of 11.4 mV, so a margin of about 142.6 mV under the fault. The
sense bench on a copy of the project with the patch applied and the reduced
netlist of ``rect900_gb`` rebuilt (``make -B build/reduced/rect900_gb.spice
benches``, then ``signoff sim signoff/rect900.toml sense --corner tt``) gave
``vin_gb_mv`` 572.5 mV and a margin of 142.0 mV. The fault therefore leaves
row margin met by 112 mV and is missed. The design is never narrowed to
catch it, so ``rect900:faults:bulk_to_source`` stays on ``signoff/pending``
with both figures.
