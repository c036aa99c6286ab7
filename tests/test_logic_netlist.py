"""LEAP and CPL netlists from specs: device list, CDL/SPICE text, and a brute-force switch-level
evaluation of the generated circuit against the truth table for every input vector."""
import itertools
import random
import re
from collections import Counter

import pytest

from snippass.errors import SpecError, StageError
from snippass.logic.netlist import (cell_netlist, cdl_text, fmt_len, write_cdl, write_cdl_library,
                                    write_spice)
from snippass.logic.sizes import (CELL_DESIGNS, DEFAULTS, RESTORING_ROLES, ROLE_KIND, Design, design_of,
                                  size_problem)
from snippass.logic.spec import CellSpec, function_expr, load_spec, vectors
from test_logic_spec import _eval, spec_of

LEAP_CASES = ["leap_and2_1", "leap_mux2_1", "leap_xnor2_1", "chap_xyz", "leap_maj3_1",
              "leap_ha_1", "leap_nand3b_1", "leap_inv_1", "leap_buf_1", "leap_fg_1"]
CPL_CASES = ["cpl_xor2_1", "cpl_fa_1"]
# the LEAP default with its inverter regenerator turned into a buffer (sizes are not judged here)
INVERTER = DEFAULTS[("leap", 1)]  # the LEAP regenerator of Logic families for cell design, 2.2.2, fig. 2.32
BUFFER = Design("buffer", dict(DEFAULTS[("leap", 1)].sizes, regen_inv_n=(0.74, 0.17),
                               regen_inv_p=(0.40, 0.13)))


# ---------------------------------------------------------------------------------------------
# switch-level simulator: a transistor conducts when its gate is known and on; a net takes the
# value of the fixed nets (rails, inputs) it reaches through conducting channels. Paths through
# the keeper are weak: they count only when no strong path reaches the net.

def conducts(dev, val):
    g = val.get(dev.g)
    return g is not None and (g == 1 if dev.kind == "nmos" else g == 0)


def reach(net, devices, val, fixed, skip_weak):
    """Fixed nets reached from `net` through conducting channels: {fixed net: weak?}."""
    found, seen, stack = {}, {net: False}, [(net, False)]
    while stack:
        n, weak = stack.pop()
        for d in devices:
            if n not in (d.d, d.s) or not conducts(d, val):
                continue
            w = weak or d.role in RESTORING_ROLES
            if w and skip_weak:
                continue
            other = d.s if n == d.d else d.d
            if other in fixed:
                found[other] = min(found.get(other, True), w)
            elif other not in seen or (seen[other] and not w):
                seen[other] = w
                stack.append((other, w))
    return found


def simulate(nl, vec):
    fixed = {"VDD": 1, "VSS": 0, **dict(zip(nl.inputs, vec))}
    val = dict(fixed)
    free = [n for n in nl.nets() if n not in fixed]
    for _ in range(4 * len(free) + 4):
        new = dict(fixed)
        for n in free:
            found = reach(n, nl.devices, val, fixed, skip_weak=False)
            strong = {fixed[f] for f, weak in found.items() if not weak}
            weak = {fixed[f] for f, weak in found.items() if weak}
            assert len(strong) <= 1, f"short on {n} for {vec}: {found}"
            vals = strong or weak
            assert len(vals) <= 1, f"weak fight on {n} for {vec}"
            new[n] = vals.pop() if vals else val.get(n)
        if new == val:
            break
        val = new
    else:
        raise AssertionError(f"no steady state for {vec}")
    return val


def check_against_table(spec, nl):
    """Every output right at every vector, every net at 0 or 1, and each restored root joined by
    the tree alone to exactly one leaf (no fight between branches); CPL rails complementary."""
    tree = [d for d in nl.devices if d.role == "pass"]
    stops = {"VDD", "VSS", *nl.inputs, *_inverter_outputs(nl)}
    restoring = [d.d for d in nl.devices if d.role in RESTORING_ROLES]
    assert len(restoring) == len(set(restoring)), "one keeper or pull-up per root"
    assert restoring == list(nl.pass_nodes), "pass nodes are the restored roots"
    for v in vectors(spec):
        val = simulate(nl, v)
        for k, out in enumerate(spec.outputs):
            assert val[out] == spec.table[v][k], (spec.name, out, v)
        for root in nl.pass_nodes:
            leaves = reach(root, tree, val, stops, skip_weak=True)
            assert len(leaves) == 1, (spec.name, v, root, leaves)
        for d in nl.devices:
            if d.role == "pullup":  # cross-coupled: each rail's pull-up is gated by the other rail
                assert val[d.d] == 1 - val[d.g], (spec.name, v, d)
        assert all(val[n] in (0, 1) for n in nl.nets()), (spec.name, v)


