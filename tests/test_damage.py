"""Each check must fail on a damaged copy: every sign-off stage is shown to bite."""
import dataclasses
import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from snippass import build, kit
from snippass.errors import StageError
from snippass.logic.spec import declared_pins, load_spec
from snippass.rules import load_rules
from snippass.verify import bench, leakage, netmap, pex, sim
from snippass.verify.drc import run_drc
from snippass.verify.lvs import run_lvs
from snippass.views import lef

CELL = "leap_xor2_1"


def _layout(cell: str = CELL) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(kit.BUILD / "layout" / cell / f"{cell}.gds"))
    return ly, ly.cell(cell)


def _write(ly: kdb.Layout, path: Path) -> Path:
    ly.write(str(path))
    return path


def _cdl(cell: str = CELL) -> Path:
    return kit.BUILD / "netlist" / cell / f"{cell}.cdl"


def _lvs(gds: Path, run_dir: Path, cell: str = CELL):
    """The LVS stage on a damaged layout against the cell's own CDL (its ports are right)."""
    return run_lvs(gds, _cdl(cell), cell, run_dir, declared={cell: declared_pins(load_spec(cell))})


def _layer(ly, name):
    return ly.layer(*load_rules().layer(name))


def test_metal1_spacing_cut_is_caught_by_drc(tmp_path):
    r = load_rules()
    ly, cell = _layout()
    m1 = _layer(ly, "Metal1")
    space, grid = r.dbu(r.M1_b), r.dbu(r.grid)
    # Two wires facing each other across x, at least one spacing apart: bring one a grid step
    # closer than the spacing.
    near = kdb.Region(cell.shapes(m1)).merged().space_check(space + 100, False, kdb.Metrics.Projection)
    pairs = sorted((min(ep.first.x1, ep.second.x1), ep) for ep in near.each()
                   if ep.first.dx() == 0 and ep.second.dx() == 0 and ep.distance() >= space
                   and abs(ep.first.y1 - ep.first.y2) > space)
    assert pairs, "two wires a little more than a spacing apart"
    ep = pairs[0][1]
    x0, x1 = sorted((ep.first.x1, ep.second.x1))
    ys = sorted([ep.first.y1, ep.first.y2, ep.second.y1, ep.second.y2])
    cell.shapes(m1).insert(kdb.Box(x0, ys[1], x1 - space + grid, ys[2]))
    res = run_drc(_write(ly, tmp_path / "d.gds"), CELL, tmp_path / "drc")
    assert res.by_rule.get("M1.b", 0) >= 1, res.summary()


def test_removed_only_contact_is_caught_by_lvs(tmp_path):
    ly, cell = _layout()
    cont = _layer(ly, "Cont")
    # A gate contact that is the only gate contact of its net (layout.json lists them).
    contacts = json.loads((kit.BUILD / "layout" / CELL / "layout.json").read_text())["gate_contacts"]
    nets = [n for n, _, _ in contacts]
    only = sorted((x, y) for n, x, y in contacts if nets.count(n) == 1)
    assert only, "some gate net has one gate contact"
    target = next(s for s in cell.shapes(cont).each() if (s.bbox().center().x, s.bbox().center().y) == tuple(only[-1]))
    cell.shapes(cont).erase(target)
    res = _lvs(_write(ly, tmp_path / "d.gds"), tmp_path / "lvs")
    assert not res.match and res.deck_match is False, res.summary()


def _cut_pass_node(tmp_path) -> Path:
    """Remove the gate contacts that join the pass node's Metal1 to the regenerator's gate poly."""
    ly, cell = _layout()
    contacts = json.loads((kit.BUILD / "layout" / CELL / "layout.json").read_text())["gate_contacts"]
    node = build.drawn_netlist(load_spec(CELL)).pass_nodes[0]
    target = {(x, y) for n, x, y in contacts if n == node}
    assert target, "the pass node reaches its gates through a gate contact"
    cont = _layer(ly, "Cont")
    for s in list(cell.shapes(cont).each()):
        if (s.bbox().center().x, s.bbox().center().y) in target:
            cell.shapes(cont).erase(s)
    return _write(ly, tmp_path / "cut.gds")


