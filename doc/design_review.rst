Design review
=============

The block ``rect900`` is an n-stage Dickson multiplier in the gate-bulk
variant that must hold 1.2 V into 400 kOhm in parallel with 10 pF from a
0.65 V peak, 900 MHz input. The design review of the rect900 plan found ten
cases (D1 to D10) in which that plan would have failed. The table below gives
each case, the fix that the design takes and the test or run that covers it
in this release, which is the first layout. A row that waits for a later part
names that part, so you can see what must be built before the row is closed.
The figures in the failing cases are those that the design review of the
rect900 plan reports from its own short ngspice runs and from the studies in
the architecture of argrectsizer, section Feasibility. None of them was rerun
for this page.

.. list-table:: Findings of the design review and their coverage
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - D1
     - The only study point that met vout (n = 6, W = 40 um, Cc = Cs = 4 pF)
       falls from 1.27 V to 1.10 V at ss -40 C once junction areas and the
       cap-low corner are simulated. Seven stages give 1.22 V but need
       28,000 um2 of MIM in a 22,500 um2 core.
     - high
     - The tool's own runs use the corners of the limits file and the
       junction areas of the drawn fingers. The schematic already carries
       ``ad``, ``as``, ``pd`` and ``ps`` of every device. A capacitor budget
       is set from the layout rules, with stacked MIM as the first lever.
       The first reference size (8 stages, W = 40 um in 8 fingers of
       5 um, L = 0.15 um, every Cc and Cs stacked MIM as large as the core
       allows) comes from the study of the page *Sizing study*.
     - A unit test that the ss deck loads cap low and res high, the study
       rerun inside the capacitor budget on the extracted layout, and
       ``steady`` on the extracted ``rect900_gb``.
     - covered now. This status was written at commit eee7331 for the
       earlier 8-stage reference. No point of the study meets rows vout and
       pce together, and row pce stays on ``signoff/pending`` with its best
       figure. The 5-stage reference that the sizing study chose meets rows
       vout and pce at every point, and row pce is off ``signoff/pending``
       (page *Sizing study*)
   * - D2
     - On 2 cores, 15-point transients from zero, their 2.4 GHz copies and
       the ``cap_tenth`` rerun add up to 95 to 140 CPU-minutes, because an
       extracted netlist with one device for each finger ran 3.4 to 7.6
       times slower than the schematic.
     - high
     - Rows vout and pce come from the short held-output bench ``steady``.
       Only ``tran`` starts from zero, at the five 27 C points, and it stops
       at the 90 % crossing. Faults rerun only short benches, lengths are
       counted in RF periods and the budget is a table of runs times cost.
     - These are figures of the first size (6 stages of W = 40 um),
       written at commits 89f5330 and 5b79806.
       One 2 us (1800 period) transient of ``rect900_gb`` at tt took
       5.5 s on the schematic and 81.3 s on the extracted RC netlist, and
       its transient analysis alone 2.1 s against 77.5 s, a ratio of 37.5
       where the plan assumed five. ``.ci/run`` took 44 s on a clean clone
       under ``taskset -c 0,1``. Both figures and their runs are on the page
       *CI budget*. The held-output benches are not timed yet, and the
       plan's budget does not close at this ratio.
     - covered now in part; the held-output benches wait for the steady
       bench
   * - D3
     - ``size --stages auto`` took its first cut at ss -40 C, where Vth is
       0.66 to 0.69 V. That gives 14 stages for ``gb`` and no solution for
       ``trad`` and ``dc``, and the search then only goes upward.
     - high
     - Vth is taken at the load current with the variant's body bias and
       the first cut is made at tt. The stage count runs from
       max(2, n0 - 3) to n0 + 3, and an infeasible request stops with an
       error that names ``--stages``.
     - Unit cases in which ss thresholds above Vin give a finite range or
       the named error, ``trad`` and ``dc`` get a first cut, and the range
       contains n0 - 1.
     - covered in part: ``size`` takes the threshold at the load current
       and each device's own body bias at every corner point of row vout,
       and n0 at the worst of them (D25). It names each point where the
       amplitude is at or below the threshold, and stops with an error that
       names ``stages`` where no count up to 32 reaches the target at any
       point (``tests/test_firstcut.py``, ``tests/test_size.py``, page
       *First cut*). The traditional and dc-bulk variants get a first cut.
       The range of n0 - 3 to n0 + 3 waits for the optimiser
   * - D4
     - The ``cap_tenth`` rerun of ``tran`` probed inner p-well nets for
       ``pw_fwd_mv``. A layout fault leaves only the top cell's labels, so
       ngspice aborts, a crash counts as no catch and CI fails on every
       landing.
     - high
     - Benches that a fault reruns probe and precharge only RF, VOUT and
       VSS. ``pw_fwd_mv`` moved first to a bench ``wells``, which no fault
       reruns, and then into the steady runs (D15). Since the reduced netlist (D11, D12), a fault that a bench
       must catch is applied to the design file and every rerun simulates a
       reduced netlist with the schematic's net names, so a bench may name
       an inner net in its probes and generated junction lines.
     - A test that fails if a net that a bench names is not a node of the
       cell's reduced netlist, and one fault run whose report shows
       ``spec:vout`` failing rather than crashing. The steady deck names
       inner nets on its junction lines and their probes only: ``make
       benches`` and the post script hold them to the simulated netlist
       (page *Well junctions*), and the fifteen ``cap_tenth`` reruns of
       commit bb53d85 ran on the faulted netlist with every junction node
       found and VOUT printed at each point. The well figures come from the
       steady runs, so no ``wells`` bench is built.
     - covered for ``steady``; ``tran`` and ``sense`` wait
   * - D5
     - The datasheet is made from ``report.json`` but was held by
       ``[[rebuilt]]`` in the same run, which empties the report first, so
       ``rebuilt`` could never pass.
     - high
     - ``[[rebuilt]]`` holds the symbol and the LEF. Verilog-A and
       Touchstone join once their sweeps are built and budgeted. The
       datasheet is written after the run and is never compared within it.
     - ``.ci/run`` on a clean clone ends with ``rebuilt`` passed.
     - waits for the views
   * - D6
     - Gear integration at T/20 reads the input power high on the reactive
       RF current. PCE 18.7 % reads as 16.5 % at ss 27 C, and a lone 1 pF
       reads 9 uW. The FFT cross-check cannot see this, because with an
       ideal sine both figures are equal by construction.
     - high
     - Trapezoidal integration at T/20, which agreed with T/160 within
       0.05 %. A run at half the step must move the input power by less
       than 0.5 %. The FFT check is kept for the window and the current
       sense only.
     - Cases of ``power.py`` in which a lone 1 pF reads under 0.1 uW,
       10 kOhm reads 21.1 uW and 0.65 pF with 15 kOhm reads 14.08 uW, each
       within 1 %. A patched copy with Gear at T/20 must fail them.
     - covered for ``steady``: ``tests/test_power.py`` reads 21.123 uW and
       14.075 uW, and 9.10 uW for the 1 pF under the gear patch, and a run
       at T/40 moved the input power at ss 27 C by -0.121 % (page
       *Steady bench*), and by -0.200 % with the junctions (page *Well
       junctions*). Both step checks were run on the earlier 8-stage
       reference, at commits eee7331 and bb53d85. The benches ``tran`` and
       ``sense`` wait
   * - D7
     - The RF bus ran on met4 over the Cc top plates. Capm is reached only
       through via3 and met4, so RF would short to every pump node.
     - medium
     - The RF bus runs on met3 beside the Cc row and reaches each bottom
       plate on met3, at least the capm spacing away from every capm. Met4
       over a Cc carries only that Cc's pump node.
     - ``tests/test_router.py`` fails if any RF shape overlaps the capm of
       a Cc, or if met4 over a capacitor carries any net but its top plate,
       and it finds a planted RF strap over a capm. LVS of ``rect900_gb``
       and ``rect900_trad`` passes in ``signoff run signoff/rect900.toml``.
     - covered now
   * - D8
     - The guard-ring check accepted any closed ring of the right type. With
       one n+ ring removed the device's p+ ring still passed, so the planted
       ``guard_ring`` fault was not caught.
     - medium
     - The check takes the required rings from the primitive (p+ and n+
       for ``nfet_iso``, p+ for ``nfet_sub``), and each must be unbroken and
       contact metal.
     - ``make check-layout``, with cases in ``tests/test_guard_ring.py``
       that remove each required ring in turn, cut a gap in each, drop its
       contacts and swap its implant, each failing with ``guard ring``,
       while both drawn layouts pass. The fault ``guard_ring`` of
       ``signoff/rect900.toml`` removes the n+ ring of ``m2_3`` and is
       caught by ``make check-layout``.
     - covered now
   * - D9
     - The optimiser scored PCE with VOUT held at 1.2 V, which reads 16.2 %
       where the load point gives 23.3 %, so it could not tell a pce pass
       from a fail. Sizing every stage apart gave 31 to 46 free parameters
       for 120 trials, and the cost of a run was not stated.
     - medium
     - Each trial finds the load equilibrium by the held secant. Sizes are
       shared by role with an optional taper. One trial costs about 25 s on
       one core, and 120 trials take about 13 minutes on four workers.
     - At the study point the optimiser's VOUT and PCE agree with
       ``steady`` within 10 mV and 0.5 points, and a unit test of the
       worst-corner pick uses unequal values in both orders.
     - covered; see *Review items of the sizing study*
   * - D10
     - A design that meets pce at ss needs VOUT(ss, 27 C) of at least 0.26 n
       volts, which leaves 90 mV or more of vout margin at ss -40 C. The
       ``cap_tenth`` fault moved VOUT there by 77 mV (1.273 V to 1.196 V),
       so the fault is missed.
     - medium
     - The drop is predicted on the extracted netlist, and where the chosen
       design's margin exceeds it the miss is listed up front. The design is
       never narrowed to catch the fault.
     - A recorded ``steady`` run of the faulted, extracted layout at
       ss -40 C that prints the drop, and the ``cap_tenth`` fault entry.
     - covered now. On the reduced netlist of the faulted layout of the
       8-stage reference, VOUT fell from 1.3565 V to 1.2104 V at ss -40 C
       (146 mV) and from 1.2234 V to 1.0994 V at fs -40 C (124 mV), runs in
       ``build/studies/cap-tenth/``. The margin at fs -40 C is 23 mV, under
       the drop, so no miss was listed. The faults check of the clean-clone
       ``signoff run`` of commit eee7331 caught the fault on row vout