def device_rows(nl, with_bulk: bool = False) -> Counter:
    """The devices as (kind, d, g, s[, b], role) rows, counted: a duplicate device shows."""
    return Counter((d.kind, d.d, d.g, d.s, d.b, d.role) if with_bulk else (d.kind, d.d, d.g, d.s, d.role)
                   for d in nl.devices)


def _inverter_outputs(nl):
    return {d.d for d in nl.devices if d.role.endswith("_inv_n")}


# ---------------------------------------------------------------------------------------------

def test_xor2_devices():
    nl = cell_netlist(load_spec("leap_xor2_1"), design=INVERTER)
    assert nl.ports == ("X", "A", "B", "VDD", "VSS")
    assert len(nl.devices) == 9
    roles = [d.role for d in nl.devices]
    assert roles.count("in_inv_n") == 2 and roles.count("in_inv_p") == 2
    assert roles.count("out_inv_n") == 1 and roles.count("out_inv_p") == 1
    assert set(roles) <= set(ROLE_KIND)
    assert roles.count("pass") == 2 and roles.count("keeper") == 1
    assert nl.internal_nets() == ["A_n", "B_n", "n0"]
    assert len(nl.nets()) == 8  # 5 ports + A_n, B_n, n0
    assert device_rows(nl, with_bulk=True) == Counter({
        ("nmos", "A_n", "A", "VSS", "VSS", "in_inv_n"), ("pmos", "A_n", "A", "VDD", "VDD", "in_inv_p"),
        ("nmos", "B_n", "B", "VSS", "VSS", "in_inv_n"), ("pmos", "B_n", "B", "VDD", "VDD", "in_inv_p"),
        ("nmos", "n0", "A_n", "B_n", "VSS", "pass"), ("nmos", "n0", "A", "B", "VSS", "pass"),
        ("nmos", "X", "n0", "VSS", "VSS", "out_inv_n"), ("pmos", "X", "n0", "VDD", "VDD", "out_inv_p"),
        ("pmos", "n0", "X", "VDD", "VDD", "keeper"),
    })
    # every device carries its role's size from the design
    assert all((d.w_um, d.l_um) == INVERTER.sizes[d.role] for d in nl.devices)
    assert nl.pass_nodes == ("n0",) and nl.regenerator == "inverter"
    assert [d.name for d in nl.devices if d.kind == "nmos"] == [f"MN{i}" for i in range(5)]
    assert [d.name for d in nl.devices if d.kind == "pmos"] == [f"MP{i}" for i in range(4)]


def test_xor2_chosen_buffered_devices():
    """The chosen design (sizes.CELL_DESIGNS): the tree carries X itself (leaves B, B_n swapped
    against the inverter design), X_b = !n0 drives the keeper's gate and the output inverter."""
    nl = cell_netlist(load_spec("leap_xor2_1"))
    design = design_of("leap_xor2_1", "leap", 1)
    assert nl.regenerator == design.regenerator == "buffer"
    assert device_rows(nl) == Counter({
        ("nmos", "A_n", "A", "VSS", "in_inv_n"), ("pmos", "A_n", "A", "VDD", "in_inv_p"),
        ("nmos", "B_n", "B", "VSS", "in_inv_n"), ("pmos", "B_n", "B", "VDD", "in_inv_p"),
        ("nmos", "n0", "A_n", "B", "pass"), ("nmos", "n0", "A", "B_n", "pass"),
        ("nmos", "X_b", "n0", "VSS", "regen_inv_n"), ("pmos", "X_b", "n0", "VDD", "regen_inv_p"),
        ("pmos", "n0", "X_b", "VDD", "keeper"),
        ("nmos", "X", "X_b", "VSS", "out_inv_n"), ("pmos", "X", "X_b", "VDD", "out_inv_p"),
    })
    assert all((d.w_um, d.l_um) == design.sizes[d.role] for d in nl.devices)


