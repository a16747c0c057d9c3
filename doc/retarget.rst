Sign-off of a design of your own
================================

``argrectsizer signoff STEM`` judges a design that ``size`` and ``layout -o
STEM.gds`` wrote against its own request. STEM is the path without a suffix,
so ``build/r900`` stands for ``build/r900.json`` (the design file),
``build/r900.gds`` and ``build/r900.spice`` (the schematic).

What it writes and runs
-----------------------

Beside the stem it writes:

* ``STEM.limits.toml``, the specification's part, from the design file's
  request: the five corners with the request's target as their vdd, row
  vout (at least the target at the request's amplitude, at -40, 27 and
  85 C at every corner), row pce (at least the request's ``--pce``, 20 %
  by default, at the same points), row t90 (at most 50 us) and rows width and height
  (at most the request's ``--side``, 150 um by default). The rows and their
  temperatures come from the same code that a test holds to the locked
  ``signoff/rect900.limits.toml`` for the reference request.
* ``STEM.toml``, the configuration, which includes the limits file and
  names the cell, its GDS, schematic and reduced netlist, the decks of the
  steady and tran benches and the p-well junction card of the kit. A row is
  written only where its bench is in the configuration. Rows margin,
  pce_tt and the 2.4 GHz stretch rows need a traditional twin or the
  benches of another band, so they are left out, printed, and named in the
  configuration's comments.
* ``STEM.extracted/`` and ``STEM.reduced.spice``: Magic's R+C netlist from
  ``signoff extract`` and the reduced netlist that the benches simulate.
* ``STEM.benches/``: the steady and tran decks, with the junction lines on
  the body terminals of the reduced netlist.

Every post script of the configuration calls the interpreter that runs the
tool, with the installed package, so the files work from any folder. It
then runs ``signoff run STEM.toml`` from STEM's folder, with its report in
``STEM.signoff/``, prints its output and returns its exit code. The last
line is the verdict, and only ``SIGNOFF PASS`` is signed off. ``--only``
passes checks or groups to ``signoff run``. Without STEM the command runs
the project's ``signoff/rect900.toml`` from the project root. A STEM
without its design file, GDS or schematic, a design file that can't be read
and a request that can't be used stop in one line that names the file or
field, exit 2.

A whole run of a request of another band
----------------------------------------

The request ``--load 600k --vout 1.5 --freq 866e6 --variant gate-bulk
--stages auto``, with the study of ``size`` at its defaults (120 trials,
seed 1, batches of 4), was run once from ``/work/runs/chain866``, a folder
outside the checkout. The package came from a clone of commit 7b4bb7d,
installed in its own venv. The whole script ran under ``taskset -c 4,5``
(two cores) of the eight-core machine, with ``--workers 2``. The commands
were::

    argrectsizer size --load 600k --vout 1.5 --freq 866e6 --variant gate-bulk --stages auto --workers 2 -o r866.json
    argrectsizer layout r866.json -o r866.gds
    argrectsizer signoff r866

.. list-table:: Steps and their wall time on two cores
   :header-rows: 1

   * - Step
     - Time
     - Result
   * - ``size``
     - 12,135 s (3.37 hours; the study 201.8 minutes, 6.52 CPU hours)
     - ``r866.json``, 7 stages
   * - ``layout -o``
     - 2 s
     - core 147.97 by 147.99 um
   * - ``signoff r866``
     - 478 s
     - ``SIGNOFF FAIL``, exit 1

**The study.** The first cut took 6 stages at L = 0.5 um (W = 45.2 um in
10 fingers, Cc = Cs = 5.87 pF stacked), 151.33 um wide, past the 148 um
square, so ``size`` warned and the study's first trial, the first cut, was
rejected. Of the 120 trials, 105 ran to the end, 14 were rejected before
any run for the footprint, and 1 failed: trial 6 (3 stages) printed no VOUT
at fs -40 C because its held current did not settle within 100 windows,
which its progress line named. 75 trials met VOUT of at least 1.52 V (the
target and the 20 mV guard) at fs and ss -40 C. The five best by worst PCE
passed DRC and LVS as finalists. None met 1 % of the load current (25 nA)
in the p-well junctions at ff 85 C (0.316 to 0.341 uA). So ``size`` chose
trial 102, the one with the least junction current: 7 stages, M1 37.65 um
in 6 fingers at L = 0.3 um, M2 25.82 um in 4 fingers at L = 0.4 um,
Cc = 5.70 pF stacked and Cs = 2.00 pF single. Its worst PCE was 18.51 %,
0.32 points under the best finalist's 18.83 %. The study ran the code of
commit 7b4bb7d, with windows of 270 periods; in any band, the tool of
commit f542e13 and later uses 260 at 866 MHz.

**The sign-off.** ``signoff r866`` wrote ``r866.limits.toml`` and
``r866.toml``, printed the six rows that it left out, and extracted and
reduced the layout. Its run gave:

.. list-table:: ``signoff r866``, worst figure of each row
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Verdict
   * - vout (15 points)
     - at least 1.5 V
     - 1.5998 V at fs -40 C (up to 3.0179 V)
     - pass
   * - pce (27 C)
     - at least 20 %
     - 18.51 % at fs; ss 19.90 %, tt 23.95 %, ff 27.92 %, sf 29.34 %
     - fail
   * - t90 (27 C)
     - at most 50 us
     - 5.725 us at fs; tt 4.754, ss 5.149, ff 4.452, sf 4.026 us
     - pass
   * - width, height
     - at most 150 um
     - 147.97 and 147.99 um
     - pass
   * - drc, lvs, pex
     -
     - 1, 2 and 1 items
     - pass

The verdict is ``SIGNOFF FAIL``: row pce is missed at fs and ss 27 C. No
trial of the study reached 20 % at fs 27 C with 1.5 V into 600 kOhm at
0.65 V peak (best 18.83 %), so this request needs another amplitude, load
or ``--pce`` before any size can sign off. The tool judged the design
against its own request, as it must, and did not use rect900's 1.2 V.
