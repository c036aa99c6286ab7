"""xcheck: an independent bench for every Liberty entry and every reported figure.

It reads the committed views (lib/*.lib, snippass.v, snippass.lef, snippass.cdl, the
datasheets and the README's shipped-cell table), re-simulates every cell's extracted netlist
with its own decks, its own ngspice runner and its own waveform measurement (numpy on
`wrdata` output, no `.meas`), and reports every entry that deviates beyond its tolerance.
From snip-pass it uses only snippass.kit, snippass.errors and snippass.fileio, so a bug in the
characterisation bench cannot pass both.
"""
from ..errors import SnipError


class BadInput(SnipError):
    """A view or netlist xcheck cannot read (printed as one line, exit status 2)."""
