"""Netlist from function: cell spec -> OBDD -> pass-transistor netlist (CDL / SPICE)."""
