First cut
=========

``argrectsizer size`` turns a request into a design file that ``layout``
draws and ``signoff`` judges without a hand edit. This page covers its
first step, the cut from the equations of Bulk Biased RF Energy Harvesting
Dedicated to 900MHz/2.4GHz ISM Bands (sections II.A and II.B). The
refinement on the extracted layout is a later step.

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
     - ``148``
     - side of the square that the cell fills in um, 2 um inside the
       150 um of rows width and height
   * - ``--limits``
     - ``signoff/rect900.limits.toml``
     - limits file whose corners and row vout temperatures the cut checks
   * - ``--runs``
     - a temporary folder
     - folder that keeps the threshold runs

A request that can't be used stops with one line that names the field and
exit status 2, and nothing is written: a unit that can't be read, a zero,
negative or non-finite value, an unknown variant, a stage count above 32,
an output path in a missing folder, and a target that no stage count up to
32 reaches by equation (2) at tt 27 C. The design file records the request
and, in its notes, the command, the threshold model and the chosen sizes.
``size`` also prints the threshold model over L and the thresholds at the
corner points. The first cut of the reference request is committed as
``designs/sizes/size_firstcut_gb.json`` (``make firstcut``), and every
``signoff run`` draws it and judges it in drc, lvs and pex with the spread
of sizes. A test runs ``size`` again and fails if the committed file
differs from its output.

Threshold model
---------------

The threshold comes from the kit's own operating points. One ngspice run
(one thread, own folder) at tt 27 C holds a diode-connected
``nfet_01v8_lvt`` at the load current, VOUT / load, for each L of 0.15,
0.18, 0.25, 0.35 and 0.5 um. The device's body is held at eight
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

The chain threshold is the mean of equation (3) over the 2 n devices, and
n0 is the smallest n for which equation (2), VOUT = 2 n (Vin - Vth), reaches
the target with it. With the body at the source (VSB = 0), as equation (2)
is written for one device, the traditional variant would need far fewer
stages, so ``size`` prints that count beside the chain's for a traditional
request.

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
L. ``size`` takes the L with the least n0 and, among equal counts, the
shorter one, which keeps the gate area down. With a fixed ``--stages`` it
takes the L with the least chain threshold.

W is set so that the device passes its conduction peak at a drop equal to
its threshold, which is what equation (2) assumes. A diode in weak
inversion that averages the load current I under a sine of amplitude Vin
peaks at I sqrt(2 pi Vin / (n Ut)), and its current grows by e every n Ut
of gate drive, with n Ut = ID / gm at the operating point. The operating
point's width is scaled by these two factors. The width is split into an
even number of fingers of at most 5 um, rounded up on the 5 nm grid. The
threshold runs are repeated on the new device until the next width lies
within 2 % of the last, at most three passes. If it still moves, the cut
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

The cut is made at tt, because at the slow cold corners the threshold lies
close to or above the amplitude (design review D3). ``size`` then runs the
operating points of the chosen device at every corner point of row vout
(five corners at -40, 27 and 85 C), fits equation (3) again and prints the
chain threshold and the stage count of equation (2) there. Where the
amplitude is at or below the chain threshold, it says so in a warning and
in the design file's notes.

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
request is kept in ``doc/studies/firstcut/gate-bulk.txt``.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Vth0 (V)
     - gamma (V^0.5)
     - phi_s (V)
     - Fit rms (mV)
     - Vth, body on gate (V)
     - Chain Vth (V)
     - n0
   * - 0.15
     - 0.5926
     - 0.1700
     - 0.2162
     - 2.39
     - 0.5245
     - 0.5228
     - 5
   * - 0.18
     - 0.5754
     - 0.2216
     - 0.2268
     - 2.25
     - 0.4930
     - 0.4911
     - 4
   * - 0.25
     - 0.5736
     - 0.2673
     - 0.2521
     - 1.39
     - 0.4882
     - 0.4869
     - 4
   * - 0.35
     - 0.5372
     - 0.3000
     - 0.2970
     - 0.68
     - 0.4572
     - 0.4565
     - 4
   * - 0.5
     - 0.5182
     - 0.3129
     - 0.3310
     - 0.39
     - 0.4407
     - 0.4403
     - 3

