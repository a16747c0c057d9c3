First cut
=========

``argrectsizer size`` turns a request into a design file that ``layout``
draws and ``signoff`` judges without a hand edit. This page covers its
first step, the cut from the equations of Bulk Biased RF Energy Harvesting
Dedicated to 900MHz/2.4GHz ISM Bands (sections II.A and II.B). The second
step, a study on the extracted layout that starts from the cut, is covered
on the page *Sizing study*. ``--trials 0`` stops ``size`` after the cut.

.. code-block:: sh

   argrectsizer size --load 400k --vout 1.2 --freq 900e6 --variant gate-bulk \
       --stages auto -o build/r900.json

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--load``, ``--vout``, ``--freq``
     - none
     - load resistance, output voltage and RF frequency, with engineering
       units (``400k``, ``900e6``, ``900meg``)
   * - ``--cload``
     - ``10p``
     - load capacitance
   * - ``--amplitude``
     - ``0.65``
     - RF amplitude in V peak, at most 0.9 V because each diode blocks
       about twice the amplitude and is rated for 1.8 V
   * - ``--variant``
     - ``gate-bulk``
     - ``traditional``, ``gate-bulk`` or ``dc-bulk``
   * - ``--stages``
     - ``auto``
     - a stage count from 1 to 32, or ``auto``
   * - ``-o``
     - none
     - the design file, ending in ``.json``, in a folder that exists
   * - ``--name``
     - the file's stem
     - cell name
   * - ``--side``
     - ``150``
     - the most width and height of the core in um, rows width and height
       of the design's own limits; the cell fills a square 2 um smaller
       (148 um by default)
   * - ``--pce``
     - ``20``
     - the least power conversion efficiency in %, row pce of the design's
       own limits, which the study holds at fs and ss at every temperature
       of row pce in ``--limits`` (-40, 27 and 85 C)
   * - ``--limits``
     - the packaged copy of ``signoff/rect900.limits.toml``
     - limits file whose corners and row vout temperatures set the cut, and
       whose row pce temperatures set the study's PCE points
   * - ``--runs``
     - a temporary folder
     - folder that keeps the threshold runs
   * - ``--trials``
     - ``120``
     - trials of the study on the extracted layout, 0 for the cut alone
   * - ``--seed``, ``--batch``
     - ``1``, ``4``
     - seed of the TPE sampler and trials asked for at once
   * - ``--guard``
     - ``20m``
     - VOUT above the target that a trial must reach at fs and ss -40 C
   * - ``--study``
     - ``build/study/NAME``
     - folder of the study's journal, trial table and runs
   * - ``--workers``
     - min(4, cores)
     - runs at once, which the trials do not depend on

``size`` runs from any folder. Its corners and row temperatures come with
the package, and the paths that you give are taken from your working
folder. A request that can't be used stops with one line that names the
field and exit status 2, and nothing is written: a unit that can't be read,
a zero, negative or non-finite value, an unknown variant, a stage count
above 32, a missing limits file, an output path in a missing folder, and a
target that no stage count up to 32 reaches by equation (2) at any corner
point of row vout. The design file records the request and, in its notes,
the command, the threshold model and the chosen sizes. ``size`` also prints
the threshold model over L and equation (2) at every corner point. The
first cut of the reference request is committed as
``designs/sizes/size_firstcut_gb.json`` (``make firstcut``), and every
``signoff run`` draws it and judges it in drc, lvs and pex with the spread
of sizes. A test runs ``size`` again and fails if the committed file
differs from its output.

Threshold model
---------------

The threshold comes from the kit's own operating points. One ngspice run
(one thread, own folder) at each corner point of row vout, five corners at
-40, 27 and 85 C, holds a diode-connected ``nfet_01v8_lvt`` at the load
current, VOUT / load, for each L of 0.15, 0.18, 0.25, 0.35 and 0.5 um. The
fifteen runs go four at once and take about 20 s in all for the reference
request. The device's body is held at eight
source-to-body voltages from -0.3 V (forward) to 1.2 V, and a second device
has its body on its gate, as gate-bulk ties it. The run reads the model's
``vth`` and gm/ID at each point. Equation (3),
Vth = Vth0 + gamma (sqrt(2 phi_s + VSB) - sqrt(2 phi_s)), is fitted to the
nine points of each L by least squares (a 1 mV grid in 2 phi_s, linear in
Vth0 and gamma), and the rms and largest residual are printed. The body on
the gate enters the fit at VSB = -VGS.