def test_sizes_fit_the_layout_template():
    for design in list(DEFAULTS.values()) + list(CELL_DESIGNS.values()):
        assert set(design.sizes) <= set(ROLE_KIND)
        for role, (w, l) in design.sizes.items():
            assert size_problem(role, w, l) == "", role
    # the limits themselves: contact width, row height per kind, L range, 0.01 um grid
    assert size_problem("pass", 0.74, 0.13) == "" and size_problem("keeper", 1.12, 0.20) == ""
    for role, w, l in [("pass", 0.75, 0.13), ("keeper", 1.13, 0.13), ("in_inv_n", 0.29, 0.13),
                       ("in_inv_p", 0.30, 0.21), ("out_inv_n", 0.30, 0.12), ("pass", 0.305, 0.13)]:
        assert f"w={w} l={l}" in size_problem(role, w, l), (role, w, l)


@pytest.mark.parametrize("name", ["leap_xor2_1"] + LEAP_CASES + CPL_CASES)
def test_switch_level_matches_truth_table(name):
    spec = spec_of(name)
    check_against_table(spec, cell_netlist(spec))


@pytest.mark.parametrize("name", ["leap_xor2_1"] + LEAP_CASES)
def test_switch_level_buffered_leap(name):
    spec = spec_of(name)
    nl = cell_netlist(spec, design=BUFFER)
    check_against_table(spec, nl)
    # two inverters per restored root, the keeper gated by the first one's output
    for root in nl.pass_nodes:
        regen = [d for d in nl.devices if d.role == "regen_inv_n" and d.g == root]
        keeper = [d for d in nl.devices if d.role == "keeper" and d.d == root]
        assert len(regen) == 1 and [k.g for k in keeper] == [regen[0].d]


@pytest.mark.parametrize("order", list(itertools.permutations(["A", "B", "CI"])))
def test_switch_level_cpl_full_adder_any_order(order):
    spec = spec_of("cpl_fa_1")
    nl = cell_netlist(spec, order=order)
    check_against_table(spec, nl)
    # two rail pairs (S, S', CO, CO'), sharing the XOR/XNOR of the lower inputs between S and S'
    assert len(nl.pass_nodes) == 4
    assert sum(d.role == "pass" for d in nl.devices) == 20 and len(nl.devices) == 34


def test_cpl_xor2_is_the_twelve_transistor_cell():
    nl = cell_netlist(spec_of("cpl_xor2_1"))
    assert device_rows(nl) == Counter({
        ("nmos", "A_n", "A", "VSS", "in_inv_n"), ("pmos", "A_n", "A", "VDD", "in_inv_p"),
        ("nmos", "B_n", "B", "VSS", "in_inv_n"), ("pmos", "B_n", "B", "VDD", "in_inv_p"),
        # n0 = X (A ? B_n : B), n1 = X' (A ? B : B_n): same order, leaves complemented
        ("nmos", "n0", "A_n", "B", "pass"), ("nmos", "n0", "A", "B_n", "pass"),
        ("nmos", "n1", "A_n", "B_n", "pass"), ("nmos", "n1", "A", "B", "pass"),
        ("pmos", "n0", "n1", "VDD", "pullup"), ("pmos", "n1", "n0", "VDD", "pullup"),
        ("nmos", "X", "n1", "VSS", "out_inv_n"), ("pmos", "X", "n1", "VDD", "out_inv_p"),
    })
    assert nl.pass_nodes == ("n0", "n1") and nl.regenerator == "cross"


