"""The router's pin model (route.py, grid.py, draw.py): room for the block router's via.

Each I/O net keeps access elements, the platform's Via1 swept along a stretch of its Metal1
(or the net's own Metal2), that promise grid.ACCESS_POINTS access points in any row phase; the
geometry check judges each taken access element with its via drawn in, and the pin is the
piece that holds them. Small hand-made problems test each term of that judgement on both
sides of its rule; a routed cell tests the promise and that nothing of it is drawn.
"""
from __future__ import annotations

import pytest

from snippass.errors import StageError
from snippass.layout import draw, grid, route as router
from snippass.layout.geometry import make_geometry
from snippass.logic.netlist import cell_netlist
from test_logic_spec import spec_of

G = make_geometry()
M1_SPACE, M2_SPACE, VIA_SPACE = G.m1_space, G.d(G.r.Mn_b), G.d(G.r.V1_b)
X = 1000  # the I/O net's vertical Metal1 bar, y 0..1000
VIA = ("acc", "v", 0, 0, 1, "v")


def _bar(x: int, net_key: str) -> router.Element:
    return router.Element(("v", net_key, 0), {"m1": [(x - G.m1_w // 2, -G.m1_w // 2, x + G.m1_w // 2, 1000 + G.m1_w // 2)]},
                          (net_key,))


def _problem(extra: dict[tuple, router.Element]) -> router.Problem:
    """Net A: a bar with one access element (Via1_YY swept from y 65 to 935); net B: `extra`."""
    vh = G.via // 2
    m1x, m1y = vh + G.via_m1_side, vh + G.via_m1_end
    m2x, m2y = G.m2_w // 2, vh + G.via_m2_end
    lo, hi = 65, 935
    acc = router.Element(VIA, {"m1": [(X - m1x, lo - m1y, X + m1x, hi + m1y)], "m2": [(X - m2x, lo - m2y, X + m2x, hi + m2y)],
                               "via": [(X - vh, lo - vh, X + vh, hi + vh)]}, ("A",), needs=(("v", "A", 0),),
                         access_points=3)
    elements = {("v", "A", 0): _bar(X, "A"), VIA: acc, **extra}
    return router.Problem(name="t", elements=elements,
                          space={"m1": M1_SPACE, "poly": G.poly_space, "cont": G.d(G.r.Cnt_b), "m2": M2_SPACE,
                                 "via": VIA_SPACE},
                          width={"m1": G.m1_w, "m2": G.m2_w}, area={}, cut_layers=("cont", "via"),
                          nets=("A", "B"), io_nets=("A",), pass_nets=(), roots={}, access_points=3)


def _used(p: router.Problem) -> dict[tuple, str]:
    return {k: ("A" if k[1] == "A" or k == VIA else "B") for k in p.elements}


def _other(layer: str, gap: int) -> dict[tuple, router.Element]:
    """Net B's shape on `layer`, `gap` nm to the right of the access element's shape there."""
    vh = G.via // 2
    right = {"m1": X + vh + G.via_m1_side, "m2": X + G.m2_w // 2, "via": X + vh}[layer]
    x0 = right + gap
    if layer == "m1":
        rect = (x0, -G.m1_w // 2, x0 + G.m1_w, 1000 + G.m1_w // 2)
    elif layer == "m2":
        rect = (x0, 0, x0 + G.m2_w, 1000)
    else:
        rect = (x0, 400, x0 + G.via, 400 + G.via)
    return {("v", "B", 0): router.Element(("v", "B", 0), {layer: [rect]}, ("B",))}


@pytest.mark.parametrize("layer,space", [("m1", M1_SPACE), ("m2", M2_SPACE), ("via", VIA_SPACE)])
def test_access_spacing_just_inside_passes_just_past_fails(layer, space):
    """Another net's shape exactly a spacing from the via's shape passes; one grid step
    closer fails, naming the access element, though the real shapes alone are legal."""
    ok = _problem(_other(layer, space))
    assert draw.check_routing(ok, _used(ok)) == []
    bad = _problem(_other(layer, space - G.grid))
    real = {k: n for k, n in _used(bad).items() if not router.is_access(k)}
    assert [k for k, _ in draw.check_routing(bad, real) if k.startswith(f"{layer} ")] == []
    found = draw.check_routing(bad, _used(bad))
    assert found == [(f"access {layer}", sorted([("v", "B", 0), VIA]))], found


def test_access_elements_are_never_drawn():
    p = _problem({})
    shapes = draw._shapes(p, _used(p))
    assert all(key != VIA for items in shapes.values() for _, _, key in items)
    assert set(shapes) == {"m1"}


def test_pin_is_the_piece_holding_the_access_elements():
    p = _problem({})
    poly, (x, y) = draw.pin_piece(p, _used(p), "A")
    assert poly.bbox().left == X - G.m1_w // 2 and poly.bbox().right == X + G.m1_w // 2
    assert (x, y) == (X, 500)


def test_no_access_element_no_pin():
    p = _problem({})
    used = {k: n for k, n in _used(p).items() if not router.is_access(k)}
    assert draw.pin_piece(p, used, "A") is None
    assert ("access A", []) in draw.check_routing(p, used)


def test_access_elements_on_two_pieces_no_pin():
    """Two access elements of A on Metal1 pieces apart: no one pin holds both."""
    p = _problem({})
    far = 3000
    p.elements["v", "A", 1] = router.Element(("v", "A", 1), {"m1": [(far - 80, -80, far + 80, 1080)]}, ("A",))
    second = ("acc", "v", 1, 0, 1, "v")
    p.elements[second] = router.Element(second, {"m1": [(far - 105, -80, far + 105, 1080)]}, ("A",),
                                        needs=(("v", "A", 1),), access_points=1)
    used = {**_used(p), ("v", "A", 1): "A", second: "A"}
    assert draw.pin_piece(p, used, "A") is None
    assert any(k == "access A" for k, _ in draw.check_routing(p, used))


def test_access_steps_are_the_flows_half_tracks():
    """Metal2 x pitch 0.42 and Metal1 y pitch 0.48 in the flow's make_tracks: 0.21 and 0.24."""
    assert grid.access_steps(G) == (210, 240)


@pytest.fixture(scope="module")
def inverter():
    nl = cell_netlist(spec_of("leap_inv_1"))
    g = make_geometry()
    pl = draw.placements_at(draw._devs(nl), g, sites=4, weights={}, log=[])[0]
    return nl, pl


def test_routed_cell_keeps_its_promise(inverter):
    """Every I/O net of a routed cell takes access elements promising at least ACCESS_POINTS,
    all on its pin, each passing the geometry check with its via drawn in."""
    nl, pl = inverter
    fr, prob, rt = draw._routed(nl, pl)
    for net in tuple(nl.inputs) + tuple(nl.outputs):
        taken = [k for k, n in rt.used.items() if n == net and router.is_access(k)]
        assert sum(prob.elements[k].access_points for k in taken) >= grid.ACCESS_POINTS, net
        assert draw.pin_piece(prob, rt.used, net) is not None
    assert draw.check_routing(prob, rt.used) == []


def test_router_refuses_a_promise_it_cannot_keep(inverter, monkeypatch):
    """Asked for more access points than the cell has room for, routing fails (one line)."""
    nl, pl = inverter
    monkeypatch.setattr(grid, "ACCESS_POINTS", 1000)
    res = draw._routed(nl, pl)
    assert isinstance(res, dict) and "cannot all be routed together" in res["error"], res


# ---- the stub: an I/O net's room off the paths joining its pieces (route._Model._stub)

def _line(left_points: int, right_points: int, need: int) -> router.Problem:
    """Net A of one piece, the fixed point in the middle of a Metal1 line of five points
    1000 nm apart; an access stretch on the outer edge at each end, promising `left_points`
    and `right_points`. Only a stub can reach either: A has no other piece to route to."""
    h = G.m1_w // 2

    def node(i: int) -> router.Element:
        return router.Element(("n", i, 0), {"m1": [(i * 1000 - h, -h, i * 1000 + h, h)]}, ("A",),
                              fixed="A" if i == 2 else None)

    elements = {("n", i, 0): node(i) for i in range(5)}
    for i in range(4):
        elements["h", i, 0] = router.Element(("h", i, 0), {"m1": [(i * 1000 - h, -h, i * 1000 + 1000 + h, h)]},
                                             ("A",), needs=(("n", i, 0), ("n", i + 1, 0)), cost=1000)
    for i, points in ((0, left_points), (3, right_points)):
        key = ("acc", "h", i, 0, 1, "v")
        elements[key] = router.Element(key, {"m1": [(i * 1000 + 100, -h, i * 1000 + 900, h)]}, ("A",),
                                       needs=(("h", i, 0),), access_points=points)
    return router.Problem(name="stub", elements=elements, space={"m1": M1_SPACE}, width={"m1": G.m1_w}, area={},
                          cut_layers=(), nets=("A",), io_nets=("A",), pass_nets=(), roots={"A": ("n", 2, 0)},
                          access_points=need)


def test_a_one_piece_io_net_reaches_its_access_room_by_a_stub():
    """Room for 3 on the left only: the stub runs from the middle to the left end, no further."""
    rt = router.route(_line(3, 2, 3), lambda used: [])
    assert sorted(k for k, n in rt.used.items() if not router.is_access(k) and k[0] == "h") == [("h", 0, 0), ("h", 1, 0)]
    assert [k for k in rt.used if router.is_access(k)] == [("acc", "h", 0, 0, 1, "v")]


@pytest.mark.parametrize("left,right,need,routes", [
    (2, 2, 3, False),   # 2 + 2 on opposite sides: the stub is one path, it cannot take both
    (2, 2, 2, True),    # either side alone keeps the promise
    (2, 3, 3, True),    # the right side alone
    (2, 1, 3, False),   # one short on each side
])
def test_a_stub_is_one_path_from_the_root(left, right, need, routes):
    p = _line(left, right, need)
    if routes:
        rt = router.route(p, lambda used: [])
        taken = [k for k in rt.used if router.is_access(k)]
        assert sum(p.elements[k].access_points for k in taken) >= need and len(taken) == 1, taken
    else:
        with pytest.raises(StageError, match="cannot all be routed together"):
            router.route(p, lambda used: [])
