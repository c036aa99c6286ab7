"""Netlist from function: cell spec -> OBDD -> pass-transistor netlist (CDL / SPICE)."""
from .spec import CellSpec, function_expr, load_spec, vectors
from .obdd import apply_unary, build_obdd, build_shared, cell_obdd, reduce_obdd
from .order import OrderChoice, cell_order
from .netlist import Device, Netlist, cell_netlist, write_cdl, write_cdl_library, write_spice

__all__ = [
    "CellSpec", "load_spec", "function_expr", "vectors",
    "build_obdd", "build_shared", "reduce_obdd", "apply_unary", "cell_obdd",
    "OrderChoice", "cell_order",
    "Device", "Netlist", "cell_netlist", "write_cdl", "write_spice",
    "write_cdl_library",
]