One suggestion of the design review was not taken. It proposed a smaller Cs,
on the grounds that Cs only sets the ripple. In this chain every stage draws
its charge from the storage capacitor below it, and a feasibility run (n = 6,
ss -40 C, no junction areas) showed VOUT falling from 1.26 V to 1.12 V when
Cs went from 4 pF to 1 pF. Cs therefore stays a free variable of the
optimiser.

Second review of the plan
-------------------------

A second review of the plan raised five cases. Each held, and none is closed
yet. The study runs are schematic runs of ``rect900_gb`` at the
first size (6 stages, W = 40 um, Cc = Cs = 22.68 um by 64 um), 27,000 RF
periods from zero with the real load, trapezoidal integration at T/20, made
by ``python3 doc/studies/second-review/run.py`` (folders in
``build/studies/second-review/``).

.. list-table:: Second-review runs
   :header-rows: 1

   * - Run
     - VOUT
     - PCE
     - a5 above VOUT
     - a6 above VOUT
   * - tt, 27 C
     - 1.7731 V
     - 23.77 %
     - 189 mV
     - 481 mV
   * - tt, 27 C, with p-well junctions
     - 1.9459 V
     - 24.65 %
     - 234 mV
     - 489 mV
   * - ss, -40 C
     - 1.1553 V
     - 15.17 %
     - 343 mV
     - 532 mV
   * - ss, -40 C, with p-well junctions
     - did not converge
     -
     -
     -
   * - ff, -40 C
     - 1.7143 V
     - 22.89 %
     - 206 mV
     - 488 mV
   * - ff, 27 C
     - 2.0634 V
     - 27.85 %
     - 118 mV
     - 459 mV
   * - ff, 85 C
     - 2.3525 V
     - 31.94 %
     - 40 mV
     - 429 mV

