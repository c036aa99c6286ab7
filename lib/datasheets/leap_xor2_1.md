# leap_xor2_1

LEAP pass-transistor cell, drive 1.

**Function:** `X = (A^B)`

## Pins

| Pin | Direction | Use | Capacitance (pF) |
|-----|-----------|-----|------------------|
| A | input | signal | 0.01061 |
| B | input | signal | 0.02037 |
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
| 00 | 184.521 | 185.922 |
| 01 | 220.631 | 164.489 |
| 10 | 220.631 | 164.057 |
| 11 | 262.261 | 185.475 |
| **worst** | 262.261 | 185.922 |

Limit 185.922 pW: **MISS** (vector 11 at 262.261 pW)

### slow (1.08 V 125 C)

| Vector | leap_xor2_1 | sg13g2_xor2_1 |
|--------|------|------|
| 00 | 869.970 | 667.584 |
| 01 | 978.566 | 683.281 |
| 10 | 978.312 | 828.883 |
| 11 | 1554.995 | 1236.067 |
| **worst** | 1554.995 | 1236.067 |

Limit 1236.067 pW: **MISS** (vector 11 at 1554.995 pW)

## Delay (A -> X, typ, input slew 0.1740 ns, load 0.0390 pF)

| | leap_xor2_1 | sg13g2_xor2_1 |
|---|---|---|
| Rise (ns) | 0.2640 | 0.3566 |
| Fall (ns) | 1.3322 | 0.2361 |

## Sign-off

| Check | Status |
|-------|--------|
| DRC (kit deck) | clean (0 items) |
| LVS (kit deck) | match |