The design file ties the bodies, so the chain's threshold follows its body
nets. A conducting device's source lies near its stage's DC level, M1 of
stage k near ``v<k-1>`` and M2 near ``v<k>``, with ``v<k>`` = k VOUT / n.

.. list-table::
   :header-rows: 1

   * - Variant
     - Body
     - VSB of M1 of stage k
     - VSB of M2 of stage k
   * - traditional
     - VSS
     - (k - 1) VOUT / n
     - k VOUT / n
   * - gate-bulk
     - gate
     - -VGS
     - -VGS
   * - dc-bulk
     - ``v<k-1>``
     - -VGS (its body is its drain and gate)
     - VOUT / n

The chain threshold is the mean of equation (3) over the 2 n devices. At
each corner point, equation (2), VOUT = 2 n (Vin - Vth), with that
threshold gives the least stage count that reaches the target, and n0 of an
L is the largest of these over the fifteen points, so the point with the
highest chain threshold sets it. With the body at the source (VSB = 0), as
equation (2) is written for one device, the traditional variant would need
far fewer stages, so ``size`` prints that count at tt 27 C beside the
chain's for a traditional request.

At one point the fit is checked against a hand calculation and a second
simulation (``tests/test_size.py``, tt 27 C, L = 0.35 um, 8 fingers of 5 um
at 3 uA). The kit's card (``nlowvt_model``: ndep 1.7e17 cm-3, toxe 4.148 nm
in every bin) gives gamma = 0.285 V^0.5 and 2 phi_F = 0.861 V by hand, so
0.6 V of source-to-body bias adds 80.1 mV, where the fit adds 96.6 mV.
BSIM4 also bends the body term with k2, so the test allows 0.7 to 1.4 times
the hand figure, which still fails a factor of two or a swapped sign. A
transfer sweep at 50 mV drain, with the threshold extrapolated from the
largest gm, read 0.6335 V at VSB = 0.6 V, against 0.6336 V from the fit and
0.6346 V from the operating point. The test holds the fit within 10 mV of
the sweep.

Sizes
-----

L is a choice of the cut, because the model's threshold falls with longer
L. ``size`` takes the L with the least n0 at the worst corner point and,
among equal counts, the shorter one, which keeps the gate area down. With a
fixed ``--stages`` it takes the L whose highest chain threshold over the
corner points is least.

W is set so that the device passes its conduction peak at a drop equal to
its threshold, which is what equation (2) assumes. A diode in weak
inversion that averages the load current I under a sine of amplitude Vin
peaks at I sqrt(2 pi Vin / (n Ut)), and its current grows by e every n Ut
of gate drive, with n Ut = ID / gm at the operating point. The operating
point's width is scaled by these two factors, at tt 27 C. The width is
split into an even number of fingers of at most 5 um, rounded up on the
5 nm grid. The threshold runs at all corner points are repeated on the new
device until the next width lies within 2 % of the last, at most three
passes. If it still moves, the cut
keeps the device whose thresholds it used and says so.

Cc and Cs are equal, each a ``cap_mim_m3_2`` stacked over a
``cap_mim_m3_1``, and are the widest and then tallest plates whose cell
fits the square in the layout generator's ``footprint()``. Where the
devices alone are wider than the square, the plates fill the devices' width
and the square's height, and ``size`` warns of the overrun. The dc-bulk
layout is not drawn yet, so its plates are sized on the footprint of the
gate-bulk twin, and ``layout`` refuses the dc-bulk file in one line.

Corner points
-------------

An earlier cut was made at tt 27 C alone, because at the slow cold corners
the threshold lies close to or above the amplitude (design review D3). It
gave 3 stages for the reference request, while its own table of the corner
points asked for 5 at fs and ss -40 C, and the extracted cut read 0.91 V at
fs -40 C. The cut is therefore taken at the worst point. ``size`` prints
equation (2) at every corner point for the chosen L and marks the point
that sets n0.

Where the amplitude is at or below the chain threshold at a point for every
L, or the threshold lies so close to it that no count up to 32 reaches the
target, that point is left out of n0. With ``--stages auto``, ``size`` then
writes the cut of the other points, with each such point and its shortfall
in the design file's notes, and stops with one line that names the row, the
point, the threshold and the amplitude, exit status 2, because every
refinement trial would miss that point too. With a stage count given, it
warns and goes on. A point where the amplitude is at or below the threshold
is named in a warning and in the notes either way.

