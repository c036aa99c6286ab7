# leap_mux2_1

LEAP pass-transistor cell, drive 1.

**Function:** `X = (A0&~S)|(A1&S)`

## Pins

In the cell's one pin order: the `.SUBCKT` line of `snippass.cdl` and the Verilog module header
(without the rails) list them so, and LVS checks the CDL against it.

| Pin | Direction | Use | Capacitance (pF) |
|-----|-----------|-----|------------------|
| X | output | signal | - |
| A0 | input | signal | 0.01100 |
| A1 | input | signal | 0.01083 |
| S | input | signal | 0.00544 |
| VDD | inout | power | - |
| VSS | inout | ground | - |

## Size

| | leap_mux2_1 | sg13g2_mux2_1 (kit) |
|---|---|---|
| Transistors | 9 | 12 |
| Width (sites of 0.48 um) | 9 | 10 |
| Width bound (sites; snippass/layout/bound.py) | 9 | - |
| Area (um^2) | 16.3296 | 18.1440 |

## Standby leakage per input vector (pW)

The specification's limit: no vector of ours above the kit cell's worst vector at that corner.

### typ (1.20 V 25 C)

| Vector | leap_mux2_1 | sg13g2_mux2_1 |
|--------|------|------|
| 000 | 197.312 | 212.920 |
| 001 | 219.877 | 244.450 |
| 010 | 233.696 | 206.528 |
| 011 | 184.581 | 260.704 |
| 100 | 162.015 | 229.174 |
| 101 | 256.262 | 238.057 |
| 110 | 127.567 | 225.280 |
| 111 | 150.132 | 256.810 |
| **worst** | 256.262 | 260.704 |

Limit 260.704 pW: **pass**

### slow (1.08 V 125 C)

| Vector | leap_mux2_1 | sg13g2_mux2_1 |
|--------|------|------|
| 000 | 979.092 | 743.280 |
| 001 | 1109.162 | 1011.192 |
| 010 | 1339.666 | 820.594 |
| 011 | 785.936 | 1481.000 |
| 100 | 655.863 | 1213.090 |
| 101 | 1469.740 | 1088.507 |
| 110 | 296.948 | 876.590 |
| 111 | 427.018 | 1144.502 |
| **worst** | 1469.740 | 1481.000 |

Limit 1481.000 pW: **pass**

### fast (1.32 V -40 C)

| Vector | leap_mux2_1 | sg13g2_mux2_1 |
|--------|------|------|
| 000 | 431.375 | 522.367 |
| 001 | 490.703 | 575.747 |
| 010 | 441.233 | 464.670 |
| 011 | 434.865 | 541.591 |
| 100 | 375.538 | 488.211 |
| 101 | 500.561 | 518.049 |
| 110 | 371.602 | 595.568 |
| 111 | 430.929 | 648.953 |
| **worst** | 500.561 | 648.953 |

Limit 648.953 pW: **pass**

## Delay (A0 -> X, typ, input slew 0.1740 ns, load 0.0390 pF)

| | leap_mux2_1 | sg13g2_mux2_1 |
|---|---|---|
| Rise (ns) | 0.3344 | 0.2511 |
| Fall (ns) | 0.3657 | 0.2685 |

## Sign-off

| Check | Status |
|-------|--------|
| DRC (kit deck) | clean (0 items) |
| LVS (kit deck and port check) | match, ports in the declared order |
