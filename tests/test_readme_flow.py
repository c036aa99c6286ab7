"""The README's "Use it in your design" how-to tried as a new user would (issue 26): a small
behavioural design, nothing instantiated, through OpenROAD-flow-scripts to a routed GDS with only
the README's variables; synthesis must take every shipped cell and pin access and routing must
accept them."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from snippass import build, kit
from snippass.block import readme_flow as rf
from snippass.errors import SpecError, StageError
from snippass.verify import sim

HOWTO = """\
# x

## Use it in your design (OpenROAD-flow-scripts, platform ihp-sg13g2)

Run `make` once, then add:

```make
export ADDITIONAL_LEFS      = $(SNIPPASS)/lib/x.lef
# a comment line
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2   # trailing comment
export DONT_USE_CELLS       = sg13g2_xor2_1
```

- prose

## Next section
"""


def _readme_with_block(lines: str) -> str:
    return HOWTO.replace("# a comment line\n", lines)


# --- the README's how-to, read ----------------------------------------------------------------

def test_howto_exports_exactly_the_block():
    assert rf.howto_exports(HOWTO) == {"ADDITIONAL_LEFS": "$(SNIPPASS)/lib/x.lef",
                                       "FILL_CELLS": "sg13g2_fill_1 sg13g2_fill_2",
                                       "DONT_USE_CELLS": "sg13g2_xor2_1"}


def test_howto_exports_of_the_readme_are_its_export_lines():
    text = rf.README.read_text()
    block = rf.howto_block(text)
    named = [line.split()[1] for line in block.splitlines() if line.startswith("export ")]
    found = rf.howto_exports(text)
    assert list(found) == named and len(named) == len(set(named))
    # every line of the block is an export, a comment or blank: nothing was passed over
    assert all(line.startswith(("export ", "#")) or not line.strip() for line in block.splitlines())
    for name, value in found.items():
        assert re.search(rf"^export {name}\s*=\s*{re.escape(value)}\s*(#.*)?$", block, re.M), name


@pytest.mark.parametrize("text, message", [
    (HOWTO.replace("## Use it in your design", "## Using it"), "README has no section '## Use it in your design'"),
    (re.sub(r"```make\n.*?```\n", "", HOWTO, flags=re.S), "has no code block"),
    (re.sub(r"^export .*\n", "", HOWTO, flags=re.M), "code block exports nothing"),
    ("", "README has no section"),
])
def test_readme_without_the_block_fails(text, message):
    with pytest.raises(SpecError, match=re.escape(message)):
        rf.howto_exports(text)


@pytest.mark.parametrize("line", [
    "export ADDITIONAL_GDS += $(SNIPPASS)/build/gds/snippass.gds\n",
    "ADDITIONAL_GDS = $(SNIPPASS)/build/gds/snippass.gds\n",
    "include $(SNIPPASS)/lib/more.mk\n",
    "export ADDITIONAL_GDS = a \\\n",
])
def test_an_unparsed_line_fails(line):
    with pytest.raises(SpecError, match=r"^README how-to line \d+ is not `export NAME = value`"):
        rf.howto_exports(_readme_with_block(line))


def test_a_name_set_twice_fails():
    with pytest.raises(SpecError, match="sets FILL_CELLS twice"):
        rf.howto_exports(_readme_with_block("export FILL_CELLS = sg13g2_fill_1\n"))


def test_checkout_paths_resolve_and_must_exist(tmp_path):
    repo, bld = tmp_path / "repo", tmp_path / "elsewhere" / "build"
    (repo / "lib").mkdir(parents=True)
    (repo / "lib" / "x.lef").write_text("")
    (bld / "gds").mkdir(parents=True)
    (bld / "gds" / "x.gds").write_text("")
    exports = {"ADDITIONAL_LEFS": "$(SNIPPASS)/lib/x.lef", "ADDITIONAL_GDS": "$(SNIPPASS)/build/gds/x.gds",
               "FILL_CELLS": "sg13g2_fill_1 sg13g2_fill_2"}
    assert rf.resolve_checkout(exports, repo=repo, build=bld) == {
        "ADDITIONAL_LEFS": str(repo / "lib" / "x.lef"), "ADDITIONAL_GDS": str(bld / "gds" / "x.gds"),
        "FILL_CELLS": "sg13g2_fill_1 sg13g2_fill_2"}
    with pytest.raises(StageError, match=r"^README how-to ADDITIONAL_GDS: .*/no\.gds does not exist"):
        rf.resolve_checkout({"ADDITIONAL_GDS": "$(SNIPPASS)/build/gds/no.gds"}, repo=repo, build=bld)
    with pytest.raises(SpecError, match=r"names a variable other than \$\(SNIPPASS\)/"):
        rf.resolve_checkout({"ADDITIONAL_LEFS": "$(HOME)/x.lef"}, repo=repo, build=bld)


def test_readme_paths_are_this_checkouts_views():
    """The README's files, resolved, are the committed lib/ views and the build's library GDS."""
    found = rf.resolve_checkout(rf.howto_exports(rf.README.read_text()))
    assert found["ADDITIONAL_LEFS"] == str((kit.LIB / f"{build.LIB_NAME}.lef").resolve())
    assert found["ADDITIONAL_GDS"] == str(build.library_gds().resolve())
    for corner in build.CORNERS:
        assert found[f"ADDITIONAL_{corner.upper()}_LIBS"] == str((kit.LIB / build.lib_file(corner)).resolve())


# --- the generated design and config ---------------------------------------------------------

def test_verilog_is_behavioural_and_has_every_function():
    text = rf.readme_verilog()
    assert not re.search(r"\b(leap|cpl|sg13g2)_\w+", text)  # no cell named: synthesis chooses
    assert "x <= a_q ^ b_q;" in text and "y <= a_q ~^ c_q;" in text and "eq <= b_q == c_q;" in text
    assert "m <= (s_q & b_q) | (~s_q & a_q);" in text
    assert text.startswith(f"module {rf.DESIGN} (clk,") and "input [7:0] a, b, c, s;" in text
    with pytest.raises(SpecError):
        rf.readme_verilog(design="bad-name")
    with pytest.raises(SpecError):
        rf.readme_verilog(width=1)


def _exported(config: str) -> dict[str, str]:
    body = [line for line in config.splitlines() if line.strip() and not line.startswith("#")]
    pairs = [re.fullmatch(r"export (\w+) = (.*)", line) for line in body]
    assert all(pairs), [line for line, m in zip(body, pairs) if not m]
    return {m.group(1): m.group(2) for m in pairs}


def test_config_writes_only_the_readmes_and_the_design_variables(tmp_path):
    readme = rf.resolve_checkout(rf.howto_exports(rf.README.read_text()))
    design = rf.design_vars(design=rf.DESIGN, verilog=tmp_path / "d.v", sdc=tmp_path / "d.sdc", cores=2)
    found = _exported(rf.config_text(readme, design))
    assert set(found) == set(readme) | set(rf.DESIGN_VARS)
    assert {k: found[k] for k in readme} == readme
    assert found["NUM_CORES"] == "2" and found["OR_SEED"] == str(rf.SEED)
    assert found["PLATFORM"] == "ihp-sg13g2"
    assert not any("$(" in v for v in found.values())


def test_config_refuses_any_other_variable(tmp_path):
    design = rf.design_vars(design=rf.DESIGN, verilog=tmp_path / "d.v", sdc=tmp_path / "d.sdc", cores=2)
    for extra in ("PRE_FLOORPLAN_TCL", "CDL_FILE", "ABC_AREA"):
        with pytest.raises(SpecError, match=f"{extra}.*neither the README's nor design variables"):
            rf.config_text({}, {**design, extra: "x"})
    del design["OR_SEED"]
    with pytest.raises(SpecError, match=r"design variables \['OR_SEED'\] missing"):
        rf.config_text({}, design)


def test_cores_beyond_the_affinity_are_refused(tmp_path):
    with pytest.raises(SpecError, match="cores must be 1.."):
        rf.run_readme_flow(run_dir=tmp_path / "run", cores=sim.cpu_slots() + 1)
    assert not (tmp_path / "run").exists()


# --- the flow's verdict, on made-up runs -------------------------------------------------------

def _made_up_run(tmp_path: Path, *, exit_status=0, gds=True, netlist=True, counts=None, errors=(),
                 drc: int | None = 0) -> rf.ReadmeFlowResult:
    (tmp_path / "6_final.gds").unlink(missing_ok=True)
    (tmp_path / "6_final.v").unlink(missing_ok=True)
    if gds:
        (tmp_path / "6_final.gds").write_bytes(b"")
    if netlist:
        (tmp_path / "6_final.v").write_text("")
    return rf.ReadmeFlowResult(
        design=rf.DESIGN, exit_status=exit_status, run_dir=tmp_path, config=tmp_path / "config.mk",
        gds=tmp_path / "6_final.gds", netlist=tmp_path / "6_final.v",
        cell_counts={c: 8 for c in build.CELLS} if counts is None else counts, error_lines=tuple(errors),
        route_drc_errors=drc, route_drc_source="5_2_route.json" if drc is not None else "5_2_route.json missing",
        cores=2, seconds=1.0)


DRT73 = "5_1_grt.log: [ERROR DRT-0073] No access point for _29_/A (leap_xnor2_1)."


@pytest.mark.parametrize("change, problem", [
    ({}, None),
    ({"exit_status": 2}, "flow exit status 2"),
    ({"gds": False}, "no 6_final.gds"),
    ({"errors": [DRT73]}, f"flow error: {DRT73}"),
    # one shipped cell with no instance (a count of 0, or none at all), the others used: it alone is named
    ({"counts": {**{c: 8 for c in build.CELLS}, "leap_xnor2_1": 0}}, "leap_xnor2_1: no instance in 6_final.v"),
    ({"counts": {c: 1 for c in build.CELLS if c != "leap_xor2_1"}}, "leap_xor2_1: no instance in 6_final.v"),
    ({"counts": {c: 1 for c in build.CELLS if c != "leap_mux2_1"}}, "leap_mux2_1: no instance in 6_final.v"),
    ({"drc": 1}, "detailed route: 1 DRC violations"),
    ({"drc": None}, "no detailed-route DRC count: 5_2_route.json missing"),
])
def test_problems_each_kind(tmp_path, change, problem):
    problems = _made_up_run(tmp_path, **change).problems(build.CELLS)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith(problem), problems


def test_a_missing_netlist_is_a_problem_not_a_pass(tmp_path):
    problems = _made_up_run(tmp_path, netlist=False, counts={}).problems(build.CELLS)
    assert problems[0].startswith("no 6_final.v") and len(problems) == 1 + len(build.CELLS)


def test_error_lines_from_every_log_once(tmp_path):
    logs = tmp_path / "logs"
    logs.mkdir()
    (tmp_path / "flow.log").write_text("ok\n[ERROR DRT-0073] No access point for _29_/A (leap_xnor2_1).\n")
    (logs / "5_1_grt.log").write_text("[ERROR DRT-0073] No access point for _29_/A (leap_xnor2_1).\n"
                                      "[WARNING GRT-0001] fine\n  [ERROR GRT-0116] other\n")
    assert rf.error_lines(tmp_path, logs) == (
        "flow.log: [ERROR DRT-0073] No access point for _29_/A (leap_xnor2_1).",
        "5_1_grt.log: [ERROR GRT-0116] other")


@pytest.mark.parametrize("content, figure", [
    (None, None), ("{", None), ('{"detailedroute__route__wirelength": 5}', None),
    ('{"detailedroute__route__drc_errors": 0}', 0), ('{"detailedroute__route__drc_errors": 3}', 3),
])
def test_route_drc_count_is_read_or_missing(tmp_path, content, figure):
    if content is not None:
        (tmp_path / "5_2_route.json").write_text(content)
    assert rf.route_drc_errors(tmp_path)[0] == figure


# --- the flow itself ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def readme_run() -> rf.ReadmeFlowResult:
    return rf.run_readme_flow(run_dir=kit.run_dir("block", rf.RUN_NAME), cores=sim.cpu_slots())


def test_readme_flow_has_no_error_line(readme_run):
    assert readme_run.error_lines == (), "\n".join(readme_run.error_lines)


def test_readme_flow_writes_a_routed_gds(readme_run):
    assert readme_run.exit_status == 0 and readme_run.gds.is_file(), readme_run.summary(build.CELLS)


def test_readme_flow_uses_every_shipped_cell(readme_run):
    missing = [c for c in build.CELLS if readme_run.cell_counts.get(c, 0) == 0]
    assert readme_run.netlist.is_file() and missing == [], readme_run.summary(build.CELLS)


def test_readme_flow_routes_without_drc_violations(readme_run):
    assert readme_run.route_drc_errors == 0, f"{readme_run.route_drc_source}; {readme_run.summary(build.CELLS)}"


def test_readme_flow_has_no_problem(readme_run):
    problems = readme_run.problems(build.CELLS)
    assert problems == [], "\n".join([readme_run.summary(build.CELLS), *problems])
