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
  by default, at 27 C), row t90 (at most 50 us) and rows width and height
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