Paper figures
-------------

``tests/test_firstcut.py`` recomputes Table I at 900 MHz. 1.2 V into
400 kOhm is 3.6 uW, so the bulk-biased row (48 % at -21.3 dBm) recomputes
to 48.6 % and the DC bulk-biased row (44 % at -20.9 dBm) to 44.3 %. The
traditional row (41 % at -20.4 dBm) recomputes to 39.5 %, so the test only
compares it and states the difference. Through equation (2) the input
voltages of Table I for three stages at 1.2 V (505, 420 and 450 mV) imply
thresholds of 0.305, 0.220 and 0.250 V for the traditional, bulk-biased and
DC bulk-biased variants.

First cut of the reference request
----------------------------------

``make firstcut`` (``size --load 400k --vout 1.2 --freq 900e6 --variant
gate-bulk --stages auto``) gave these figures. The printed report of the same
request is kept in ``doc/studies/firstcut/gate-bulk.txt``. The fits are
those at tt 27 C, and the chain threshold is the one at the point that sets
n0 for each L.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Vth0 (V)
     - gamma (V^0.5)
     - phi_s (V)
     - Fit rms (mV)
     - Vth, body on gate (V)
     - Worst point
     - Chain Vth there (V)
     - n0
   * - 0.15
     - 0.5926
     - 0.1700
     - 0.2162
     - 2.39
     - 0.5245
     - fs -40 C
     - 0.6276
     - 27
   * - 0.18
     - 0.5754
     - 0.2216
     - 0.2268
     - 2.25
     - 0.4930
     - fs -40 C
     - 0.5940
     - 11
   * - 0.25
     - 0.5736
     - 0.2673
     - 0.2521
     - 1.39
     - 0.4882
     - fs -40 C
     - 0.5695
     - 8
   * - 0.35
     - 0.5372
     - 0.3000
     - 0.2970
     - 0.68
     - 0.4572
     - fs -40 C
     - 0.5359
     - 6
   * - 0.5
     - 0.5182
     - 0.3129
     - 0.3310
     - 0.39
     - 0.4407
     - fs -40 C
     - 0.5189
     - 5

The cut is 5 stages at L = 0.5 um, set by fs -40 C, where equation (2) gives
1.311 V. W = 53.58 um in 12 fingers of 4.465 um, and Cc = Cs = 7.02 pF
stacked, in a 147.97 by 148.00 um cell. It was 7.04 pF in 147.97 by 147.99
um before every gate finger was contacted at both ends, which made each
device 0.49 um taller (page ``doc/layout.rst``). Equation (2) asks for 5 stages at
ss -40 C as well, for 4 at the other -40 C points and at ss and fs 27 C, and
for 3 at the rest, and no corner point puts the gate-bulk threshold above
the amplitude. The earlier
cut at tt 27 C alone (commit eceb125) took 3 stages at the same L and W with
Cc = Cs = 12.04 pF.

``argrectsizer bench`` ran the cut at the worst points of rows vout and pce,
on its reduced extracted netlist from the project root and on its schematic
from a folder without ``build/reduced``, four runs at once:

.. code-block:: sh

   argrectsizer bench designs/sizes/size_firstcut_gb.json --corners fs,ss --temps -40,27

The tables are ``doc/studies/firstcut/bench-worst-extracted.csv`` and
``bench-worst-schematic.csv``. The 3-stage figures are those of
``doc/studies/firstcut/run.py --corners`` at commit eceb125
(``doc/studies/firstcut/steady-corners.csv``), on the same steady bench with
the well junctions.

.. list-table::
   :header-rows: 1

   * - Point
     - 5 stages, extracted: VOUT (V)
     - PCE (%)
     - 5 stages, schematic: VOUT (V)
     - PCE (%)
     - 3 stages, extracted: VOUT (V)
     - PCE (%)
   * - fs -40 C
     - 1.3005
     - 16.08
     - 1.3483
     - 21.64
     - 0.9096
     - 16.64
   * - ss -40 C
     - 1.3520
     - 17.34
     - 1.4048
     - 22.60
     - 0.9461
     - 18.13
   * - fs 27 C
     - 1.5771
     - 20.01
     - 1.6246
     - 26.27
     - 1.0940
     - 20.55
   * - ss 27 C
     - 1.6284
     - 21.36
     - 1.6809
     - 27.30
     - 1.1300
     - 22.15