1. **Junction to the deep n-well.** The p-well to deep n-well junction (kit
   model ``sky130_fd_pr__model__parasitic__diode_pw2dn``) is in no netlist
   that sign-off simulates, and Magic's extraction of ``rect900_gb`` has no
   such device either. The case holds. The p-well of M2 in the last two
   stages is its pump node, and it rises above VOUT at every RF peak, by
   481 mV in stage 6 at tt and 532 mV at ss and -40 C, so that junction is
   forward biased in silicon. With one junction of the drawn p-well
   (40.97 um2, 25.84 um) from every p-well to VOUT, the tt run finished only
   with ``gmin=1e-10`` and ``itl4=100``, which leave the run without the
   junctions unchanged. It read 173 mV more VOUT than the run without them,
   with the peaks of the pump nodes spread over the window instead of one per
   period. The forward current of one such junction is given in the table
   below, made by ``python3 doc/studies/second-review/run.py --forward``,
   which sweeps the bias in 1 mV steps and reads the current of the junction
   itself. An earlier sweep read the current of the voltage source, which
   moves in steps of 2^-18 A because the model's series resistance of about
   20 pOhm makes it the difference of two terms near 2e10 A (a copy of the
   model without rs gives a source current equal to the junction current).

   .. list-table:: Forward current of one p-well junction (40.97 um2, 25.84 um)
      :header-rows: 1

      * - Forward bias
        - tt, 27 C
        - ss, -40 C
        - ff, 85 C
      * - 300 mV
        - 23.5 pA
        - 1.28 fA
        - 7.08 nA
      * - 350 mV
        - 141 pA
        - 12.8 fA
        - 31.8 nA
      * - 400 mV
        - 847 pA
        - 129 fA
        - 143 nA
      * - 450 mV
        - 5.08 nA
        - 1.29 pA
        - 640 nA
      * - 490 mV
        - 21.3 nA
        - 8.17 pA
        - 2.13 uA
      * - 500 mV
        - 30.5 nA
        - 13.0 pA
        - 2.87 uA
      * - 550 mV
        - 183 nA
        - 130 pA
        - 12.9 uA
      * - 600 mV
        - 1.10 uA
        - 1.31 nA
        - 57.9 uA

   At tt and 27 C the peaks of about 0.49 V drive 21.3 nA through the
   junction, 0.7 % of the 3 uA load current (1.2 V into 400 kOhm) even if it
   flowed for the whole period. That forward current is negligible, so it
   can't account for the 173 mV more VOUT, and that figure is not used. At
   ss and -40 C the 532 mV peak gives at most 130 pA, which is negligible
   too. At ff and 85 C the same 490 mV would drive 2.13 uA, 71 % of the load
   current, and the 429 mV peak of the run without junctions lies between
   143 nA and 640 nA, so the junction is not negligible at that corner.
   The ss -40 C run stopped on a too small time step at 0.64 us.
   The effect on vout and on the margin row is therefore not known yet.

   Resolution: the steady deck carries the junctions now, as the page *Well
   junctions* describes. On the reduced netlist of the 8-stage reference
   they cost 25 to 45 mV of VOUT and 0.8 to 1.5 points of PCE, and the steady
   runs print the well figures at all fifteen points. The last M2's well is
   the only one that conducts, with its forward bias largest at fs -40 C
   (541.8 mV) and its current largest at fs 85 C (2.08 uA at the peak,
   0.23 uA averaged over a period). The 1 % rule (30 nA) is missed at seven
   of the fifteen points, and the gate-bulk variant leaves no other tie for
   that well, so the case stays open (listed as
   ``rect900-gb:review:pwell_junction``) with that figure for the sizing
   work.

