# snip-pass

Pass-transistor logic cells for the IHP SG13G2 open kit, and the Python generator that makes
them from truth tables. Cells drop into the kit's 3.78 um rows beside `sg13g2_stdcell`: same
rails, ties, wells, pin layers and site.

Families: **LEAP** (single-rail NMOS pass tree + regenerator: inverter and feedback PMOS
keeper) and **CPL** (dual-rail NMOS trees, cross-coupled PMOS pull-ups, output inverter); DPL
later. Method: Logic families for cell design, 2.2.1 (OBDD with the two reduction rules and
follower/inverter leaves, weight-heuristic order) and 2.2.2 (the LEAP and CPL families).

## Two commands

```sh
make        # build the library: every cell from its truth table into build/, views into lib/,
            # and the schematic check of every spec in cells/ into docs/logic.md
make test   # rebuild everything, check every spec at schematic level, cross-check every
            # Liberty entry and datasheet figure, run every test, then judge the gap list
```

Both create `.venv/` on first use (`python3 -m venv`, then the pinned packages of
`requirements.txt` by name from PyPI) and need Python 3.11 or newer (numpy 2.4 needs 3.11), the
kit at `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (the kit's Python with klayout; no other python3 is
substituted), magic, ngspice, iverilog, OpenROAD-flow-scripts at `$FLOW_HOME` and OpenSTA
(`sta`), as the `chip` machine has them. A missing kit or tool stops with one line
`snippass: nokit: ...` and exit status 2. `.ci/run` calls `make test`.

`make` prints one line per cell and stage as each ends (`leap_xor2_1 drc: 0 items (14 s)`: the
wall time of a `make` run on 8 cores of `chip` before commit 7394ad6, which quotes it) and
at the end where the outputs are. It builds into fresh run folders and puts the library GDS
(`build/gds/snippass.gds`), `build/views/`, `build/figures.json` and `lib/` in place only when
every stage has passed: a build that stops (a missing kit, a failed stage, an interrupt) leaves
the last good outputs byte for byte as they were (a failed stage: one line, exit status 2;
Ctrl-C: one line, exit status 130). `python -m snippass.schematic` keeps its last good
`build/schematic/` figures and `docs/logic.md` the same way.

Every PyPI package the project imports is served by name; nothing is substituted.

## Use it in your design (OpenROAD-flow-scripts, platform ihp-sg13g2)

Run `make` once, then add to your design's `config.mk` (paths to this checkout):

```make
export ADDITIONAL_LEFS      = $(SNIPPASS)/lib/snippass.lef
export ADDITIONAL_GDS       = $(SNIPPASS)/build/gds/snippass.gds
export ADDITIONAL_TYP_LIBS  = $(SNIPPASS)/lib/snippass_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(SNIPPASS)/lib/snippass_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(SNIPPASS)/lib/snippass_fast_1p32V_m40C.lib
# fill cells only: the kit's decap cells break M1.b beside some kit cells
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
# optional: prefer ours for standby leakage (see below)
export DONT_USE_CELLS       = sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_mux2_1
```

- The flow reads Liberty only from `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` and
  `ADDITIONAL_FAST_LIBS` on this platform (plain `ADDITIONAL_LIBS` is ignored).
- abc takes one of our cells only where it wins on abc's own cost (area and delay); it knows
  nothing of standby leakage. A design that idles and wants our leakage names the kit
  counterparts in `DONT_USE_CELLS` (`sg13g2_xor2_1` for `leap_xor2_1`, `sg13g2_xnor2_1` for
  `leap_xnor2_1`, `sg13g2_mux2_1` for `leap_mux2_1`; the datasheets name each cell's
  counterpart), so abc maps those functions to ours.
- Full adders reach synthesis only through a map file: once the CPL full adder ships,
  `ADDER_MAP_FILE` (Yosys `extract_fa` + techmap) names `lib/snippass_adders.v`; until then
  there is no adder cell to map to.
- `FILL_CELLS` must list fill cells only, as above.
- `build/gds/snippass.gds` is made by `make` (GDS is never committed); the other files are the
  committed views in `lib/`. `lib/snippass.cdl` and `lib/snippass.v` are the CDL and Verilog
  models for LVS and gate-level simulation. The block test (`snippass/block/`) uses exactly these
  variables.
- `tests/test_readme_flow.py` runs this how-to as a new user would (`snippass/block/readme_flow.py`):
  it reads the block above from this README, adds only the design's own variables (name,
  platform, Verilog, SDC, die and core, density, `OR_SEED`, `NUM_CORES`) and takes a small
  behavioural design of XOR, XNOR and 2:1 MUX words, where synthesis picks every shipped cell, from
  Verilog to a routed `6_final.gds`; any `[ERROR` line (DRT-0073 among them), a shipped cell
  missing from the final netlist or a detailed-route DRC count other than 0 fails it.

## What is shipped (`lib/`)

Written by `make` (`python -m snippass.build --install`); `tests/test_signoff.py` checks each
committed file against the build's regeneration. 2.5074 ns is the kit's `default_max_transition`
(`MAX_TRANSITION_NS` of `snippass/views/liberty.py`, checked against the kit's Liberty by
`tests/test_views_liberty.py`); x 0.95 is `MAX_CAP_MARGIN` there.

| file | what |
|---|---|
| `snippass.cdl` | schematic netlists (kit CDL style), written from the function, never from layout |
| `snippass.lef` | abstracts generated from the layout (pins from Metal1 pin shapes, OBS) |
| `snippass_typ_1p20V_25C.lib`, `snippass_slow_1p08V_125C.lib`, `snippass_fast_1p32V_m40C.lib` | NLDM Liberty from our own ngspice runs on the extracted netlist (kit units, thresholds and operating conditions): delay and transition, `internal_power` (`rise_power`/`fall_power` per related pin, grouped like the kit's cell of the same function), input capacitance, leakage per input state; `max_capacitance` is the largest load at which no output transition exceeds the kit's 2.5074 ns `max_transition` at any corner (x 0.95) |
| `snippass.v` | Verilog models with `specify` delays taken from the typ Liberty |
| `datasheets/<cell>.md` | function, size, per-vector standby leakage beside the kit cell, one delay arc, sign-off |

The library GDS is `build/gds/snippass.gds` (never committed).

The shipped cells, figures written from the views `make` builds (transistors: device lines of
`lib/snippass.cdl`; width and area: the `SIZE` in `lib/snippass.lef`; the kit's: its CDL and
LEF); `make xcheck` re-checks every one against those views (`snippass/xcheck/check_docs.py`):

| cell | function | transistors | width | vs kit |
|---|---|---|---|---|
| `leap_xor2_1` | X = A ^ B | 11 (kit: 10) | 10 sites, 4.8 um, 18.14 um^2 | `sg13g2_xor2_1`: 8 sites, 14.52 um^2 |
| `leap_xnor2_1` | Y = !(A ^ B) | 11 (kit: 10) | 10 sites, 4.8 um, 18.14 um^2 | `sg13g2_xnor2_1`: 8 sites, 14.52 um^2 |
| `leap_mux2_1` | X = (A1 & S) \| (A0 & !S) | 9 (kit: 12) | 9 sites, 4.32 um, 16.33 um^2 | `sg13g2_mux2_1`: 10 sites, 18.14 um^2 |

Width beside the width bound (`snippass/layout/bound.py`: each row's gates at the rule table's
minimum pitches with the fewest diffusion breaks, never above the kit's own width over its 79
logic cells, as `tests/test_layout_bound.py` counts them) and beside the kit cell, in sites of
0.48 um (a cell over its bound is a gap-list row `width/<cell>`); written from `make`'s
`build/figures.json` (`width_sites`, `bound_sites`, `kit_width_sites`), checked against it by
`tests/test_readme.py`:

| cell | width | bound | kit |
|---|---|---|---|
| `leap_xor2_1` | 10 | 9 | 8 |
| `leap_xnor2_1` | 10 | 9 | 8 |
| `leap_mux2_1` | 9 | 9 | 10 |

The first six cells (`leap_xor2_1`, `leap_xnor2_1`, `leap_mux2_1`, `leap_maj3_1`, `cpl_xor2_1`,
`cpl_fa_1`) and the chapter's `leap_fg_1` have specs in `cells/`, chosen designs and a schematic
check beside the kit (`docs/logic.md`); `leap_xor2_1`, `leap_xnor2_1` and `leap_mux2_1` are drawn
with their chosen designs by the solver layout, the others are not drawn yet (gap rows
`cell/<cell>`).

## Pipeline (one folder per stage, one run folder per stage and cell: `build/<stage>/<cell>/`)

```
cells/<cell>.yaml          truth table, family, drive (and an optional variable order)
snippass/logic/            spec.py (load/validate) -> synth.py (minimal gate circuits, z3 exact
                           synthesis) -> weights.py (chains merged, the chapter's weights)
                           -> order.py (weight order, ties) -> obdd.py (one shared OBDD of all
                           outputs, reductions, unary leaves) -> netlist.py (LEAP transistor
                           and CPL transistor netlists, CDL/SPICE writers); sizes.py (each
                           cell's regenerator and device sizes); report.py + __main__.py (CLI)
snippass/rules/            measure.py measures the row template from the kit GDS and takes DRC
                           values from the kit deck -> sg13g2.json, the one rule table
snippass/layout/           geometry.py (every coordinate derived from the table), place.py
                           (OR-Tools CP-SAT: each device's slot and orientation, widths from
                           the bound up), grid.py (the routing elements of a placement),
                           route.py (z3: one path per net piece on Metal1/GatPoly/Metal2, every
                           spacing as clauses, room for the block router's via on every pin,
                           KLayout checks on the result turned into more clauses), draw.py
                           (klayout.db; the pin is the piece holding that room), gds.py (stage
                           I/O), bound.py (cell
                           width lower bound from the table) + kit_cells.py (never above the
                           kit's 79 logic cells)
snippass/verify/           drc.py / lvs.py (kit decks; LVS verdict read from the log, and the
                           CDL's .SUBCKT ports and *.PININFO against the declared pins), abut.py
                           (rows with kit cells, mirrored rows), pex.py + pex.tcl (Magic, C only),
                           netmap.py (schematic names onto the extraction), sim.py (ngspice
                           plumbing, functional check, Icarus), leakage.py (standby power per
                           vector, stall check), timing.py (what characterisation measures, as
                           data) + characterise.py (the Liberty bench), kit_liberty.py (the kit's
                           Liberty read at run time), xor_kit.py (no kit cell copied), kit_map.py
                           (the kit cells Yosys/abc maps a function to, as one circuit), bench.py
                           (one circuit's schematic benches: function, standby, arcs at the
                           datasheet point; the kit counterpart of each spec)
snippass/views/            lef.py, liberty.py (writer, max_capacitance), liberty_compare.py
                           (committed vs regenerated), verilog.py, datasheet.py, logic_doc.py
snippass/xcheck/           the independent bench (`make xcheck`): its own decks, runner and
                           measurement, reading only the committed lib/ files and the extracted
                           netlists (imports nothing of verify/ or views/)
snippass/schematic.py      schematic check of every spec in cells/ beside its kit counterpart
snippass/sizing_study.py   per-cell sizing scans (docs/sizing.md)
snippass/block/            flow.py + parity.py (16-input parity tree through OpenROAD-flow-scripts,
                           DRC + LVS of the GDS), pin_access.py + pin_access_or.py (every pin of
                           every cell through OpenROAD's pin access, in every instance class),
                           readme_flow.py (the how-to above, run as a new user would)
snippass/build.py          the `make` driver; snippass/limits.py holds the specification's
                           limits; snippass/release_plan.py judges the release plan's evidence
                           (docs/release_plan.yaml) and
                           snippass/gaps.py prints and checks the gap list; snippass/fileio.py
                           writes every output atomically (a failed stage leaves no
                           half-written file)
```

## Step 1: from truth table to netlist

```sh
.venv/bin/python -m snippass.logic cells/leap_fg_1.yaml          # circuit, weights, order, diagram, counts
.venv/bin/python -m snippass.logic SPEC.yaml --json              # the same as one JSON object
.venv/bin/python -m snippass.logic SPEC.yaml --order A,B,C --cdl out.cdl
```

The order follows the chapter's weight heuristic (2.2.1, fig. 2.30): a minimal circuit
of AND, OR and XOR gates (exact synthesis: fewest 2-input gates, then fewest XOR, then fewest
gates read twice), same-kind chains merged, weights as exact fractions; when the circuits left
weigh the inputs differently, each input takes the mean over the distinct weightings (each
counted once), so names and column order change nothing. Order: descending weight; equal weights are ordered by the fewest tree transistors of the
shared diagram, then by pin order. A spec's `order` overrides it. `cells/leap_fg_1.yaml` is the
chapter's two-output example (fig. 2.31); it is a spec, not drawn yet.

Re-measure the rule table after a kit update: `.venv/bin/python -m snippass.rules.measure`
(a test fails while the committed table differs from the kit).

Each cell's regenerator and device sizes live in `snippass/logic/sizes.py` (`CELL_DESIGNS`,
family defaults in `DEFAULTS`); how they were chosen, and what sizing cannot fix, is in
`docs/sizing.md` (`python -m snippass.sizing_study CELL`).

## Schematic check of every spec (`python -m snippass.schematic [CELL ...]`)

Every spec in `cells/` (drawn or not) at typ (mos_tt 1.20 V 25 C) and slow (mos_ss 1.08 V 125 C)
on its step-1 netlist: ngspice settles every input vector (its DC operating point, and entered from every vector one input away) to what the Verilog model gives in
Icarus; standby power per vector (every source, inputs included) beside the kit counterpart on
the same bench; every restored tree root within 0.05 V of a rail at every vector (a root left a
threshold below VDD is flagged); every sensitised arc at the datasheet point (0.174 ns, 0.039 pF).
`docs/logic.md` is the table (CI checks it equals its regeneration); a missed figure is a
`schematic/...` row of `GAPS.md`.

Kit counterparts: `sg13g2_xor2_1` (leap_xor2_1, cpl_xor2_1), `sg13g2_xnor2_1`, `sg13g2_mux2_1`,
`sg13g2_a21o_1` (leap_maj3_1); a function the kit has no cell for (the full adder `cpl_fa_1`,
`leap_fg_1`) is measured against the kit cells Yosys/abc maps it to with the flow's own abc
script (`snippass/verify/kit_map.py`): the full adder takes `sg13g2_a21oi_1` + 2 x
`sg13g2_nor2_1` + 2 x `sg13g2_xnor2_1` (the mapping `tests/test_verify_kit_map.py` checks on
every test run), simulated as one circuit so their leakage is summed per vector.

Pins follow the kit where it has the function (`leap_xnor2_1`: A B -> Y; `leap_mux2_1`: A0 A1 S
-> X; `cpl_xor2_1`: A B -> X), and the common full-adder names otherwise (`cpl_fa_1`: A B CI ->
S CO; `leap_maj3_1`: A B C -> X). Each cell has one declared pin order, the kit's style: outputs,
inputs, then VDD VSS (`leap_xor2_1`: `X A B VDD VSS`; `leap_xnor2_1`: `Y A B VDD VSS`;
`snippass/logic/spec.py`, `declared_pins`). The CDL's `.SUBCKT` line, the Verilog module header
(without the rails), the LEF's PIN blocks, the Liberty pin groups and the datasheet's pin table
all list the pins so (`tests/test_views_pin_order.py`); every positional use of the CDL reads it.

## Checks that can fail

`make xcheck` runs only the independent bench (it needs a build: the extracted netlists in
`build/pex/`).

- `make xcheck` re-simulates every Liberty entry of every cell at every corner on its own bench
  (`snippass/xcheck/`, sharing only the kit paths with the characterisation code) and every
  figure a datasheet or this README reports; it prints one line per cell and corner and fails
  on any miss. Tests run it on damaged copies of `lib/` (a delay doubled, rise and fall tables
  swapped, a sense flipped, min for max, a pin capacitance halved, a leakage state or an
  internal_power table doubled, max_capacitance raised) and each must fail.
- xcheck simulates 6 of the 16 entries of each 4x4 table (its 4 corners and 2 inside points).
  Every entry, the other 10 included, is compared by `tests/test_signoff.py`
  (`snippass/views/liberty_compare.py`: the committed `lib/` against the build's regeneration,
  1 % or 0.5 ps); `tests/test_liberty_damage.py` damages each of the 16 positions of every table
  of every committed Liberty once and that comparison names each damaged entry.
- The function check after extraction enters every vector from every vector one input away (each
  single-input toggle) and reads the settled outputs each time, so every output is moved both
  ways; an output still moving when it is read fails. The standby check watches every restored
  tree root (`tests/test_signoff.py` fails when the build stops recording them, and
  characterisation stops when the standby rows it is given watch other nodes). The committed LEF
  keeps `SHAPE ABUTMENT` on every rail, checked on the file itself; a DRC report counts every
  item of every category.
- Pin access (issue 26), a build stage after the LEF (`snippass/block/pin_access.py`, its
  OpenROAD driver `pin_access_or.py`): OpenROAD's `pin_access` (the detailed router's, as
  ORFS's global route runs it, Metal2 to Metal5 on the platform's tracks) on a design holding
  every cell of the LEF once per instance class: 4 orientations (N and FN in N rows, FS and S in
  FS rows: ORFS mirrors cells) x 8 row offsets to the Metal1 tracks x 7 site offsets to the
  Metal2 tracks = 224 per cell, each under a name of its own so that its access points are read
  alone, in rows abutting our cells and the kit's. A DRT-0073 (no access point), any other DRT
  error or warning, or a signal pin with fewer than 3 access points in any class
  (`MIN_ACCESS_POINTS`: the least that the kit's `sg13g2_inv_1`, `xor2_1`, `xnor2_1`, `mux2_1`
  and `a21o_1` have in any class, in the run below) stops the build, naming cell, pin and
  class; figures.json records each pin's least (`access_points`). A damaged LEF copy with pin
  X of `leap_xor2_1` shrunk under Metal2 must fail, naming it (`tests/test_block_pin_access.py`).
  The router keeps the room: every I/O pin holds access elements (the platform's Via1 swept
  along its Metal1, or its own Metal2) that promise `grid.ACCESS_POINTS` = 3 access points on
  the flow's tracks and half-tracks in any row phase (`tests/test_layout_access.py`). That room
  need not lie on the wires joining the net's pieces: each I/O net may grow one stub, a path
  of its own from its root to a free end (a pass device's diffusion input, such as
  `leap_mux2_1` A0 and A1, has no other piece to be joined to and reaches its room only so).
  Least access points per pin over the 224 classes, measured by the check of commit 54d201f
  (`python -m snippass.block.pin_access --lef L CELL...`, one-thread OpenROAD runs on 8 cores
  of the `chip` machine): with `lib/snippass.lef` of commit 3e95bf5, `leap_xnor2_1` A had none
  in 200 classes (2 in the other 24; B 3, Y 3) and `leap_xor2_1` A 3, B 3, X 3; with
  `lib/snippass.lef` of commit 54d201f (the commit that closes issue 26) every pin of both
  cells has 3; with the kit's LEF the 16 signal pins of those five kit cells have at least 3 in
  every class, and all but `sg13g2_xnor2_1` A exactly 3 in some class.
- LVS (`snippass/verify/lvs.py`, the build's and the block's): a match needs the kit deck's match
  AND, for each of our cells in the CDL, its `.SUBCKT` ports in the declared order AND a
  `*.PININFO` giving every pin once with its declared direction; the one-line error names the
  port problem (`LVS leap_xor2_1: MISMATCH: leap_xor2_1: .SUBCKT ports X B A VDD VSS, declared X A
  B VDD VSS`). The kit's deck reads neither the port order nor `*.PININFO`, and sets no W/L
  tolerance for `sg13_lv_nmos`/`sg13_lv_pmos`, so KLayout's default applies (1e-6 of the mean,
  relative, 0 absolute: `MOS_WL_RELATIVE_TOLERANCE`, with the deck's and KLayout's source cited).
  `tests/test_lvs_damage.py` edits copies of every shipped cell's CDL and asserts the LVS verdict
  alone: one device's W, then its L, x(1 + 2e-6) fails and x(1 + 5e-7) matches, and 1 nm longer
  (one grid step past the absolute tolerance, 0) fails; two inputs, an
  input and the output, or VDD and VSS swapped in the `.SUBCKT` line, and one `*.PININFO`
  direction flipped, each fail naming it.
- Every gate (DRC count and exit code, LVS verdict, the Liberty, datasheet and xcheck
  tolerances, the leakage, stall and delay limits, settle thresholds, the block's slack and
  cell counts) has tests just inside and just past its limit, each side and each kind.
- `tests/test_imports.py` holds the import direction: logic <- rules <- layout <- verify <- views
  <- block <- drivers.

## Determinism and cores

Placement (CP-SAT: one worker, `random_seed` fixed, `max_number_of_conflicts`) and routing (z3:
`random_seed` fixed, `max_conflicts` per check, counted rounds) stop after fixed counts, never a
time; the cells' layouts run side by side, and each routes the placer's best candidates at one
width side by side in its share of the CPU affinity (one process each); the first that routes in
the placer's order is taken, so the result does not depend on the number of cores. Each cell's solver status and statistics are in
`build/layout/<cell>/layout.json`. ngspice runs
one thread per process (`set num_threads=1` in the `.spiceinit` beside each deck), with at most
`nproc` processes at once; the kit's DRC runs `--mp=N --density_thr=1` (N processes of one
thread, N + the one-thread LVS beside it <= `nproc`); after the layouts, cells build one after another;
the flow's
`OR_SEED` is fixed; the pin-access check deals its rows out over one-thread OpenROAD runs, one
per core (a class's access points come from that instance alone, so the split changes no
figure). GDS is written without timestamps.
A second build gives byte-identical GDS, LEF and Liberty.

## Gap list

`GAPS.md` is the one list of what is not yet met or not yet built. Its rows come from the
release plan as data (`docs/release_plan.yaml`: every cell, drive, corner, planted fault and
block item of the mission and release 2, each with the evidence that proves it built, judged by
`snippass/release_plan.py` from the build's figures, `lib/`, the xcheck reports and the outcome
of the named tests in the last test run, `build/tests/outcomes.json`) and from every measured
figure that misses the specification's limit (`snippass/limits.py`). `python -m snippass.gaps`
prints the list with what each row waits for and fails when the list is not current both ways;
`make test` runs it last, so CI prints it at the end of every run. A row leaves only when the
build or the tests prove its item. No release while it holds a row. Nothing else is skipped.
