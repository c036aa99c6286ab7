"""Sign-off of what the build made: kit DRC/LVS, abutment, function after extraction against
the Verilog model (run in Icarus), no kit copy, committed views equal the regenerated ones."""
from pathlib import Path

from snippass import build, kit
from snippass.logic.netlist import cell_netlist
from snippass.logic.spec import load_spec
from snippass.verify import resim, sim, xor_kit
from snippass.views import lef, liberty, verilog


def test_cells_clean(figures):
    for name, f in figures["cells"].items():
        assert f["drc_errors"] == 0, name
        assert f["lvs"] == "match", name
    assert figures["abutment_drc_errors"] == 0


def test_extracted_function_matches_verilog_model(figures, views, tmp_path):
    for name, f in figures["cells"].items():
        spec = load_spec(name)
        (tmp_path / name).mkdir()
        model = sim.verilog_outputs(views / "snippass.v", name, spec.inputs, spec.outputs, tmp_path / name)
        want = {sim.vector_str(v): "".join(map(str, o)) for v, o in sorted(model.items())}
        for corner in build.CORNERS:
            assert f["settled"][corner] == want, f"{name} {corner}: extracted cell vs Verilog model"


def test_no_cell_equals_a_kit_cell(built_cells):
    assert xor_kit.xor_against_kit(kit.BUILD / "gds" / "snippass.gds", built_cells) == []


def test_committed_lef_equals_regenerated(views):
    assert (kit.LIB / "snippass.lef").read_text() == (views / "snippass.lef").read_text()
    assert lef.check_lef(kit.LIB / "snippass.lef", kit.BUILD / "gds" / "snippass.gds") == []


def test_committed_cdl_equals_regenerated(views):
    assert (kit.LIB / "snippass.cdl").read_text() == (views / "snippass.cdl").read_text()


def test_committed_liberty_within_tolerance(views):
    for c in build.CORNERS:
        f = build.lib_file(c)
        assert liberty.compare_liberty(kit.LIB / f, views / f, rel=0.01, abs_ns=0.0005) == [], f


def test_verilog_delays_equal_liberty():
    assert verilog.check_verilog_delays(kit.LIB / "snippass.v", kit.LIB / build.lib_file("typ")) == []


def test_datasheets_committed(built_cells):
    for name in built_cells:
        assert (kit.LIB / "datasheets" / f"{name}.md").exists(), name


def test_one_arc_resimulated_matches_table(figures, tmp_path):
    for name, f in figures["cells"].items():
        spec = load_spec(name)
        info = liberty.info_from_spec(spec, f["area_um2"])
        pex = kit.BUILD / "pex" / name / f"{name}.pex.spice"
        pin, out = spec.inputs[0], spec.outputs[0]
        side = {p: 0 for p in spec.inputs if p != pin}
        for table in ("cell_rise", "cell_fall"):
            chk = resim.check_arc(kit.LIB / build.lib_file("typ"), pex, list(cell_netlist(spec).ports),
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