2. **Unlimited output.** Nothing limits VOUT. The case holds. At ff and 85 C
   the schematic gives 2.3525 V, above the 1.95 V maximum of the 1.8 V
   devices of the charge amplifier that runs from this rail. Four of the
   fifteen points were run (tt at 27 C and ff at -40, 27 and 85 C), so the
   highest VOUT over all fifteen is not known yet.

   Resolution: still open (listed as ``rect900-gb:review:vout_maximum``). A
   shunt limiter with its own maximum-voltage row is planned ahead of the
   charge amplifier (page *Parts not built yet*), and the datasheet will
   state the highest VOUT over the fifteen points.

3. **Touchstone from the schematic.** The case holds. The extracted RC
   netlist of the first layout has 139.7 fF from RF to VSS, mostly the met3
   bottom plates of the coupling capacitors over the substrate, and 124.6 fF
   from RF to each pump node beside the drawn Cc, and the schematic has
   neither. From Magic's coefficients for met3 over the substrate
   (12.37 aF/um2 and 40.99 aF/um) the 9172 um2 of RF met3 give 113 fF from
   the area alone and 167 fF with every edge counted, so the extracted
   figure lies between. The sums come from
   ``PYTHONPATH=src python3 doc/studies/second-review/rf_c.py`` on
   ``build/extracted/rect900_gb.spice``.

   Resolution: not built yet (listed as
   ``rect900-gb:review:touchstone_rf_c``). The Touchstone view is swept on
   the extracted RC netlist when it is built.

