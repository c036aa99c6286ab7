"""Sign-off of what the build made: kit DRC/LVS, abutment, function after extraction against
the Verilog model (run in Icarus), no kit copy, committed views equal the regenerated ones."""

from snippass import build, kit
from snippass.logic.spec import function_expr, load_spec
from snippass.verify import drc, lvs, sim, xor_kit
from snippass.views import datasheet, lef, liberty_compare, verilog


def test_cells_clean(built_cells):
    """The kit decks' own reports, read again: zero DRC items per cell and in the abutment
    rows, and an LVS match per cell."""
    for name in built_cells:
        assert drc.report_items(kit.BUILD / "drc" / name) == {}, name
        assert lvs.read_verdict(kit.BUILD / "lvs" / name / lvs.LOG), name
    assert drc.report_items(kit.BUILD / "drc" / "abutment") == {}


def test_extracted_function_matches_verilog_model(figures, views, tmp_path):
    for name, f in figures["cells"].items():
        spec = load_spec(name)
        (tmp_path / name).mkdir()
        model = sim.verilog_outputs(views / "snippass.v", name, spec.inputs, spec.outputs, tmp_path / name)
        want = {sim.vector_str(v): "".join(map(str, o)) for v, o in sorted(model.items())}
        for corner in build.CORNERS:
            assert f["settled"][corner] == want, f"{name} {corner}: extracted cell vs Verilog model"


def test_no_cell_equals_a_kit_cell(built_cells):
    assert xor_kit.xor_against_kit(build.library_gds(), built_cells) == []


def test_committed_lef_equals_regenerated(views):
    assert (kit.LIB / "snippass.lef").read_text() == (views / "snippass.lef").read_text()
    assert lef.check_lef(kit.LIB / "snippass.lef", build.library_gds()) == []


def test_committed_cdl_equals_regenerated(views):
    assert (kit.LIB / "snippass.cdl").read_text() == (views / "snippass.cdl").read_text()


def test_committed_liberty_within_tolerance(views):
    for c in build.CORNERS:
        f = build.lib_file(c)
        assert liberty_compare.compare_liberty(kit.LIB / f, views / f) == [], f


def test_verilog_delays_equal_liberty():
    assert verilog.check_verilog_delays(kit.LIB / "snippass.v", kit.LIB / build.lib_file("typ")) == []


def test_committed_datasheets_match_regenerated(built_cells, views):
    for name in built_cells:
        committed = (kit.LIB / "datasheets" / f"{name}.md").read_text()
        assert datasheet.compare_numbers_text(committed, (views / "datasheets" / f"{name}.md").read_text()) == [], name


def test_committed_verilog_is_written_from_committed_liberty(built_cells, tmp_path):
    """Functions from the specs and delays from the committed typ Liberty give the committed
    Verilog byte for byte (so neither a function nor a cell can drift)."""
    funcs = {n: {o: function_expr(load_spec(n), o, "verilog") for o in load_spec(n).outputs}
             for n in built_cells}
    again = verilog.write_verilog(built_cells, kit.LIB / build.lib_file("typ"), tmp_path / "v.v", funcs)
    assert again.read_text() == (kit.LIB / "snippass.v").read_text()


def test_opensta_reads_committed_liberty(tmp_path):
    import subprocess
    for c in build.CORNERS:
        tcl = tmp_path / f"{c}.tcl"
        tcl.write_text(f"read_liberty {kit.LIB / build.lib_file(c)}\nexit\n")
        p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, cwd=tmp_path)
        log = p.stdout + p.stderr
        assert p.returncode == 0 and "warning" not in log.lower() and "error" not in log.lower(), log
