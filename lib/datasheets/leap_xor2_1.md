# leap_xor2_1

LEAP pass-transistor cell, drive 1.

**Function:** `X = (A^B)`

## Pins

| Pin | Direction | Use | Capacitance (pF) |
|-----|-----------|-----|------------------|
| A | input | signal | 0.00770 |
| B | input | signal | 0.01603 |
| X | output | signal | - |
| VDD | inout | power | - |
| VSS | inout | ground | - |

## Size

| | leap_xor2_1 | sg13g2_xor2_1 (kit) |
|---|---|---|
| Transistors | 9 | 10 |
| Width (sites of 0.48 um) | 11 | 8 |
| Area (um^2) | 19.9584 | 14.5152 |

## Standby leakage per input vector (pW)

Team limit: no vector of ours above the kit cell's worst vector at that corner.

### typ (1.20 V 25 C)

| Vector | leap_xor2_1 | sg13g2_xor2_1 |
|--------|------|------|
| 00 | 137.447 | 185.922 |
| 01 | 169.503 | 164.489 |
| 10 | 169.503 | 164.057 |
| 11 | 161.386 | 185.475 |
| **worst** | 169.503 | 185.922 |

Limit 185.922 pW: **pass**

### slow (1.08 V 125 C)

| Vector | leap_xor2_1 | sg13g2_xor2_1 |
|--------|------|------|
| 00 | 606.609 | 667.584 |
| 01 | 977.436 | 683.281 |
| 10 | 977.295 | 828.883 |
| 11 | 744.414 | 1236.067 |
| **worst** | 977.436 | 1236.067 |

Limit 1236.067 pW: **pass**

### fast (1.32 V -40 C)

| Vector | leap_xor2_1 | sg13g2_xor2_1 |
|--------|------|------|
| 00 | 318.263 | 420.825 |
| 01 | 342.048 | 320.139 |
| 10 | 342.049 | 377.926 |
| 11 | 372.382 | 464.655 |
| **worst** | 372.382 | 464.655 |

Limit 464.655 pW: **pass**

## Delay (A -> X, typ, input slew 0.1740 ns, load 0.0390 pF)

| | leap_xor2_1 | sg13g2_xor2_1 |
|---|---|---|
| Rise (ns) | 0.4739 | 0.3566 |
| Fall (ns) | 0.8661 | 0.2361 |

## Sign-off

| Check | Status |
|-------|--------|
| DRC (kit deck) | clean (0 items) |
| LVS (kit deck) | match |