4. **No load axis in Verilog-A.** A model that holds VOUT whatever the load
   is wrong for an integrator who changes the load, so the case holds.

   Resolution: not built yet (listed as
   ``rect900-gb:review:veriloga_load``). The view will tabulate output
   current and input power against amplitude and held VOUT and be checked
   at a second load.

5. **Limits for a retargeted design.** The only limits file is that of
   ``rect900``, whose vdd of 1.2 V is the target of the benches, so a
   retargeted design would be judged against the wrong target. The case
   holds.

   Resolution: built. ``argrectsizer signoff STEM`` writes
   ``STEM.limits.toml`` from the request of the design file ``STEM.json``
   (the five corners with the request's target as their vdd, rows vout,
   pce, t90, width and height at the request's target, ``--pce`` and
   ``--side``) and ``STEM.toml`` beside it, and runs ``signoff run`` on
   them, so a retargeted design is judged against its own target. A test
   writes the limits of the reference request and compares each row with
   the same row of the locked file. A STEM without its design file, GDS or
   schematic stops in one line. The page *Sign-off of a design of your own*
   gives a whole run.

Review of the changed plan
--------------------------

After the first layout, the plan gained a reduced netlist for the benches,
the well junctions in the judged netlists and a new budget. A review of the
changed plan found five more cases (D11 to D15), whose figures come from
that review's short runs on the first layout and were not rerun for this
page. The reduced netlist is built, as the page *Reduced netlist*
describes, and so are the junction lines of the steady bench (page *Well
junctions*).