The cut is 3 stages at L = 0.5 um, for which equation (2) gives 1.258 V,
with W = 53.58 um in 12 fingers of 4.465 um and Cc = Cs = 46.85 x 64.27 um
stacked (12.0 pF at the nominal 2 fF/um2 a layer) in a 147.99 um square.
Equation (2) gives 5 stages at ss and fs -40 C and 4 at ss and fs 27 C, and
no corner point puts the gate-bulk threshold above the amplitude.

The steady bench of the package (``argrectsizer.bench.run_steady``, with
the well junctions) ran the cut and the current reference at tt 27 C on
their schematics and on their reduced extracted netlists
(``doc/studies/firstcut/run.py``, ``doc/studies/firstcut/steady.csv``).
The reference's extracted figures are the same as those of its sign-off
run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Stages, W, L
     - Netlist
     - VOUT tt 27 C (V)
     - PCE tt 27 C (%)
     - Input power (uW)
   * - ``size_firstcut_gb``
     - 3, 53.58 um, 0.5 um
     - schematic
     - 1.2615
     - 33.42
     - 11.90
   * - ``size_firstcut_gb``
     - 3, 53.58 um, 0.5 um
     - extracted, reduced
     - 1.2425
     - 26.21
     - 14.73
   * - ``rect900_gb``
     - 8, 40 um, 0.15 um
     - schematic
     - 2.2540
     - 22.89
     - 55.48
   * - ``rect900_gb``
     - 8, 40 um, 0.15 um
     - extracted, reduced
     - 2.1616
     - 19.75
     - 59.15

Equation (2) predicted the cut's VOUT at tt 27 C within 4 mV on the
schematic and 16 mV on the extracted netlist. The same runs on the extracted
netlist at the worst points of rows vout and pce
(``doc/studies/firstcut/run.py --corners``,
``doc/studies/firstcut/steady-corners.csv``) show what the refinement must
mend.

.. list-table::
   :header-rows: 1

   * - Point
     - VOUT (V)
     - PCE (%)
   * - fs -40 C
     - 0.9096
     - 16.64
   * - ss -40 C
     - 0.9461
     - 18.13
   * - fs 27 C
     - 1.0940
     - 20.55
   * - ss 27 C
     - 1.1300
     - 22.15

At the load point the cut misses 1.2 V at every one of these, so row vout
needs more stages than n0, which the refinement's range of n0 - 3 to
n0 + 3 contains. Its PCE at 27 C is above the 20 % of row pce at ss and fs,
where the reference reads 15.2 % and 13.5 %, but that PCE is taken at an
output below 1.2 V.

The W rule sets a starting point, not an optimum. With the capacitors
kept, the cut's W halved (6 fingers) and doubled (24 fingers) gave these
figures on the schematic at 27 C (``doc/studies/firstcut/run.py --widths``,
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
``dc-bulk.txt``. The traditional cut
needs 16 stages at L = 0.5 um (chain threshold 0.612 V), whose devices alone
make a cell 395.6 um wide, and the amplitude lies at or below its threshold
at tt, ss and fs -40 C, so ``size`` warns of both. With the body at the
source it would need 5. The dc-bulk cut is 5 stages at L = 0.35 um (chain
threshold 0.516 V) with W = 36.8 um in 8 fingers, and its M2 devices carry
one stage of reverse body bias. Neither is drawn or judged in
``signoff run``.

The traditional cut tests the chain threshold. Its schematic ran from zero
at tt 27 C (``doc/studies/firstcut/run.py --zero-traditional``,
``doc/studies/firstcut/zero-traditional.csv``) to 1.1182 V after 124
windows of 270 periods, when two windows agreed within 0.1 mV, and it was
still rising by about 0.1 mV a window. Equation (2) with the chain threshold
gave 1.229 V, 9 % high. With the body at the source it would give 4.2 V at
16 stages, so the chain threshold is the one that ``size`` uses. The held
run of the steady bench did not settle on this cell within its 100 windows
(``--traditional``), because the 16-stage chain approaches its final value
slowly from the 1.2 V start.
