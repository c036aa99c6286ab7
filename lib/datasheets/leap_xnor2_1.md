# leap_xnor2_1

LEAP pass-transistor cell, drive 1.

**Function:** `Y = ~(A^B)`

## Pins

In the cell's one pin order: the `.SUBCKT` line of `snippass.cdl` and the Verilog module header
(without the rails) list them so, and LVS checks the CDL against it.

| Pin | Direction | Use | Capacitance (pF) |
|-----|-----------|-----|------------------|
| Y | output | signal | - |
| A | input | signal | 0.00406 |
| B | input | signal | 0.01187 |
| VDD | inout | power | - |
| VSS | inout | ground | - |

## Size

| | leap_xnor2_1 | sg13g2_xnor2_1 (kit) |
|---|---|---|
| Transistors | 11 | 10 |
| Width (sites of 0.48 um) | 10 | 8 |
| Width bound (sites; snippass/layout/bound.py) | 9 | - |
| Area (um^2) | 18.1440 | 14.5152 |

## Standby leakage per input vector (pW)

The specification's limit: no vector of ours above the kit cell's worst vector at that corner.

### typ (1.20 V 25 C)

| Vector | leap_xnor2_1 | sg13g2_xnor2_1 |
|--------|------|------|
| 00 | 147.315 | 110.984 |
| 01 | 191.992 | 209.861 |
| 10 | 191.992 | 201.525 |
| 11 | 171.254 | 217.155 |
| **worst** | 191.992 | 217.155 |

Limit 217.155 pW: **pass**

### slow (1.08 V 125 C)

| Vector | leap_xnor2_1 | sg13g2_xnor2_1 |
|--------|------|------|
| 00 | 422.852 | 271.973 |
| 01 | 1161.767 | 1055.448 |
| 10 | 1161.615 | 1213.978 |
| 11 | 560.733 | 856.231 |
| **worst** | 1161.767 | 1213.978 |

Limit 1213.978 pW: **pass**

### fast (1.32 V -40 C)

| Vector | leap_xnor2_1 | sg13g2_xnor2_1 |
|--------|------|------|
| 00 | 378.522 | 248.833 |
| 01 | 336.354 | 430.740 |
| 10 | 336.354 | 458.037 |
| 11 | 432.641 | 575.152 |
| **worst** | 432.641 | 575.152 |

Limit 575.152 pW: **pass**

## Delay (A -> Y, typ, input slew 0.1740 ns, load 0.0390 pF)

| | leap_xnor2_1 | sg13g2_xnor2_1 |
|---|---|---|
| Rise (ns) | 0.5628 | 0.3374 |
| Fall (ns) | 0.3463 | 0.2802 |

## Sign-off

| Check | Status |
|-------|--------|
| DRC (kit deck) | clean (0 items) |
| LVS (kit deck and port check) | match, ports in the declared order |