.. list-table:: Findings of the review of the changed plan and their coverage
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - D11
     - With ``extracted = "path"`` a layout fault cannot reach the benches.
       ``signoff extract`` wrote no netlist for the ``dnw_to_vss`` copy, so
       a build line that rebuilt the reduced netlist failed, and a Cc cut
       only in the layout was refused by ``extract`` and by ``pex``. A stale
       clean netlist would pass vout instead.
     - high
     - Every fault that a bench must catch is applied to the design file, so
       that schematic and layout follow, and its build reruns
       ``make reduced``. ``dnw_to_vss`` keeps ``make -B build`` and is
       caught by ``lvs`` on the GDS.
     - ``tests/test_reduced_faults.py`` runs ``make build reduced`` on a
       patched copy for each fault that keeps LVS matching (``guard_ring``
       today) and requires both reduced netlists, and it requires that
       ``make reduced`` fails on the ``dnw_to_vss`` copy because the layout
       does not match. The faults check of ``signoff run`` catches both
       faults with ``extracted`` set.
     - covered now for ``dnw_to_vss`` and ``guard_ring``; ``cap_tenth`` and
       ``bulk_to_source`` wait for the steady and sense benches
   * - D12
     - The junction diodes can live only as deck lines on inner nets,
       because ``pex`` refused a netlist with one pw2dn diode in it, and
       ngspice leaves a diode on a misspelt node floating without an error.
       The junctions cost 43 mV at tt and 53 mV at ss -40 C.
     - high
     - Junction lines are generated from the design file's body nets and
       the floorplan's wells, on each device's body terminal in the netlist
       that the bench simulates (page *Well junctions*). A bench names inner
       nets only there and in its probes.
     - ``make benches`` fails unless every junction node of the deck is an
       inner node of ``build/reduced/rect900_gb.spice``;
       ``tests/test_reduced_faults.py`` runs it on the ``cap_tenth`` copy;
       ``tests/test_wells.py`` fails a missing node, a port named as an
       inner node, a body on another net than the design file's, and a
       schematic that gains a junction. The junctions cost 35 mV at tt 27 C
       and 45 mV at ss -40 C on the reduced netlist of the earlier 8-stage
       reference, in the runs of commit 5d5c1ec.
     - covered
   * - D13
     - ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on the twelve wells
       aborted ngspice at ss -40 C with a too small time step, from zero and
       held, so row vout would fail for a simulator reason.
     - high
     - The kit's ``noresistor`` model, brought in through
       ``[spice] include``. It aborted as well, at ss -40 C, tt 27 C and
       fs -40 C, because ngspice 45 steps the sidewall charge at fc x php.
       Each p-well's perimeter is therefore folded into its area at the
       card's cjsw/cj, which keeps the zero-bias capacitance (page *Well
       junctions*).
     - ``tests/test_wells.py`` runs a held steady run at ss -40 C with the
       junctions on the schematic, and holds the folded card to hand values
       and to the combined library's ``pw2dn``;
       ``doc/studies/wells/charge.py`` shows the charge step.
     - covered
   * - D14
     - With the junctions, a held run starts with the inner nodes near VOUT
       (v1 at 1.00 V against 0.20 V), and its current settles only after
       about 6 us (4.60 uA at 1 us, 1.54 uA at 6 us), so a 900-period held
       run reads a false pass. Settling each secant step from scratch would
       cost four times the budget, and ``tran24`` costs 2.4 times ``tran``.
     - high
     - One continuous transient per secant with the held source altered
       between steps, a held voltage accepted when two windows agree within
       0.1 % or when two successive extrapolations of its geometric approach
       agree within 0.1 %, the comparison with a run from zero made at
       ss -40 C with the junctions, and the budget priced again.
     - The comparison of ``steady`` with runs from zero at ss -40 C and
       fs -40 C with the junctions (``doc/studies/steady-checks/run.py``),
       and the CI time from the sign-off logs.
     - covered (page *Well junctions*)
   * - D15
     - ``wells`` ran only at tt, ss and ff at 27 C, but the last M2's well
       carried 143 nA at ss 85 C, 3.5 % of the load, and the largest forward
       bias (532 mV) was at ss -40 C.
     - medium
     - No second bench: the steady deck prints ``pw_fwd_mv``,
       ``pw_fwd_ua`` and ``pw_avg_ua`` from its own runs at all fifteen
       points of row vout, and a junction current above 1 % of the load
       current (30 nA) is a design fault.
     - The fifteen steady runs of ``signoff run`` (page *Well junctions*);
       ``tests/test_wells.py`` for the pick of the largest.
     - figures covered; the 1 % rule is missed (second review case 1)

