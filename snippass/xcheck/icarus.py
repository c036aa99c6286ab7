"""What the committed Verilog model gives at every input vector, run in Icarus."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import kit
from ..errors import StageError
from ..fileio import write_text
from .boolexpr import all_vectors, vector_text


def verilog_truth(verilog: Path, module: str, inputs: tuple[str, ...], outputs: tuple[str, ...],
                  run_dir: Path) -> dict[tuple[int, ...], tuple[str, ...]]:
    """vector -> output values as Icarus prints them ('0', '1', 'x' or 'z')."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns/1ps", "module xcheck_tb;"]
    tb += [f"  reg {p};" for p in inputs] + [f"  wire {o};" for o in outputs]
    tb.append(f"  {module} dut ({', '.join(f'.{p}({p})' for p in inputs + outputs)});")
    tb.append("  initial begin")
    for vec in all_vectors(len(inputs)):
        tb += ["    " + " ".join(f"{p} = 1'b{b};" for p, b in zip(inputs, vec)), "    #10;",
               f'    $display("{vector_text(vec)}{" %b" * len(outputs)}", {", ".join(outputs)});']
    tb += ["    $finish;", "  end", "endmodule"]
    write_text(run_dir / "tb.v", "\n".join(tb) + "\n")
    comp = subprocess.run([kit.tool("iverilog"), "-g2005", "-o", "tb.vvp", "tb.v", str(Path(verilog).resolve())],
                          cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if comp.returncode != 0:
        first = (comp.stderr.strip().splitlines() or ["no message"])[0]
        raise StageError(f"iverilog cannot compile {module} from {verilog}: {first}")
    run = subprocess.run([kit.tool("vvp"), "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise StageError(f"vvp failed on {module} (exit {run.returncode})")
    got = {}
    for line in run.stdout.splitlines():
        parts = line.split()
        if len(parts) == 1 + len(outputs) and set(parts[0]) <= {"0", "1"} and len(parts[0]) == len(inputs):
            got[tuple(int(c) for c in parts[0])] = tuple(parts[1:])
    if set(got) != set(all_vectors(len(inputs))):
        raise StageError(f"Icarus did not report every vector of {module} (see {run_dir})")
    return got