def test_inner_node_cut_is_caught_by_lvs_and_simulation(tmp_path):
    gds = _cut_pass_node(tmp_path)
    res = _lvs(gds, tmp_path / "lvs")
    assert not res.match and res.deck_match is False, res.summary()
    spec = load_spec(CELL)
    nl = build.drawn_netlist(spec)
    (tmp_path / "pex").mkdir()
    ext = pex.extract(gds, _cdl(), CELL, tmp_path / "pex")
    try:
        got = sim.settled_outputs(ext, CELL, list(nl.ports), spec.inputs, spec.outputs, "typ",
                                  sim.fanout_load_pf("typ"), tmp_path / "sim")
    except StageError as e:
        # an output left between the rails is a caught failure too; any other error is not
        assert "undefined" in str(e) or "still moving" in str(e), e
        return
    assert got != dict(spec.table), "simulation of the cut cell still gives the truth table"


def test_lef_pin_moved_off_its_shape_is_caught(tmp_path):
    text = (kit.LIB / "snippass.lef").read_text()
    m = re.search(r"(PIN A\b.*?RECT )([\d.]+)", text, re.S)
    moved = text[:m.start(2)] + f"{float(m.group(2)) + 1.0:.3f}" + text[m.end(2):]
    (tmp_path / "moved.lef").write_text(moved)
    assert lef.check_lef(tmp_path / "moved.lef", build.library_gds())


@pytest.mark.parametrize("corner", build.CORNERS)
def test_removed_keeper_is_flagged_by_standby_check(tmp_path, corner):
    spec = load_spec(CELL)
    nl = build.drawn_netlist(spec)
    node = nl.pass_nodes[0]
    src = (kit.BUILD / "pex" / CELL / f"{CELL}.pex.spice").read_text().splitlines()
    # the keeper: the PMOS with the pass node on its drain or source (d g s b), not its gate
    keeper = [l for l in src if "sg13_lv_pmos" in l and node in (l.split()[1], l.split()[3])]
    assert len(keeper) == 1
    (tmp_path / "nokeeper.spice").write_text("\n".join(l for l in src if l not in keeper) + "\n")
    rows = leakage.standby(tmp_path / "nokeeper.spice", CELL, list(nl.ports), spec.inputs, corner,
                           tmp_path / "leak", watch_nodes=[node])
    kit_sp, kit_ports = kit.stdcell_subckt(bench.KIT_CELL[CELL])
    kit_rows = leakage.standby(kit_sp, bench.KIT_CELL[CELL], kit_ports, spec.inputs, corner, tmp_path / "kit")
    flags = leakage.stall_check(rows, sim.corner_of(corner).vdd_v,
                                i_vdd_limit_na=max(r.i_vdd_na for r in kit_rows.values()))
    # both signs of a stalled node: its voltage and the supply current behind it
    assert any(f"node {node} high" in f for f in flags), flags
    assert any("supply current" in f for f in flags), flags


def _layout_device_at(device: str) -> kdb.DPoint:
    """Where the build's LVS put a schematic device in the layout (um), from its cross-reference:
    found this way, the fault does not depend on how the layout engine placed the device."""
    lvsdb = kdb.LayoutVsSchematic()
    lvsdb.read(str(kit.BUILD / "lvs" / CELL / f"{CELL}.lvsdb"))
    xref = lvsdb.xref()
    want = re.sub(r"^M", "", device, flags=re.I).upper()
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.first() and dp.second() and dp.second().expanded_name().upper() == want:
                return dp.first().trans.disp.to_p()
    raise AssertionError(f"{device} not in the LVS cross-reference")