Review of the second change
---------------------------

After the steady bench landed, a third review of the plan found five more
cases (D16 to D20). The two that the bench budget answers are listed here
with their coverage. D16, D17 and D20 belong to the sizing study and wait
for it.

.. list-table:: Findings of the third review that the bench budget answers
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - D18
     - The budget did not close with ``tran``, ``sense``,
       ``bulk_to_source`` and the 2.4 GHz stretch benches, which were
       priced nowhere, and a us at 2.4 GHz at T/20 costs 2.67 times a us
       at 900 MHz.
     - high
     - KLU in every deck, a held run from 0 V that settles on extrapolated
       currents, each 27 C point run once for rows vout, pce and pce_tt,
       and a budget that prices every remaining bench.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1`` with the times
       of the page *CI budget* from its sign-off log.
     - priced; the plan is on the page *CI budget*
   * - D19
     - The start state was compared with a run from zero only at ss -40 C,
       and on the probe's size the steady bench read 5.4 mV and 0.39 points
       high at fs 27 C against a 60 us run from zero.
     - high
     - The held run starts from every node at 0 V, holds VOUT at DC only,
       so that the load capacitor keeps its RF ripple, and is compared with
       runs from zero at tt 27 C, fs -40 C, fs 27 C and ff 85 C within 2 mV
       and 0.1 points.
     - ``doc/studies/steady-checks/run.py`` (page *Steady bench*, +0.07 to
       +1.41 mV and -0.028 to +0.060 points); ``tests/test_settle.py`` on a
       cell of known output. The comparison was run on the earlier 8-stage
       reference at commit cab46e2.
     - covered; the runs with the junctions at ss -40 C and fs -40 C are on
       the page *Well junctions*, and the post script
       ``python3 -m argrectsizer.wells`` fails a run whose junction node is
       missing from the netlist that it simulated

Review of the third change
--------------------------

A fourth review read the plan after the first cut of ``size`` landed and
found five cases (D21 to D25). The three that concern the commands as you
call them are listed here. D22 belongs to the sizing study and D24, a design
of your own judged by ``signoff``, to the issue that builds
``argrectsizer signoff STEM``, and both wait for them.

.. list-table:: Findings of the fourth review that the commands answer
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - D21
     - ``bench build/r900.json --corners tt,ss,ff,sf,fs --temps -40,27,85``
       stopped in the parser, because argparse takes ``-40,27,85`` for an
       option.
     - high
     - The word after ``--corners`` and ``--temps`` is passed through as
       the option's value, and both take comma lists. An empty entry, an
       unknown corner or a garbled temperature stops in one line that names
       the option.
     - ``tests/test_cli.py`` runs that exact line and the refusals.
     - covered
   * - D23
     - ``bench`` found the reduced netlist by cell name alone, so a design
       re-sized in place was reported with the old layout's figures.
     - high
     - The schematic carries a sha256 of the design file's fields in its
       header, ``python -m argrectsizer.reduce`` keeps that line, and
       ``bench`` refuses a netlist with another hash or none in one line.
     - ``tests/test_cli.py`` edits one Cc after its reduced netlist was made
       and expects the refusal, for the runs and for the sign-off deck;
       ``tests/test_reduce.py`` checks that the hash is kept.
     - covered
   * - D25
     - With the worst-point rule, ``size --variant traditional --stages
       auto`` leaves the five -40 C points out of n0, and near the amplitude
       n0 grows without bound.
     - high
     - With ``--stages auto``, a corner point that no L reaches makes
       ``size`` write the cut of the other points with the shortfall in its
       notes and stop with one line that names the row, the point, the
       threshold and the amplitude. A given count warns and goes on.
     - Cases 1 mV below and above the amplitude, under ``auto`` and a given
       count (``tests/test_firstcut.py``, ``tests/test_size.py``), and
       ``size --variant traditional --stages auto`` on the reference
       request, which stops at fs -40 C (page *First cut*).
     - covered; the study's stage range and its footprint rejection are
       in *Review items of the sizing study*

