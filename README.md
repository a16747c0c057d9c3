# argrectsizer

argrectsizer sizes, draws and signs off an n-stage Dickson RF rectifier on the SKY130 1.8 V devices, for passive sensor nodes. Every transistor is a diode-connected `sky130_fd_pr__nfet_01v8_lvt` and every capacitor a kit MIM device. The built-in design is `rect900`, which must deliver 1.2 V into 400 kOhm in parallel with 10 pF from a 900 MHz sine of 0.65 V peak.

| port | direction | use |
|---|---|---|
| RF | in | antenna side, bottom plate of every coupling capacitor |
| VOUT | out | rectified rail, also the deep n-well bias of `gb` |
| VSS | supply | substrate, storage capacitors, first stage reference |

Two variants of equal size are drawn. `rect900_gb` puts each transistor in its own p-well inside one deep n-well and ties the body to the gate. `rect900_trad` keeps every transistor in the p-substrate with its body on VSS.

## Set-up

You need Python 3.11, GNU make, and these tools of the machine on PATH: `signoff` (the project's sign-off command), `ngspice`, `magic`, `netgen` and `klayout`, with the sky130A kit in `$PDK_ROOT`. Two commands then do the whole set-up and the main work:

```
make test      # makes .venv with the package and its test extras, then runs the unit tests, which must pass
make signoff   # builds and reduces the rect900 layouts, then runs signoff run signoff/rect900.toml
```

Both make `.venv` where it is missing or older than `pyproject.toml`, with `python3.11 -m venv` and `pip install -e '.[test]'`, which brings Jinja2, KLayout's Python module, NumPy, Optuna and SciPy from PyPI, and both run with it. `make venv` does that step alone. To call `argrectsizer` yourself, put `.venv/bin` first on your PATH.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and the block is not signed off. The current state is `SIGNOFF OPEN`. With the well junctions in the benches, the reference that `size` chose meets row vout at every point (1.3232 V at fs -40 C, the least point) and row pce at every 27 C and 85 C point and at tt, ff and sf -40 C, and it fails row pce at ss and fs -40 C, with 18.10 % and 16.85 % against 20 %. The fault `cap_tenth` fails row vout as it must (the page `doc/sizing.rst` gives the figures). Row t90 is met at the five corners at 27 C (3.87 us at fs, the slowest, against 50 us, page `doc/startup.rst`). Row margin is met at tt: `rect900_gb` needs 560.5 mV and `rect900_trad` 714.5 mV for 1.2 V into the load, a margin of 154.0 mV against 30 mV (page `doc/sense.rst`). The fault `bulk_to_source` leaves it at 142.0 mV, so the fault is listed as an expected miss, and the other open items are listed in `signoff/pending` too.

## Commands

| command | does |
|---|---|
| `make build` | every layout (`build/gds/{cell}.gds`), schematic (`build/netlist/{cell}.spice`) and pin map (`build/pins/{cell}.json`) from `designs/*.json` and the spread of sizes in `designs/sizes/*.json` |
| `make check-layout` | the guard-ring check, the plate check and the gate contact check on every built layout |
| `make reduced` | Magic's R+C netlist of each cell (`build/extracted/{cell}.spice`, from `signoff extract`) and the reduced netlist that the benches simulate (`build/reduced/{cell}.spice`) |
| `make compare` | a 1 us transient from zero on Magic's and the reduced netlist, which fails if VOUT differs by more than 3 mV (`CELL=rect900_gb POINTS="tt:27"` by default) |
| `make benches` | the sign-off decks of the steady, tran and sense benches (`build/benches/steady.sp`, `tran.sp` and `sense.sp`) from `designs/rect900_gb.json` and, for sense, its twin `designs/rect900_trad.json`, and `steady24.sp`, the steady deck with the request's band moved to 2.4 GHz for the stretch rows vout_24 and pce_24, with their junction lines on the body terminals of `build/reduced/rect900_gb.spice` |
| `argrectsizer size --load 400k --vout 1.2 --freq 900e6 --variant gate-bulk --stages auto -o FILE.json` | sizes a request in two steps. The first cut comes from equations (2) and (3) of Bulk Biased RF Energy Harvesting Dedicated to 900MHz/2.4GHz ISM Bands with thresholds from the kit's operating points at every corner point of row vout, so that the worst point sets the stage count. An Optuna study then draws, extracts and reduces each trial and runs the steady bench with the well junctions at fs and ss at -40, 27 and 85 C (VOUT at -40 C, PCE at all three), and the winner is checked at all fifteen points before the design file is written. `--trials N` (default 120, 0 writes the first cut alone), `--seed`, `--batch`, `--guard` (VOUT above the target, default 20m), `--study FOLDER` (default `build/study/NAME`), `--cload`, `--amplitude`, `--stages N`, `--side` (the most width and height of the core, default 150 um, of which the cell fills a square 2 um smaller), `--pce` (the least PCE at every corner and temperature of row pce, which the study holds at fs and ss, default 20 %), `--limits`, and the variants `traditional`, `gate-bulk` and `dc-bulk`. The pages `doc/size.rst` and `doc/sizing.rst` give the method and the figures |
| `make reference` | runs `size` with the reference's recorded arguments into `build/reference/rect900_gb.json` (about two and a half hours on four cores, for the six points of each trial) and, where `size` exits 0, copies it to `designs/rect900_gb.json` and writes `designs/rect900_trad.json`, the same size with the traditional body nets. Since row pce applies at -40 C too, no trial of the reference request meets it, so `size` writes its least short trial there and stops, and the committed design files stay as they are (page `doc/sizing.rst`) |
| `make firstcut` | rewrites `designs/sizes/size_firstcut_gb.json`, the first cut of the reference request, with `size --trials 0` |
| `make designs` | rewrites `designs/rect900_trad.json` from `designs/rect900_gb.json` with `designs/rect900.py`, and `designs/sizes/*.json` from `designs/sizes.py` |
| `argrectsizer layout DESIGN -o FILE.gds` | one design's GDS, with its schematic (`FILE.spice`) and pin map (`FILE.pins.json`) beside it, and prints the width and height of its core; `--out FOLDER` writes `FOLDER/gds`, `FOLDER/netlist` and `FOLDER/pins` instead, as `make build` does |
| `argrectsizer netlist DESIGN` | one design's schematic |
| `argrectsizer bench DESIGN --corners tt,ss,ff,sf,fs --temps -40,27,85` | the steady bench of one design at every corner and temperature of the two comma lists (these are the defaults), at the amplitude, frequency, load and target of the design's request, with a table of VOUT, PCE and the well figures in `build/bench/NAME/steady.md` and `.csv`. It runs `build/reduced/NAME.spice` where `make reduced` made one (`--netlist` names another), and the design's schematic with the well junctions on its body nets otherwise; the table's title and each progress line say `extracted` or `schematic`. `--decks FOLDER` writes only the sign-off decks, `--twin DESIGN` adds the sense deck of the design and its traditional twin, and `--band FREQ` adds the steady deck with the request's band moved to FREQ as `steadyNN.sp` (NN the GHz without the point, `steady24.sp` for 2.4e9). Both need `--decks`, and a band that the request's own check refuses, that gives no deck name of digits, or that gives the deck name of another band, is refused in one line before any deck is written. A temperature outside -40 to 125 C is refused before any run: the kit's device pages give no temperature range for its model cards, so the tool holds its runs to the industrial junction range, which covers every characterised corner of the kit's cell libraries (-40 to 100 C) |
| `argrectsizer signoff STEM` | signs off a design of your own against its own request, where STEM is what `layout -o STEM.gds` wrote beside the design file `STEM.json`. It writes `STEM.limits.toml` from the request (the five corners with the target as vdd, rows vout, pce, t90, width and height) and `STEM.toml`, extracts and reduces the layout, writes the decks of the steady and tran benches, runs `signoff run STEM.toml` from STEM's folder and returns its exit code. `--only` passes checks to `signoff run`. Without STEM it runs `signoff run signoff/rect900.toml` from the project root |
| `python -m argrectsizer.reduce EXTRACTED SCHEMATIC -o OUT` | reduces one Magic netlist against its schematic |
| `python -m argrectsizer.compare --cell CELL --point tt:27 ss:-40` | the comparison at the given corners and temperatures, with `--views` to add the schematic and Magic's netlist on the default solver |

Every command works from any folder. The corners and row temperatures that `size` and `bench` use come with the package (a copy of `signoff/rect900.limits.toml` that a test holds equal to it), and every path that you give is taken from your working folder. This runs the whole chain for a design of your own in a fresh folder:

```
mkdir -p build
argrectsizer size --load 400k --vout 1.2 --freq 900e6 --variant gate-bulk --stages auto -o build/r900.json
argrectsizer layout build/r900.json -o build/r900.gds
argrectsizer bench build/r900.json --corners tt,ss,ff,sf,fs --temps -40,27,85
argrectsizer signoff build/r900
```

The last command judges the design against its own request, so a retarget to another load, target, amplitude or band is never judged against rect900's limits. Its limits file holds rows vout and pce at the request's target and `--pce`, row t90 and rows width and height at the request's `--side`. Row margin needs a traditional twin of equal size and the stretch rows need the 2.4 GHz benches, so both are left out, printed and named in the configuration's comments. The post scripts of the configuration call the Python that runs the tool, with the installed package, so the files work from any folder. The page `doc/retarget.rst` gives a whole run of a request of another band.

`size` and `layout -o` write into a folder that exists and refuse a missing one, so the example makes `build` first. The study of `size` takes about two and a half hours on four cores (189 minutes on three for the reference request, page `doc/sizing.rst`). Add `--trials 0` to stop at the first cut, which takes about a minute.

The study runs its trials in fixed batches of `--batch` and tells Optuna their results in trial order, so the same seed, batch and trial count give the same trials and the same winner on any number of cores. Its journal (`journal.log`), its trial table (`trials.csv`) and every trial's layout and runs lie in the study folder, and `size` refuses a folder that holds a journal already. The figures of every trial that ran to the end are kept in a folder `cache` beside the study folder (`build/study/cache` by default), keyed by the trial's design file, its points and the sources that its runs use, so a study that is run again, or stopped and run again, reuses them.

Before the study picks its winner, it judges its best feasible trials with `signoff run --only drc,lvs` on each trial's own configuration (`trials/NAME/trial.toml`) and reads the verdict from its `report.json`. A trial that fails is dropped, its progress line and the design file's notes name the failing rule (such as `drc met1.3a`), and the next best feasible trial takes its place until five finalists pass. A report that can't be read, or that lacks either check, stops the study, and where every feasible trial fails, `size` stops with one line that names them and writes no design file. The least short trial that a study without a feasible trial writes is judged in the same way, and its stop line names a failing rule. One finalist took 12 to 14 s on one core (`rect900_gb` and `rect900_trad`), so the five finalists add about a minute of CPU time to a study of three CPU hours.

The schematic carries a hash of the design file in its header (`* design sha256 ...`), and the reduced netlist keeps it. `bench` refuses a reduced netlist whose hash differs from the design file as it stands, in one line that names the netlist, so a design edited after `make reduced` is never reported with the old layout's figures.

`views` is not part of this release. With `--stages auto`, a corner point of row vout that no stage count reaches (the traditional variant at -40 C, where its threshold lies above 0.65 V) makes `size` write the cut of the other points with that shortfall in its notes and stop with one line that names the point, the threshold and the amplitude, exit status 2, before any trial. Where no trial meets the constraints, `size` writes the least short one with its shortfall and stops with one line that names `--stages`. A request or a design file that can't be used stops with one line that names the field and exit status 2, before any file or folder is written. A value after an option may start with a minus sign (`--freq -9e8`, `--load -400k`), so it reaches the field's own check and is refused there, and an option's value that can't be read at all (`--trials -1e3`) is refused in one line too. The layout of the dc-bulk variant is not drawn yet, so `layout` refuses its design file in one line. The page `doc/layout.rst` lists the rules of the design file.

## Layout

The layout is drawn with `klayout.db` from the project's own primitives (`nfet_iso`, `nfet_sub`, `mim`, `pd2nw`, `via_stack`), and every rule value lives in `src/argrectsizer/layout/tech.py` with its rule name. The stages sit in one row. M1 of every stage is mirrored about the band's middle, so the pump node `a<k>` lies on the upper met2 track of both devices of a stage and the stage output `v<k>` on the lower track that runs on into the next stage. Storage capacitors lie below the band, coupling capacitors above it. The RF bus runs on met3 above the coupling row and reaches each bottom plate through a met3 tab, and met4 over a coupling capacitor carries only its pump node. VSS and VOUT are met2 rails at the row ends, and the ports are labelled on metal in the top cell. Each part of a column is placed against its own outline, so Cc and Cs of other sizes, a taper along the chain and fingers down to 0.42 um are drawn clean. Twenty-two cells are judged in every `signoff run`: the two reference cells, a fixed spread of nineteen sizes of both variants (2 to 8 stages, 3.4 to 60 um devices in 2 to 16 fingers, L of 0.15 to 0.5 um, Cc and Cs of 1 to 5 pF in both orders, tapers and stacked capacitors, and `size_gb_n2_narrow_m1`, a random draw of the sizing study that once failed met1.3a), which `doc/layout.rst` lists with the part of the study's space that it covers, and `size_firstcut_gb`, the first cut that `size` writes for the reference request. A met1 bridge between the rings of two stages is never taller than 3 um, so it never becomes large met1 (met1.3a).

### Stacked capacitors

A capacitor can be stacked to hold twice the capacitance on its footprint, because `sky130_fd_pr__cap_mim_m3_2` has the same area density as `sky130_fd_pr__cap_mim_m3_1`. You set `"stacked": true` on the capacitor in the design file, or pass `stacked={"cc": True, "cs": True}` to `design.build`, and a capacitor without the key is not stacked. A stacked capacitor must be at least 1.8 um on each side.

The met4 electrode of the lower capacitor is then the bottom plate of a capm2 (97/44) of the same size, and met5 over the capm2 reaches the capacitor's bottom net through via4. The met5 of a row of stacked capacitors is one sheet on that row's bottom net, tied to the RF or VSS bus by via stacks along its length, and the buses lie a met4 plate space (cap2m.2b) from the met4 plates, so stacking costs no area. The schematic adds one instance for the upper capacitor, top plate first as Magic extracts it:

```
xcc1 a1 RF sky130_fd_pr__cap_mim_m3_1 w=22.68 l=64
xcc1_m5 RF a1 sky130_fd_pr__cap_mim_m3_2 w=22.68 l=64
```

In `rect900_gb` the n-well strips between the p-wells form the deep n-well tap, tied to VOUT. A reverse-biased `sky130_fd_pr__diode_pd2nw_05v5` from VSS to that tap is drawn and in the schematic, so that LVS sees where the deep n-well is tied.

## Checks

`signoff` judges DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the specification and the planted faults of `signoff/rect900.toml`. The project's own checks are those of `make check-layout`. The guard-ring check finds every gate in the GDS and requires a closed, contacted p+ ring for an `nfet_sub` device, and a p+ ring in its p-well with an n+ ring on the n-well around it for an `nfet_iso` device. The plate check traces the nets of the flattened GDS up to met5 and fails a MIM capacitor whose plates are shorted, whose top plate is on RF or VSS or shared with another capacitor, or that has met4 of another net over it, and ports that are missing or joined. It holds each capm2 to the capm under it, and fails one whose plates are shorted, whose met4 is not that capm's top plate, whose top plate is not that capm's bottom plate, that has met5 of another net over it, or that stands on no capm. The gate contact check follows each gate past both edges of its diffusion and fails a finger whose poly at either end does not reach met1 through licon, li and mcon of its own piece of poly.

The benches simulate the reduced netlist, which `signoff run` finds through `extracted` in `signoff/rect900.toml`, matches against the schematic in `lvs` and checks for Magic's wiring capacitance in `pex`. It keeps every capacitor and device of Magic's netlist and reduces each net's resistors exactly at DC onto the port, the node that carries the net's name and one node for each terminal of each drawn device. Inner nets keep their schematic names (`a1`, `v1`), so a bench can probe them. The schematic writes every transistor as the extraction does, as the width of one finger with `m` equal to the finger count and one finger's areas and perimeters. The page `doc/reduced.rst` gives the method and its comparison with Magic's netlist.

Rows vout and pce come from the `steady` bench. It starts with every node at 0 V, holds VOUT at DC through 1 kOhm from a source, so that the 10 pF load still sets the RF ripple on VOUT, and moves the held voltage by secant steps on the logarithm of the held current until the cell delivers VOUT / 400 kOhm. A held voltage counts as settled when two windows agree or when two successive extrapolations of its geometric approach agree. The bench then loads VOUT with the real load from that state. Its `post` scripts compute the input power as the time average of v times i at RF over 270 whole periods, checked against the FFT fundamentals (`python3 -m argrectsizer.power`), and the well figures `pw_fwd_mv`, `pw_fwd_ua` and `pw_avg_ua` (`python3 -m argrectsizer.wells`). The page `doc/steady.rst` gives the method, its checks and the figures at the fifteen points. A window is 270 RF periods at 900 MHz and as many more as the band is higher (720 at 2.4 GHz), so that a window and the bound of 100 held windows cover the same charging in every band; the stretch rows vout_24 and pce_24 come from `steady24`, the same deck at 2.4 GHz. Row vout_24 is met at all fifteen points (least 1.3181 V at fs -40 C) and row pce_24 is missed (7.06 % at fs -40 C and 9.24 % at fs 27 C) on the 900 MHz size, because the input power nearly doubles with the band (page `doc/band.rst`, with the clean-clone run of 4c6316b).

Row margin comes from the `sense` bench. Both cells sit in one transient, each with VOUT held at 1.2 V through 1 kOhm from a source 3 mV lower, so that VOUT itself sits at 1.2 V where the cell delivers the load current. Each amplitude is measured once its held current settles, the bracket of 300 to 900 mV must hold a crossing, and the search bisects to 1 mV. Its `post` script (`python3 -m argrectsizer.sense`) takes the bisection again from the recorded currents, fails where the deck searched otherwise, and prints `vin_gb_mv`, `vin_trad_mv` (the middle of each final bracket), the bracket ends and `margin_mv`. `make benches` refuses twins that differ in anything but the variant and the body nets. The page `doc/sense.rst` gives the method, steady runs at both ends of the final bracket and a hand estimate by equation (2).

Row t90 comes from the `tran` bench. It finds the final VOUT at the corner with the same held secant, prints it as `vfinal`, then runs the cell again from every node at 0 V with the real load and stops once VOUT crosses 90 % of that value, at the latest after the whole RF periods that cover 50 us. Its `post` script (`python3 -m argrectsizer.startup`) finds the first crossing and prints `t90_us`, with the well figures of the start-up, when every p-well swings above the still discharged deep n-well. A run with no crossing prints no `t90_us` and fails the row. The page `doc/startup.rst` gives the method, its comparison with a run to the end and a hand estimate.

The deck also carries the junctions that the layout has and the extraction lacks: one `sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor` from each p-well to the deep n-well and one `sky130_fd_pr__model__parasitic__diode_ps2dn` from the substrate to the deep n-well, written from the design file's body nets and the drawn wells onto each device's body terminal in the reduced netlist. `signoff/rect900.toml` brings the `noresistor` card in through `[spice] include`. `make benches` and the post script fail a deck whose junction node is not a node of the netlist that it simulates. Each p-well's perimeter is folded into its area, because ngspice 45 steps the sidewall charge of these cards where the last pump node swings; the page `doc/wells.rst` gives the reason, the checks and the figures.

The planted faults are patches in `tests/faults/`, which `signoff` applies to a copy of the project. `bulk_to_source` ties the body of `m1_5` of `rect900_gb`, the device whose body moves VOUT most, to its source in the design file (`"tie": "source"`), rebuilds the reduced netlist and must fail row margin; `tests/faults/make_bulk_to_source.py` writes its patch. It moves the margin by 12 mV only, so it is listed on `signoff/pending` as an expected miss. `dnw_to_vss` routes the deep n-well tap to VSS and must fail LVS. `guard_ring` drops one n+ ring and must fail `make check-layout`. `cap_tenth` cuts the stage-2 coupling capacitor of `rect900_gb` to a tenth of its area in the design file, so that schematic and layout follow, rebuilds its reduced netlist and must fail row vout; `tests/faults/make_cap_tenth.py` writes its patch from the current design file. Row vout is met on the clean reference, and the fault is caught: its rerun gave 1.1525 V at fs -40 C against 1.3232 V clean (the clean-clone run of 922338d, page `doc/sizing.rst`).

## Simulation settings

Every deck that the tool writes (the benches, the input-power check decks and the comparison of `make compare`) takes its integration method, its largest step of T/20 and ngspice's KLU solver from `src/argrectsizer/simulation.py`. KLU gave the same VOUT as the default solver to 1 uV and 0.53 to 0.62 of its run time for the steady bench on the reduced netlist (page `doc/steady.rst`). Only the `magic` view of `argrectsizer.compare`, which prices the solvers against each other, keeps the default solver.

## CI

`.ci/run` installs what it uses (make, patch, git, python3-venv and python3-pip from Debian), removes `.venv` and runs `make test`, which makes it anew with the package and its test extras from PyPI, then `make build`, `make check-layout`, `make -j2 reduced`, `make benches`, `make compare` and the whole `signoff run signoff/rect900.toml`, and prints `signoff/pending`. It passes with an empty HOME. Its run time on two cores is in `doc/budget.rst`.
