# snip-pass

Pass-transistor logic cells for the IHP SG13G2 open kit, and the Python generator that makes
them from truth tables. Cells drop into the kit's 3.78 um rows beside `sg13g2_stdcell`: same
rails, ties, wells, pin layers and site.

Families: **LEAP** (single-rail NMOS pass tree + output inverter + feedback PMOS keeper) now;
CPL and DPL later. Method: the reference chapter in `../shared/reference/` (OBDD with the two
reduction rules and follower/inverter leaves; the tree carries the complement of the output).

## Two commands

```sh
make        # build the library: every cell from its truth table into build/, views into lib/
make test   # rebuild everything from source, run the block and the sign-off tests (CI runs this)
```

Both create `.venv/` on first use (`python3 -m venv`, then the pinned packages of
`requirements.txt` by name from PyPI) and need the kit at `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE`
(the kit's Python with klayout; no other python3 is substituted), magic, ngspice, iverilog,
OpenROAD-flow-scripts at `$FLOW_HOME` and OpenSTA (`sta`), as the `chip` machine has them. A
missing kit or tool stops with one line `snippass: nokit: ...`. `make test` ends by printing
the gap list; `.ci/run` calls it.

Every PyPI package the project imports is served by name; nothing is substituted.

## What is shipped (`lib/`)

| file | what |
|---|---|
| `snippass.cdl` | schematic netlists (kit CDL style), written from the function, never from layout |
| `snippass.lef` | abstracts generated from the layout (pins from Metal1 pin shapes, OBS) |
| `snippass_typ_1p20V_25C.lib`, `snippass_slow_1p08V_125C.lib`, `snippass_fast_1p32V_m40C.lib` | NLDM Liberty from our own ngspice runs on the extracted netlist (kit units, thresholds and operating conditions) |
| `snippass.v` | Verilog models with `specify` delays taken from the typ Liberty |
| `datasheets/<cell>.md` | function, size, per-vector standby leakage beside the kit cell, one delay arc, sign-off |

The library GDS is `build/gds/snippass.gds` (never committed).

| cell | function | transistors | width | vs kit |
|---|---|---|---|---|
| `leap_xor2_1` | X = A ^ B | 9 (kit: 10) | 11 sites, 5.28 um, 19.96 um^2 | `sg13g2_xor2_1`: 8 sites, 14.52 um^2 |

## Pipeline (one folder per stage, one run folder per stage and cell: `build/<stage>/<cell>/`)

```
cells/<cell>.yaml          truth table, family, drive (and an optional variable order)
snippass/logic/            spec.py (load/validate) -> synth.py (minimal gate circuits, z3 exact
                           synthesis) -> weights.py (chains merged, the chapter's weights)
                           -> order.py (weight order, ties) -> obdd.py (one shared OBDD of all
                           outputs, reductions, unary leaves) -> netlist.py (LEAP transistor
                           netlist, CDL/SPICE writers); report.py + __main__.py (step-1 CLI)
snippass/rules/            measure.py measures the row template from the kit GDS and takes DRC
                           values from the kit deck -> sg13g2.json, the one rule table
snippass/layout/           geometry.py (every coordinate derived from the table), place.py
                           (gate-matrix device order), route.py (Metal1 columns + Metal2 rows),
                           draw.py (klayout.db), gds.py (stage I/O)
snippass/verify/           drc.py / lvs.py (kit decks; LVS verdict read from the log), abut.py
                           (rows with kit cells, mirrored rows), pex.py + pex.tcl (Magic, C only),
                           netmap.py (schematic names onto the extraction), sim.py (ngspice
                           benches, Icarus), leakage.py (standby power per vector, stall check),
                           resim.py (Liberty cross-check), xor_kit.py (no kit cell copied)
snippass/views/            lef.py, liberty.py (characterisation), verilog.py, datasheet.py
snippass/block/            16-input parity tree through OpenROAD-flow-scripts, DRC + LVS of the GDS
snippass/build.py          the `make` driver; snippass/gaps.py prints and checks the gap list
                           and holds the team's limits; snippass/fileio.py writes every output
                           atomically (a failed stage leaves no half-written file)
```

## Step 1: from truth table to netlist

```sh
.venv/bin/python -m snippass.logic cells/leap_fg_1.yaml          # circuit, weights, order, diagram, counts
.venv/bin/python -m snippass.logic SPEC.yaml --json              # the same as one JSON object
.venv/bin/python -m snippass.logic SPEC.yaml --order A,B,C --cdl out.cdl
```

The order follows the reference chapter's weight heuristic (2.2.1, fig. 2.30): a minimal circuit
of AND, OR and XOR gates (exact synthesis: fewest 2-input gates, then fewest XOR, then fewest
gates read twice), same-kind chains merged, weights as exact fractions; when the circuits left
weigh the inputs differently, each input takes the mean over the distinct weightings (each
counted once), so names and column order change nothing. Order: descending weight; equal weights are ordered by the fewest tree transistors of the
shared diagram, then by pin order. A spec's `order` overrides it. `cells/leap_fg_1.yaml` is the
chapter's two-output example (fig. 2.31); it is a spec, not drawn yet.

Re-measure the rule table after a kit update: `.venv/bin/python -m snippass.rules.measure`
(a test fails while the committed table differs from the kit).

Device sizes per family and drive live in `snippass/logic/netlist.py` (`SIZES`); how they were
chosen, and what sizing cannot fix, is in `docs/sizing.md` (`python -m snippass.logic.sizing_study`).

## Determinism and cores

Placement and routing searches stop after a fixed count of nodes, never a time. ngspice runs
one thread per process (`set num_threads=1` in the `.spiceinit` beside each deck), with at most
`nproc` processes at once; the kit's DRC runs `--mp=N --density_thr=1` (N processes of one
thread, N + the one-thread LVS beside it <= `nproc`); cells build one after another; the flow's
`OR_SEED` is fixed. GDS is written without timestamps.
A second build gives byte-identical GDS, LEF and Liberty.

## Gap list

`GAPS.md` is the one list of figures not yet met (a missed leakage limit, a corner not
characterised). CI prints it at the end of every run; a test fails if a missed figure has no
row or a row is stale. No release while it holds a row. Nothing else is skipped.