Review items of the sizing study
--------------------------------

The refinement of ``size`` answers the cases that waited for it. The page
*Sizing study* gives the runs.

.. list-table:: Cases that the sizing study answers
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - D9
     - The optimiser scored PCE with VOUT held at 1.2 V and sized every
       stage apart.
     - medium
     - Each trial runs the steady bench, which finds the load point, and
       sizes are shared by role.
     - The sign-off figures of the reference agree with the study's
       figures of its trial within 0.1 mV and 0.01 points at the study's
       points (page *Sizing study*); ``tests/test_optimize.py`` picks the
       least VOUT and the worst PCE with unequal values in both orders.
     - covered
   * - D16
     - The 1 % junction rule was checked nowhere in the study.
     - high
     - The study records the well figures at its points, runs ff 85 C for
       its five best feasible trials and picks the best that meets the
       rule, else the least junction current.
     - ``tests/test_optimize.py`` (the pick with unequal values in both
       orders, and a missing current that fails); the study's table with
       the well figures. None of the five met 30 nA at ff 85 C (0.233 to
       0.311 uA), so trial 118 was chosen for the least current.
     - covered; the rule itself is missed and stays listed as
       ``rect900-gb:review:pwell_junction``
   * - D17
     - Parallel trials were not reproducible and could share a cell name.
     - medium
     - Fixed batches of four, told in trial order, and a cell name for
       each trial (``rect900_gb_t0042``).
     - ``tests/test_optimize.py`` runs four trials on the schematic at
       tt 27 C with one worker and with two and expects the same trials,
       and checks that no two trials share a name. The recorded study cost
       3.18 CPU hours, 51.6 minutes on four workers.
     - covered
   * - D20
     - ``cap_tenth`` may no longer fail row vout on a size with wide
       margins.
     - high
     - The design is never narrowed to catch it, and the drop is predicted
       on the chosen size before sign-off.
     - ``doc/studies/sizing/cap_tenth.py`` predicted 1.1525 V at fs -40 C
       and 1.1886 V at ss -40 C on the chosen size, and the sign-off rerun
       of the fault read the same, so row vout fails under it.
     - covered; the fault is caught on the chosen size
   * - D22
     - Row pce at fs 27 C had little room, and the steady bench had never
       been compared with a run from zero at 27 C with the junctions.
     - high
     - The comparison runs at ss and fs 27 C on the chosen reference.
     - ``doc/studies/steady-checks/run.py --points fs:27 ss:27`` on the
       reference: -0.08 mV and -0.013 points at fs 27 C, -0.04 mV and
       -0.010 points at ss 27 C, against 1.05 points of room in row pce.
     - covered
   * - D25
     - An auto stage count with a point that no L reaches would run every
       trial for nothing.
     - high
     - ``size`` stops before any trial, and the study draws only n0 - 3 to
       n0 + 3 stages, at least 2.
     - ``tests/test_size.py`` (the stop before any trial, and a study
       folder that holds a journal refused before any run);
       ``tests/test_optimize.py`` (the stage range and a candidate beyond
       the square rejected before any run).
     - covered

Cases found after the sign-off
------------------------------

.. list-table:: Cases found on the signed-off reference
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - D36
     - Row pce binds at -40 C: 18.10 % at ss, 16.85 % at fs.
     - high
     - ``size`` holds ``--pce`` at fs and ss at -40, 27 and 85 C.
     - ``tests/test_reference_rows.py``; ``doc/studies/pce-cold``
     - open, out of reach