def test_random_cpl_cells():
    rng = random.Random(11)
    checked = 0
    for k in range(40):
        n, m = rng.choice([2, 3, 3, 4]), rng.choice([1, 2, 3])
        ins, outs = ["A", "B", "C", "D"][:n], ["X", "Y", "Z"][:m]
        rows = list(itertools.product((0, 1), repeat=n))
        cols = [[rng.randint(0, 1) for _ in rows] for _ in range(m)]
        if m > 1 and k % 3 == 0:
            cols[1] = [1 - x for x in cols[0]]  # X' of one output is the other's rail
        spec = _random_order_spec(rng, f"cpl_r{k}_1", "cpl", ins, outs, rows, cols)
        try:
            nl = cell_netlist(spec)
        except StageError as e:  # constant output, an output equal to an input, unused input
            assert any(w in str(e) for w in ("constant", "affects no output", "an input or its"))
            continue
        check_against_table(spec, nl)
        checked += 1
    assert checked >= 20


def test_design_must_fit_family_and_roles():
    spec = spec_of("cpl_xor2_1")
    with pytest.raises(SpecError, match="regenerator 'inverter' is for family leap, not cpl"):
        cell_netlist(spec, design=DEFAULTS[("leap", 1)])
    bad = Design("cross", dict(DEFAULTS[("cpl", 1)].sizes, keeper=(0.30, 0.13)))
    with pytest.raises(SpecError, match="needs"):
        cell_netlist(spec, design=bad)
    small = Design("cross", dict(DEFAULTS[("cpl", 1)].sizes, pullup=(0.29, 0.13)))
    with pytest.raises(SpecError, match="role pullup: w=0.29"):
        cell_netlist(spec, design=small)
    with pytest.raises(SpecError, match="unknown regenerator 'latch'"):
        cell_netlist(spec, design=Design("latch", {}))


@pytest.mark.parametrize("order", list(itertools.permutations(["X", "Y", "Z"])))
def test_switch_level_any_order(order):
    spec = spec_of("chap_xyz")
    nl = cell_netlist(spec, order=order)
    check_against_table(spec, nl)
    assert sum(d.role == "pass" for d in nl.devices) in (4, 6)


def _spec_file(path, inputs, order, rows):
    """A one-output spec named after its file: rows maps input vectors to Y."""
    name = path.stem
    path.write_text(f"name: {name}\nfamily: leap\ndrive: 1\ninputs: [{', '.join(inputs)}]\n"
                    f"outputs: [Y]\norder: [{', '.join(order)}]\ntruth_table:\n"
                    + "".join(f'  - "{"".join(map(str, v))}:{y}"\n' for v, y in rows.items()))
    return load_spec(path)


def _random_order_spec(rng, name, family, ins, outs, rows, cols):
    """A spec of the output columns `cols` over `rows`, its inputs in a random order."""
    table = {v: tuple(c[t] for c in cols) for t, v in enumerate(rows)}
    order = ins[:]
    rng.shuffle(order)
    return CellSpec(name, family, 1, ins, outs, order, table)


def test_random_functions(tmp_path):
    rng = random.Random(1234)
    for k in range(12):
        n = 3 + k % 2
        rows = {v: rng.randint(0, 1) for v in itertools.product((0, 1), repeat=n)}
        if len(set(rows.values())) == 1:
            rows[(0,) * n] ^= 1
        ins = ["A", "B", "C", "D"][:n]
        order = ins[:]
        rng.shuffle(order)
        spec = _spec_file(tmp_path / f"leap_rand{k}_1.yaml", ins, order, rows)
        check_against_table(spec, cell_netlist(spec))
        expr = function_expr(spec, "Y")
        for v in vectors(spec):
            assert _eval(expr, dict(zip(spec.inputs, v))) == spec.table[v][0], (spec.name, v, expr)


def test_every_function_of_inputs_named_like_nodes(tmp_path):
    # pins v0, v1, v2 once collided with the OBDD's decision-node names
    ins = ["v0", "v1", "v2"]
    for f in range(1, 255):
        rows = {v: f >> i & 1 for i, v in enumerate(itertools.product((0, 1), repeat=3))}
        spec = _spec_file(tmp_path / f"leap_f{f}_1.yaml", ins, ins, rows)
        unused = [x for i, x in enumerate(ins)
                  if all(rows[v] == rows[v[:i] + (1 - v[i],) + v[i + 1:]] for v in rows)]
        if unused:
            with pytest.raises(StageError, match=f"input {unused[0]} affects no output"):
                cell_netlist(spec)
        else:
            check_against_table(spec, cell_netlist(spec))