@pytest.mark.parametrize("corner", build.CORNERS)
def test_keeper_removed_in_layout_is_flagged_by_the_standby_check(tmp_path, corner):
    """The feedback PMOS cut out of the drawn GDS (its channel's Activ removed, so neither a
    device nor a short is left), extracted by Magic: LVS fails, and the standby check on the
    extraction flags the pass node a threshold below VDD and the supply current behind it."""
    spec = load_spec(CELL)
    nl = build.drawn_netlist(spec)
    keeper = next(d for d in nl.devices if d.role == "keeper")
    ly, cell = _layout()
    at = _layout_device_at(keeper.name).to_itype(ly.dbu)
    activ = _layer(ly, "Activ")
    channels = kdb.Region(cell.shapes(_layer(ly, "GatPoly"))) & kdb.Region(cell.shapes(activ))
    channel = [p for p in channels.each() if p.bbox().contains(at)]
    assert len(channel) == 1, f"{len(channel)} channels at the keeper {at}"
    cut = kdb.Region(cell.shapes(activ)) - kdb.Region(channel[0])
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(cut)
    gds = _write(ly, tmp_path / "nokeeper.gds")
    if corner == "typ":
        res = _lvs(gds, tmp_path / "lvs")
        assert not res.match and res.deck_match is False, res.summary()
    (tmp_path / "pex").mkdir()
    ext = pex.extract(gds, _cdl(), CELL, tmp_path / "pex")
    without = dataclasses.replace(nl, devices=tuple(d for d in nl.devices if d is not keeper))
    assert netmap.rename_nets(ext, without), "the extraction is the schematic less the keeper"
    node = keeper.d
    rows = leakage.standby(ext, CELL, list(nl.ports), spec.inputs, corner, tmp_path / "leak", watch_nodes=[node])
    kit_sp, kit_ports = kit.stdcell_subckt(bench.KIT_CELL[CELL])
    kit_rows = leakage.standby(kit_sp, bench.KIT_CELL[CELL], kit_ports, spec.inputs, corner, tmp_path / "kit")
    flags = leakage.stall_check(rows, sim.corner_of(corner).vdd_v,
                                i_vdd_limit_na=max(r.i_vdd_na for r in kit_rows.values()))
    assert any(f"node {node} high" in f for f in flags), flags
    assert any("supply current" in f for f in flags), flags


# ---- leap_mux2_1 with S and A0 swapped in its layout (issue 28)

MUX = "leap_mux2_1"


def _mux_with_s_and_a0_swapped(tmp_path) -> Path:
    """The drawn GDS of leap_mux2_1 with its S and A0 pins exchanged: the two Metal1.text labels
    trade names, so the pin S is now the Metal1.pin shape on the Metal1 the cell's tree takes
    as A0, and the reverse (the two pin shapes stay where they are: exchanging them as well
    would leave the same two shapes). The drawn Metal1, the devices and every other label are
    left as they were."""
    ly, cell = _layout(MUX)
    text_layer = _layer(ly, "Metal1.text")
    labels = {s.text_string: s for s in cell.shapes(text_layer).each() if s.is_text()}
    assert {"S", "A0"} <= set(labels), sorted(labels)
    pin_layer = _layer(ly, "Metal1.pin")
    for name in ("S", "A0"):  # each label sits on a pin shape of its own
        on = [s for s in cell.shapes(pin_layer).each() if s.polygon.inside(labels[name].text_pos)]
        assert len(on) == 1, (name, len(on))
    at = {name: labels[name].text_trans for name in ("S", "A0")}
    for name, other in (("S", "A0"), ("A0", "S")):
        cell.shapes(text_layer).erase(labels[name])
        cell.shapes(text_layer).insert(kdb.Text(name, at[other]))
    return _write(ly, tmp_path / "mux_s_a0.gds")


def test_mux2_s_a0_swapped_in_layout_fails_lvs(tmp_path):
    """Caught by the LVS stage (the kit deck): the labels do not change the .SUBCKT line, so
    the port check alone would pass it; the deck's compare fails."""
    res = _lvs(_mux_with_s_and_a0_swapped(tmp_path), tmp_path / "lvs", MUX)
    assert not res.match and res.deck_match is False and res.port_problems == (), res.summary()


@pytest.fixture(scope="module")
def mux_s_a0_extracted(tmp_path_factory) -> Path:
    """The swapped layout through the build's extraction (Magic, ports in the CDL's order)."""
    d = tmp_path_factory.mktemp("mux_s_a0")
    (d / "pex").mkdir()
    return pex.extract(_mux_with_s_and_a0_swapped(d), _cdl(MUX), MUX, d / "pex")


@pytest.mark.parametrize("corner", build.CORNERS)
def test_mux2_s_a0_swapped_in_layout_fails_the_extracted_function_check(tmp_path, mux_s_a0_extracted, corner):
    """Caught by the extracted function check of the sim stage, at every corner: the settled
    outputs of the extraction are not the truth table."""
    spec = load_spec(MUX)
    nl = build.drawn_netlist(spec)
    got = sim.settled_outputs(mux_s_a0_extracted, MUX, list(nl.ports), spec.inputs, spec.outputs, corner,
                              sim.fanout_load_pf(corner, build.FANOUT), tmp_path / "sim")
    with pytest.raises(StageError, match="gives wrong outputs at vectors"):
        sim.check_truth(got, spec.table, f"{MUX} {corner}: extracted netlist")
