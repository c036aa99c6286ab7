"""Verilog and SDC for the parity block: a balanced tree of explicitly instantiated XOR2 cells.

The XOR2 cells are instantiated by name so synthesis keeps them (abc never sees them); the
registers are plain `always` blocks that synthesis maps to kit flops, so timing is reg-to-reg.
Port names are scalar (d0..d15) so that no escaped bus name reaches the CDL or the GDS labels.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import SpecError


@dataclass(frozen=True)
class Xor2Pins:
    """Pin names of a two-input XOR cell (the kit's sg13g2_xor2_1 uses A, B -> X)."""
    a: str = "A"
    b: str = "B"
    x: str = "X"


def parity_verilog(*, design: str, cell: str, pins: Xor2Pins, n_inputs: int = 16) -> str:
    """Registered n-input parity: d* -> flops -> XOR2 tree -> flop -> y."""
    if n_inputs < 2 or n_inputs & (n_inputs - 1):
        raise SpecError(f"parity block: n_inputs must be a power of two >= 2, got {n_inputs}")
    for name in (design, cell, pins.a, pins.b, pins.x):
        if not name.isidentifier():
            raise SpecError(f"parity block: '{name}' is not a plain Verilog identifier")
    ins = [f"d{i}" for i in range(n_inputs)]
    out = [f"module {design} (clk, {', '.join(ins)}, y);",
           "  input clk;",
           *(f"  input {d};" for d in ins),
           "  output y;",
           "  reg y;",
           *(f"  reg q{i};" for i in range(n_inputs)),
           "  always @(posedge clk) begin",
           *(f"    q{i} <= d{i};" for i in range(n_inputs)),
           "  end"]
    level_nets = [f"q{i}" for i in range(n_inputs)]
    level = 0
    while len(level_nets) > 1:
        nxt = []
        for j in range(0, len(level_nets), 2):
            net = f"p{level}_{j // 2}"
            out.append(f"  wire {net};")
            out.append(f"  {cell} x{level}_{j // 2} (.{pins.a}({level_nets[j]}), "
                       f".{pins.b}({level_nets[j + 1]}), .{pins.x}({net}));")
            nxt.append(net)
        level_nets = nxt
        level += 1
    out += ["  always @(posedge clk) begin",
            f"    y <= {level_nets[0]};",
            "  end",
            "endmodule",
            ""]
    return "\n".join(out)


def parity_sdc(*, period_ns: float, io_delay_ns: float) -> str:
    # `set clk_period` first: the platform reads abc's clock period from that line.
    return "\n".join([
        f"set clk_period {period_ns:.3f}",
        "create_clock -name clk -period $clk_period [get_ports clk]",
        f"set_input_delay {io_delay_ns:.3f} -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
        f"set_output_delay {io_delay_ns:.3f} -clock clk [all_outputs]",
        "set_load 0.010 [all_outputs]",
        "",
    ])