def test_sharing_and_leaf_cases():
    # mux2 in order S, A0, A1: with the inverter regenerator the tree carries !X, so its leaves
    # are inverter leaves A0', A1'; with the buffer it carries X: followers, only S_n is needed
    nl = cell_netlist(spec_of("leap_mux2_1"), design=INVERTER)
    assert nl.internal_nets() == ["A0_n", "A1_n", "S_n", "n0"]
    assert len(nl.devices) == 11
    assert sum(d.role == "pass" for d in nl.devices) == 2
    buf = cell_netlist(spec_of("leap_mux2_1"), design=BUFFER)
    assert buf.internal_nets() == ["S_n", "n0", "X_b"] and len(buf.devices) == 9
    # inverter cell: complement is a follower leaf, root is the input itself, no keeper
    inv = cell_netlist(spec_of("leap_inv_1"))
    assert [(d.role, d.d, d.g) for d in inv.devices] == [("out_inv_n", "Y", "A"),
                                                         ("out_inv_p", "Y", "A")]
    # two outputs: two trees, two regenerators, shared input inverters
    ha = cell_netlist(spec_of("leap_ha_1"))
    assert sum(d.role == "keeper" for d in ha.devices) == 2
    assert sorted(d.d for d in ha.devices if d.role == "in_inv_n") == ["A_n", "B_n"]
    assert sorted(d.d for d in ha.devices if d.role == "out_inv_n") == ["C", "S"]


def test_net_names_avoid_ports():
    nl = cell_netlist(spec_of("leap_nand3b_1"))
    upper = [n.upper() for n in nl.nets()]
    assert len(upper) == len(set(upper))
    assert "A_n_" in nl.nets() and "A_N" in nl.ports


def test_constant_is_stage_error():
    with pytest.raises(StageError, match="constant"):
        cell_netlist(spec_of("leap_tielo_1"))


def test_unused_input_is_stage_error():
    # X = A: the spec is valid, but B would be a pin with no device (the layout had no pin to draw)
    spec = spec_of("leap_unused_1")
    with pytest.raises(StageError) as e:
        cell_netlist(spec)
    assert str(e.value) == "leap_unused_1: input B affects no output"


def test_fmt_len_kit_style():
    assert [fmt_len(x) for x in (0.74, 0.13, 0.30, 1.12, 1.0, 2.24, 1.045)] == [
        "740.00n", "130.00n", "300.00n", "1.12u", "1.000u", "2.24u", "1.045u"]


def test_cdl_text_kit_style(tmp_path):
    nl = cell_netlist(load_spec("leap_xor2_1"), design=INVERTER)
    p = write_cdl(nl, tmp_path / "leap_xor2_1.cdl")
    text = p.read_text()
    lines = text.splitlines()
    assert ".SUBCKT leap_xor2_1 X A B VDD VSS" in lines
    assert "*.PININFO A:I B:I X:O VDD:B VSS:B" in lines
    assert "MN0 A_n A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1" in lines
    assert "MP3 n0 X VDD VDD sg13_lv_pmos m=1 w=300.00n l=200.00n ng=1" in lines
    assert lines[-1] == ".ENDS"
    dev = re.compile(r"M[NP]\d+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos m=1 w=\S+ l=\S+ ng=1\Z")
    assert sum(bool(dev.match(l)) for l in lines) == 9
    # round trip: the CDL describes exactly the netlist's devices
    parsed = {tuple(l.split()[:6]) for l in lines if dev.match(l)}
    assert parsed == {(d.name, d.d, d.g, d.s, d.b, f"sg13_lv_{d.kind}") for d in nl.devices}
    # byte-identical rerun, nothing else left in the folder
    write_cdl(cell_netlist(load_spec("leap_xor2_1"), design=INVERTER), tmp_path / "again.cdl")
    assert (tmp_path / "again.cdl").read_bytes() == p.read_bytes()
    assert sorted(x.name for x in tmp_path.iterdir()) == ["again.cdl", "leap_xor2_1.cdl"]


