# leap_xor2_1

LEAP pass-transistor cell, drive 1.

**Function:** `X = (A^B)`

## Pins

In the cell's one pin order: the `.SUBCKT` line of `snippass.cdl` and the Verilog module header
(without the rails) list them so, and LVS checks the CDL against it.

| Pin | Direction | Use | Capacitance (pF) |
|-----|-----------|-----|------------------|
| X | output | signal | - |
| A | input | signal | 0.00474 |
| B | input | signal | 0.01094 |
| VDD | inout | power | - |
| VSS | inout | ground | - |

## Size

| | leap_xor2_1 | sg13g2_xor2_1 (kit) |
|---|---|---|
| Transistors | 11 | 10 |
| Width (sites of 0.48 um) | 10 | 8 |
| Width bound (sites; snippass/layout/bound.py) | 9 | - |
| Area (um^2) | 18.1440 | 14.5152 |

## Standby leakage per input vector (pW)

The specification's limit: no vector of ours above the kit cell's worst vector at that corner.

### typ (1.20 V 25 C)

| Vector | leap_xor2_1 | sg13g2_xor2_1 |
|--------|------|------|
| 00 | 153.174 | 185.922 |
| 01 | 133.488 | 164.489 |
| 10 | 133.488 | 164.057 |
| 11 | 177.113 | 185.475 |
| **worst** | 177.113 | 185.922 |

Limit 185.922 pW: **pass**

### slow (1.08 V 125 C)

| Vector | leap_xor2_1 | sg13g2_xor2_1 |
|--------|------|------|
| 00 | 856.942 | 667.584 |
| 01 | 466.054 | 683.281 |
| 10 | 465.910 | 828.883 |
| 11 | 994.828 | 1236.067 |
| **worst** | 994.828 | 1236.067 |

Limit 1236.067 pW: **pass**

### fast (1.32 V -40 C)

| Vector | leap_xor2_1 | sg13g2_xor2_1 |
|--------|------|------|
| 00 | 280.832 | 420.825 |
| 01 | 301.693 | 320.139 |
| 10 | 301.693 | 377.926 |
| 11 | 334.951 | 464.655 |
| **worst** | 334.951 | 464.655 |

Limit 464.655 pW: **pass**

## Delay (A -> X, typ, input slew 0.1740 ns, load 0.0390 pF)

| | leap_xor2_1 | sg13g2_xor2_1 |
|---|---|---|
| Rise (ns) | 0.5920 | 0.3566 |
| Fall (ns) | 0.4210 | 0.2361 |

## Sign-off

| Check | Status |
|-------|--------|
| DRC (kit deck) | clean (0 items) |
| LVS (kit deck and port check) | match, ports in the declared order |
