"""OpenROAD side of the pin-access check (snippass/block/pin_access.py writes its inputs).

Run as `openroad -python -exit -threads 1 pin_access_or.py CONFIG.json`, inside OpenROAD's own
Python (it imports `openroad` and `odb`, nothing of snippass). CONFIG names the LEFs (the
platform's tech and stdcell LEFs, then the scratch LEF of class copies), the placed DEF, the
platform's make_tracks.tcl, the routing layers and the report path. The steps are what
ORFS's global_route.tcl does before global routing: tracks, routing layers, `pin_access`.

The report starts with a status line: `status complete`, or `status stopped <message>` when
pin_access raised (DRT-0073 raises once every instance has been tried, before DRT stores any
access point, so the counts of a stopped run are not measured). Then one line per signal pin
of every master placed: its access points with some access (all classes of the master
together; a class copy is placed once, so for it they are that one class's) and the master's
instance count, then an `end` line with the number of pin lines, so a cut-off report is told
from a whole one. The report is written to a temporary name and renamed, so a crash leaves
none.
"""
import json
import os
import sys
from collections import Counter

import odb
from openroad import Design, Tech

REPORT_HEADER = "# snippass pin access: pin MASTER PIN USE ACCESS_POINTS INSTANCES"
SUPPLY_USES = {"POWER": "VDD", "GROUND": "VSS"}


def tcl(design, command: str) -> tuple[bool, str]:
    """Run a Tcl command: (it succeeded, its result or error message). In OpenROAD's Python a
    failing command returns its message and raises nothing, hence the catch."""
    code, _, message = design.evalTclString(f"list [catch {{{command}}} msg] $msg").partition(" ")
    return code == "0", " ".join(message.split())


def must(design, command: str) -> None:
    ok, message = tcl(design, command)
    if not ok:
        raise RuntimeError(f"{command}: {message}")


def connect_pins(block) -> None:
    """Every supply pin onto a special VDD/VSS net, every other pin onto a net of its own, as
    in a placed design."""
    supplies = {}
    for use, name in SUPPLY_USES.items():
        net = odb.dbNet_create(block, name)
        net.setSpecial()
        net.setSigType(use)
        supplies[use] = net
    n_nets = 0
    for inst in block.getInsts():
        for iterm in inst.getITerms():
            use = iterm.getSigType()
            if use in supplies:
                iterm.connect(supplies[use])
                iterm.setSpecial()
            else:
                net = odb.dbNet_create(block, f"n{n_nets}")
                n_nets += 1
                iterm.connect(net)


def report_lines(block, status: str) -> list[str]:
    points = Counter()
    for ap in block.getAccessPoints():
        if not ap.hasAccess():
            continue
        mterm = ap.getMPin().getMTerm()
        points[(mterm.getMaster().getName(), mterm.getName())] += 1
    instances = Counter(inst.getMaster().getName() for inst in block.getInsts())
    masters = {inst.getMaster().getName(): inst.getMaster() for inst in block.getInsts()}
    lines = []
    for name in sorted(masters):
        for mterm in sorted(masters[name].getMTerms(), key=lambda t: t.getName()):
            use = mterm.getSigType()
            if use in SUPPLY_USES:
                continue
            lines.append(f"pin {name} {mterm.getName()} {use} {points[(name, mterm.getName())]} "
                         f"{instances[name]}")
    return [REPORT_HEADER, f"status {status}", *lines, f"end {len(lines)}"]


def main(config_path: str) -> int:
    with open(config_path) as f:
        config = json.load(f)
    tech = Tech()
    for lef in config["lefs"]:
        tech.readLef(lef)
    design = Design(tech)
    must(design, "set_thread_count 1")
    design.readDef(config["def"])
    block = design.getBlock()
    connect_pins(block)
    must(design, f"source {{{config['tracks_tcl']}}}")
    must(design, f"set_routing_layers -signal {config['signal_layers']} -clock {config['clock_layers']}")
    done, message = tcl(design, "pin_access -verbose 1")
    status = "complete" if done else f"stopped {message or 'without a message'}"
    report = config["report"]
    tmp = report + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(report_lines(block, status)) + "\n")
    os.replace(tmp, report)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