These runs were made on the 7.04 pF cut with each finger contacted at its
upper end only. With both ends contacted and 7.02 pF, the extracted cut
read 1.5721 V and 20.24 % at fs 27 C (``doc/studies/gatecontacts``).

Extracted, the 5-stage cut holds 1.2 V at both -40 C points, 100 mV above
the target at fs -40 C, where equation (2) predicted 1.311 V. At 27 C its
PCE lies above the 20 % of row pce at ss and meets it at fs by 0.01 points,
a margin below the spread of the steady bench against runs from zero, so
this is no sign-off claim. The 3-stage cut read a similar PCE at an output
below 1.2 V. ``size_firstcut_gb`` is judged in drc, lvs and pex only, and
the reference cell of rows vout and pce is ``rect900_gb``, which the
refinement wrote (page *Sizing study*).

Before layout, ``bench`` runs the schematic with the junction lines on the
body nets. At tt 27 C it read 1.8748 V and 30.32 % on the schematic and
1.8251 V and 25.21 % on the extracted netlist
(``doc/studies/firstcut/bench-tt.csv``), with an input power of 28.98 uW
against 33.03 uW. At the four worst points the schematic read 48 to 53 mV
and 5.3 to 6.3 points high. A figure of ``bench`` before layout therefore
says little about row pce, and the refinement judges its trials extracted.

The W rule sets a starting point, not an optimum. With the capacitors of
the 3-stage cut kept, its W halved (6 fingers) and doubled (24 fingers)
gave these figures on the schematic at 27 C at commit eceb125
(``doc/studies/firstcut/run.py --widths``,
``doc/studies/firstcut/steady-widths.csv``).

.. list-table::
   :header-rows: 1

   * - W (um)
     - VOUT tt (V)
     - PCE tt (%)
     - VOUT fs (V)
     - PCE fs (%)
   * - 26.79
     - 1.1467
     - 30.37
     - 1.0042
     - 26.56
   * - 53.58
     - 1.2615
     - 33.42
     - 1.1124
     - 29.42
   * - 107.16
     - 1.3513
     - 35.98
     - 1.1941
     - 31.71

The wider device lowers each diode's drop faster than its capacitance costs
at this size, so W is a lever for the refinement, which must judge it on
the extracted layout, where the wider cell also leaves less room for the
capacitors.

Other variants
--------------

The same request gives a design file for each variant, and the printed
reports are kept in ``doc/studies/firstcut/traditional.txt`` and
``dc-bulk.txt``. The dc-bulk cut is 9 stages at L = 0.5 um, set by fs -40 C
(chain threshold 0.577 V), with W = 53.58 um in 12 fingers. Its M2 devices
carry one stage of reverse body bias, and its devices alone make a cell
253.37 um wide, so ``size`` warns of the overrun. It is not drawn.

The traditional threshold lies above the 0.65 V amplitude at tt, ss and fs
-40 C (0.666, 0.690 and 0.702 V at L = 0.5 um), and at ss and fs 27 C and
ff -40 C it lies so close below it that no count up to 32 reaches 1.2 V.
``size --variant traditional --stages auto`` therefore writes the cut of the
other nine points, 30 stages at L = 0.5 um set by sf -40 C, with the six
points and their shortfall in its notes, and stops with exit status 2 at fs
-40 C (design review D25). ``rect900_trad``, which row margin compares at
equal size, is the gate-bulk design with the traditional body nets and is
never sized by itself. With the body at the source it would need 5 stages at
tt 27 C.

The traditional chain threshold was tested at commit eceb125 on the
16-stage cut that the tt-only rule gave. Its schematic ran from zero at
tt 27 C (``doc/studies/firstcut/run.py --zero-traditional``,
``doc/studies/firstcut/zero-traditional.csv``) to 1.1182 V after 124
windows of 270 periods, when two windows agreed within 0.1 mV, and it was
still rising by about 0.1 mV a window. Equation (2) with the chain threshold
gave 1.229 V, 9 % high. With the body at the source it would give 4.2 V at
16 stages, so the chain threshold is the one that ``size`` uses. The held
run of the steady bench did not settle on this cell within its 100 windows
(``--traditional``), because the 16-stage chain approaches its final value
slowly from the 1.2 V start.