def test_spice_text(tmp_path):
    nl = cell_netlist(load_spec("leap_xor2_1"), design=INVERTER)
    lines = write_spice(nl, tmp_path / "x.spice").read_text().splitlines()
    assert ".subckt leap_xor2_1 X A B VDD VSS" in lines
    assert "XMN2 n0 A_n B_n VSS sg13_lv_nmos w=740.00n l=170.00n ng=1 m=1" in lines
    assert "XMP2 X n0 VDD VDD sg13_lv_pmos w=400.00n l=130.00n ng=1 m=1" in lines
    assert sum(l.startswith("XM") for l in lines) == 9 and lines[-1] == ".ends"


def test_cdl_library(tmp_path):
    nls = [cell_netlist(spec_of(n)) for n in ("leap_xor2_1", "leap_and2_1", "leap_mux2_1")]
    text = write_cdl_library(nls, tmp_path / "lib.cdl").read_text()
    assert re.findall(r"^\.SUBCKT (\S+)", text, re.M) == ["leap_xor2_1", "leap_and2_1",
                                                           "leap_mux2_1"]
    assert text.count(".ENDS") == 3
    assert cdl_text(nls[1]) in text
    with pytest.raises(StageError, match="twice"):
        write_cdl_library([nls[0], nls[0]], tmp_path / "dup.cdl")
    assert not (tmp_path / "dup.cdl").exists()


def test_random_multi_output_cells_share_one_tree():
    # 2-3 outputs: random functions, one equal to another, one the complement of another, one
    # an input; the shared diagram and its regenerators must give every output at every vector
    rng = random.Random(7)
    checked = 0
    for k in range(60):
        n, m = rng.choice([2, 3, 3, 4]), rng.choice([2, 3])
        ins, outs = ["A", "B", "C", "D"][:n], ["X", "Y", "Z"][:m]
        rows = list(itertools.product((0, 1), repeat=n))
        cols = []
        for j in range(m):
            pick = rng.random()
            if j and pick < 0.25:
                cols.append(list(cols[0]))
            elif j and pick < 0.5:
                cols.append([1 - x for x in cols[0]])
            elif j and pick < 0.65:
                i = rng.randrange(n)
                cols.append([v[i] for v in rows])
            else:
                cols.append([rng.randint(0, 1) for _ in rows])
        spec = _random_order_spec(rng, f"leap_m{k}_1", "leap", ins, outs, rows, cols)
        try:
            nl = cell_netlist(spec)
        except StageError as e:  # a constant output or an unused input: said, never drawn
            assert "constant" in str(e) or "affects no output" in str(e)
            continue
        check_against_table(spec, nl)
        checked += 1
    assert checked >= 40


def test_outputs_of_one_function_share_root_and_keeper():
    table = {v: (v[0] ^ v[1],) * 2 for v in itertools.product((0, 1), repeat=2)}
    spec = CellSpec("leap_same_1", "leap", 1, ["A", "B"], ["X", "Y"], ["A", "B"], table)
    for design, regen in ((INVERTER, 0), (BUFFER, 1)):
        nl = cell_netlist(spec, design=design)
        check_against_table(spec, nl)
        roles = Counter(d.role for d in nl.devices)
        assert (roles["pass"], roles["keeper"], roles["regen_inv_n"], roles["out_inv_n"]) == (2, 1, regen, 2)


@pytest.mark.parametrize("invert", [False, True])
def test_cpl_outputs_of_one_function_share_rails_and_pullups(invert):
    """Y = X or Y = !X: both outputs hang on the same two rails, each with one pull-up."""
    table = {v: (v[0] ^ v[1], v[0] ^ v[1] ^ invert) for v in itertools.product((0, 1), repeat=2)}
    spec = CellSpec("cpl_same_1", "cpl", 1, ["A", "B"], ["X", "Y"], ["A", "B"], table)
    nl = cell_netlist(spec)
    check_against_table(spec, nl)
    roles = Counter(d.role for d in nl.devices)
    assert (roles["pass"], roles["pullup"], roles["out_inv_n"]) == (4, 2, 2)
