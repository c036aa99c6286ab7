"""Sign-off of what the build made: kit DRC/LVS, abutment, function after extraction against
the Verilog model (run in Icarus), no kit copy, committed views equal the regenerated ones."""
import re

from snippass import build, kit
from snippass.logic.spec import function_expr, load_spec
from snippass.verify import drc, lvs, resim, sim, xor_kit
from snippass.views import lef, liberty, verilog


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
        assert liberty.compare_liberty(kit.LIB / f, views / f, rel=0.01, abs_ns=0.0005) == [], f


def test_verilog_delays_equal_liberty():
    assert verilog.check_verilog_delays(kit.LIB / "snippass.v", kit.LIB / build.lib_file("typ")) == []


def _same_but_numbers(a: str, b: str, rel: float = 0.01, abs_tol: float = 1e-4) -> list[str]:
    """Where two texts differ: words must be equal, numbers within rel (or abs_tol)."""
    num = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")
    out = []
    for k, (la, lb) in enumerate(zip(a.splitlines(), b.splitlines(), strict=False)):
        if num.split(la) != num.split(lb) or len(num.findall(la)) != len(num.findall(lb)) or \
                not all(liberty.within(float(x), float(y), rel, abs_tol)
                        for x, y in zip(num.findall(la), num.findall(lb))):
            out.append(f"line {k + 1}: {la!r} vs {lb!r}")
    if len(a.splitlines()) != len(b.splitlines()):
        out.append("line counts differ")
    return out


def test_committed_datasheets_match_regenerated(built_cells, views):
    for name in built_cells:
        committed = (kit.LIB / "datasheets" / f"{name}.md").read_text()
        assert _same_but_numbers(committed, (views / "datasheets" / f"{name}.md").read_text()) == [], name


def test_committed_verilog_is_written_from_committed_liberty(built_cells, tmp_path):
    """Functions from the specs and delays from the committed typ Liberty give the committed
    Verilog byte for byte (so neither a function nor a cell can drift)."""
    funcs = {n: {o: function_expr(load_spec(n), o, "verilog") for o in load_spec(n).outputs}
             for n in built_cells}
    again = verilog.write_verilog(built_cells, kit.LIB / build.lib_file("typ"), tmp_path / "v.v", funcs)
    assert again.read_text() == (kit.LIB / "snippass.v").read_text()


def test_same_but_numbers_bites():
    assert _same_but_numbers("a 1.000 b", "a 1.005 b") == []
    assert _same_but_numbers("a 1.000 b", "a 1.020 b") != []
    assert _same_but_numbers("a 1.000 b", "a 1.000 c") != []


def test_one_arc_resimulated_matches_table(figures, tmp_path):
    for name, f in figures["cells"].items():
        spec = load_spec(name)
        info = liberty.info_from_spec(spec, f["area_um2"])
        pex = kit.BUILD / "pex" / name / f"{name}.pex.spice"
        pin, out = spec.inputs[0], spec.outputs[0]
        side = {p: 0 for p in spec.inputs if p != pin}
        for table in ("cell_rise", "cell_fall"):
            chk = resim.check_arc(kit.LIB / build.lib_file("typ"), pex, list(build.drawn_netlist(spec).ports),
                                  info, "typ", tmp_path / table, pin=pin, output=out, side=side, table=table)
            assert chk.ok, chk.summary()


def test_opensta_reads_committed_liberty(tmp_path):
    import subprocess
    for c in build.CORNERS:
        tcl = tmp_path / f"{c}.tcl"
        tcl.write_text(f"read_liberty {kit.LIB / build.lib_file(c)}\nexit\n")
        p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, cwd=tmp_path)
        log = p.stdout + p.stderr
        assert p.returncode == 0 and "warning" not in log.lower() and "error" not in log.lower(), log
