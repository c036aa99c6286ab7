"""Give an extracted netlist the schematic's internal net names.

Magic names internal nets after coordinates (a_299_600#). Benches want to watch the pass node
by its schematic name, so the extracted devices are matched to the schematic's by graph
isomorphism (networkx): device nodes labelled by type, net nodes labelled by port name,
source/drain treated alike. A layout that does not match (a damaged copy) keeps Magic's names.
"""
from __future__ import annotations

import re
from pathlib import Path

import networkx as nx
from networkx.algorithms import isomorphism

from ..logic.netlist import Netlist

_DEV = re.compile(r"^(X\S*|M\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.I)


def _graph(devices: list[tuple[str, str, str, str, str]], ports: set[str]) -> nx.Graph:
    """devices: (model, d, g, s, b)."""
    G = nx.Graph()
    for i, (model, d, gate, s, b) in enumerate(devices):
        dev = ("dev", i)
        G.add_node(dev, label=model)
        for net, role in ((d, "sd"), (gate, "g"), (s, "sd"), (b, "b")):
            node = ("net", net)
            G.add_node(node, label=net if net in ports else "net")
            if G.has_edge(dev, node):  # d == s: a self-connected device keeps both roles
                G[dev][node]["role"] += "+" + role
            else:
                G.add_edge(dev, node, role=role)
    return G


def extracted_devices(text: str) -> list[tuple[str, str, str, str, str]]:
    out = []
    for line in text.splitlines():
        m = _DEV.match(line.strip())
        if m:
            _, d, g, s, b, model = m.groups()
            out.append((model, d, g, s, b))
    return out


def net_map(schematic: Netlist, extracted_text: str) -> dict[str, str] | None:
    """extracted net -> schematic net, or None when the two are not the same circuit."""
    ports = set(schematic.ports)
    sch = [("sg13_lv_nmos" if d.kind == "nmos" else "sg13_lv_pmos", d.d, d.g, d.s, d.b)
           for d in schematic.devices]
    a, b = _graph(extracted_devices(extracted_text), ports), _graph(sch, ports)
    gm = isomorphism.GraphMatcher(a, b, node_match=lambda x, y: x["label"] == y["label"],
                                  edge_match=lambda x, y: x["role"] == y["role"])
    if not gm.is_isomorphic():
        return None
    return {n[1]: m[1] for n, m in gm.mapping.items() if n[0] == "net"}


def rename_nets(path: Path, schematic: Netlist) -> bool:
    """Rewrite `path` in place with schematic net names; False if the circuits differ."""
    text = path.read_text()
    mapping = net_map(schematic, text)
    if mapping is None:
        return False
    inner = {k: v for k, v in mapping.items() if k != v}
    if inner:
        pat = re.compile("|".join(re.escape(k) for k in sorted(inner, key=len, reverse=True)) + r"(?=\s|$)")
        text = "\n".join(pat.sub(lambda m: inner[m.group(0)], line) if not line.startswith("*") else line
                         for line in text.splitlines()) + "\n"
    path.write_text(text)
    return True
