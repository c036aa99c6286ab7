# Sizing: the design each cell is built with (schematic level)

The goal (issue 6): every input vector's standby power (every source, inputs included) below the
kit counterpart's worst vector at typ (mos_tt 1.20 V 25 C) and at slow (mos_ss 1.08 V 125 C);
the function right and every restored tree root at a rail at both corners; then the smallest
worst-arc delay at the datasheet point (input slew 0.174 ns, load 0.039 pF: the slowest edge
over every sensitised arc), at typ. The chosen designs are `CELL_DESIGNS` in
`snippass/logic/sizes.py`; `docs/logic.md` has each cell's figures beside the kit's.

Scan: `python -m snippass.sizing_study CELL` (run folders in `build/sizing/<cell>/`). A design is
one option per group of the grid in `snippass/sizing_study.py` (`GRIDS`): LEAP both regenerators
(inverter: 162 designs; buffer: 432), CPL 144. Step 1, every design: DC standby power per vector
and the stall check at typ and slow; step 2, designs within the leakage limit: every arc at the
datasheet point at typ; step 3, the five fastest: function at typ and slow and arcs at slow, the
first that passes all is the choice. Limits: W >= 0.30 um, NMOS W <= 0.74, PMOS W <= 1.12 (one
finger in the row), 0.13 <= L <= 0.20.

## Chosen per cell

Each row is the chosen design of its cell's scan below (`python -m snippass.sizing_study CELL`,
commit 470bf15, 8 cores): leakage and arc are its row and the kit's, the ratio is ours over the
kit's arc, and the best inverter design is the inverter row of the same scan. The leakage and
arc figures equal the rows of docs/logic.md at commit 54d201f (its regeneration, which CI checks).

| cell | regenerator | worst leakage typ / slow (pW), ours / kit | worst arc typ (ns), ours / kit | why |
|---|---|---|---|---|
| `leap_xor2_1` | buffer | 177.1 / 185.9, 994.8 / 1236.1 | 0.488 / 0.352 (1.39x) | the best inverter design (the issue-2 sizes) is 0.669 ns |
| `leap_xnor2_1` | buffer | 192.0 / 217.2, 1161.8 / 1214.0 | 0.440 / 0.328 (1.34x) | best inverter design 0.683 ns |
| `leap_mux2_1` | buffer | 256.3 / 260.7, 1469.7 / 1481.0 | 0.401 / 0.292 (1.37x) | best inverter design 0.658 ns; the buffer's tree carries the function, so its leaves are followers A0, A1 and only S needs an input inverter (9 transistors, kit 12) |
| `leap_maj3_1` | buffer | 169.1 / 169.4, 850.6 / 1039.7 | 0.655 / 0.253 (2.59x, gap) | best inverter design 1.123 ns; only 29 of 594 designs stay under `sg13g2_a21o_1`'s 169.4 pW |
| `leap_fg_1` | buffer | 448.8 / 475.2, 2414.3 / 2635.0 | 0.535 / 0.337 (1.59x) | best inverter design 0.910 ns |
| `cpl_xor2_1` | cross | 148.3 / 185.9, 822.3 / 1236.1 | 0.328 / 0.352 (0.93x) | minimum pass devices and pull-ups, widest one-finger output inverter |
| `cpl_fa_1` | cross | 374.9 / 718.4, 1772.8 / 3806.3 | 0.375 / 0.432 (0.87x) | as cpl_xor2_1, with 0.74 um input inverters (each drives many leaves) |

The kit counterpart of `cpl_fa_1` and `leap_fg_1` is what Yosys/abc maps the function to with
the flow's abc script (full adder: `sg13g2_a21oi_1` + 2 x `sg13g2_nor2_1` + 2 x
`sg13g2_xnor2_1`, 34 transistors), simulated as one circuit; `leap_maj3_1`'s is `sg13g2_a21o_1`.

## The two known options, measured

- **CPL, 12-transistor XOR2 as first benched** (single output inverter, pass 0.50/0.13,
  cross-coupled PMOS 0.30/0.13, output inverter 0.60/0.60 um W, input inverters 0.30): on our
  bench 154.5 pW typ / 726.3 pW slow worst vector (kit 185.9 / 1236.1) and worst arc 0.391 ns
  against the kit's 0.352 ns (1.11x): the figures the issue quotes, measured on the schematic
  bench before commit 470bf15, which brought them (8 cores; the command line is not recorded:
  the design is `cro_min_pa50_pu30_o60_60` of the `cpl_xor2_1` scan below, whose table does
  not show it). The scan's winner trades a
  little slow leakage (822.3 pW, still under the kit's 1236.1) for a wider output PMOS (1.00 um)
  and minimum pass devices (0.30 um: less junction on the rails): 0.328 ns, faster than the kit.
- **LEAP with a buffered output** (the tree carries the function, a skewed first inverter with the
  feedback PMOS on it, a second inverter drives the pin) against today's regenerator (the tree
  carries the complement, one inverter drives the pin and the keeper): the buffer wins every
  LEAP cell, by 27-42 % on the worst arc at the same leakage limit (each LEAP scan below: its
  winner against its inverter row; commit 470bf15, 8 cores). The first inverter only sees
  its own input, the keeper and the second inverter, so its trip point can sit low (NMOS 0.50-0.74
  um, L 0.17: lower Vth in this kit) without a PMOS fighting a heavy load; the degraded root is
  restored one stage earlier; the second inverter is sized for the load alone.

Grid edges: the winners of cpl_xor2_1, cpl_fa_1 and three LEAP cells take the widest output
inverter of the grid (PMOS 1.00 um, next to the 1.12 um one-finger limit); cpl_fa_1 takes the
widest input inverters (0.74 um, the NMOS limit). Beyond that is two fingers, which is a drive-2
cell, not drive 1.

## What sizing cannot close

- `leap_maj3_1` against `sg13g2_a21o_1`: the worst arc (B rising with A=1, C=0: the root rises
  through two NMOS in series to VDD-Vth) stays at 2.6x typ / 3.0x slow, and the leakage limit
  leaves 29 designs (the `leap_maj3_1` scan below: `python -m snippass.sizing_study leap_maj3_1`,
  commit 470bf15, 8 cores). Gap rows `schematic/delay/leap_maj3_1/typ` and `/slow`.
- At commit a237778 (`make`, 8 cores: its `lib/datasheets/leap_xor2_1.md`) the drawn
  `leap_xor2_1` was the buffered design, placed by CP-SAT and routed by z3 (issue 17):
  extracted, A->X at the datasheet point 0.62 ns rise / 0.44 ns fall (typ), 1.75x / 1.88x the
  kit's, within the 2x limit; the issue-2 inverter design's fall was 0.87 ns (3.7x; the datasheet
  of commit 30bfeaf, `python -m snippass.build leap_xor2_1`, 8 cores). Its width then (11 sites
  against a bound of 9) was gap row `width/leap_xor2_1`, and `leap_xnor2_1` was not drawn: no
  placement of its buffered design routed up to 14 sites. Both are drawn since (commits 17bd89c,
  a1dc93b, 54d201f); their widths are the README's width table and their delays the datasheets
  in `lib/datasheets/` (written by `make`, re-simulated by `make xcheck`).

## The scans (top five within the limits, and the best design of the other regenerator)

Each section is the stdout of `python -m snippass.sizing_study CELL` as committed with commit
470bf15 (8 cores). `snippass/sizing_study.py` and the bench have changed since (commits 4a37dc6,
d011872, 7394ad6); the scans have not been rerun.

### leap_xor2_1

Output of `python -m snippass.sizing_study leap_xor2_1`, commit 470bf15, 8 cores:
leap_xor2_1: 594 designs, 199 within the leakage limit (kit sg13g2_xor2_1: worst vector 185.9 pW typ / 1236.1 pW slow; worst arc 0.352 ns typ / 0.526 ns slow)

| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |
|---|---|---|---|---|
| buf_min_rn50L17_rp30_o50_80_pa74_kL20 | 177.1 / 994.8 | 0.488 (B->X (A=1) rise) | 0.793 (B->X (A=1) rise) | ok/ok |
| buf_min_rn74L17_rp30_o50_80_pa50_kL13 | 183.8 / 1098.8 | 0.489 (B->X (A=1) fall) | 0.791 (B->X (A=1) fall) | ok/ok |
| buf_min_rn74L17_rp30_o50_80_pa50_kL20 | 173.9 / 1091.1 | 0.489 (A->X (B=0) rise) | 0.784 (B->X (A=1) rise) | ok/ok |
| buf_min_rn50L17_rp30_o60_100_pa50_kL13 | 181.8 / 1033.3 | 0.489 (A->X (B=0) rise) | 0.808 (B->X (A=1) rise) | ok/ok |
| buf_min_rn74L17_rp30_o30_60_pa74_kL20 | 174.7 / 1056.8 | 0.494 (B->X (A=1) rise) | 0.786 (B->X (A=1) rise) | ok/ok |
| inv_min_on74L17_op40_pa74L17_kL20 | 169.5 / 977.3 | 0.669 (A->X (B=1) fall) | - | -/- |

chosen: buf_min_rn50L17_rp30_o50_80_pa74_kL20
sizes: in_inv_n 0.30/0.13, in_inv_p 0.30/0.13, keeper 0.30/0.20, out_inv_n 0.50/0.13, out_inv_p 0.80/0.13, pass 0.74/0.13, regen_inv_n 0.50/0.17, regen_inv_p 0.30/0.13

### leap_xnor2_1

Output of `python -m snippass.sizing_study leap_xnor2_1`, commit 470bf15, 8 cores:
leap_xnor2_1: 594 designs, 387 within the leakage limit (kit sg13g2_xnor2_1: worst vector 217.2 pW typ / 1214.0 pW slow; worst arc 0.328 ns typ / 0.489 ns slow)

| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |
|---|---|---|---|---|
| buf_min_rn74L17_rp30_o60_100_pa74_kL20 | 192.0 / 1161.8 | 0.440 (A->Y (B=0) rise) | 0.704 (A->Y (B=0) rise) | ok/ok |
| buf_in50_rn74L17_rp30_o50_80_pa74_kL20 | 209.7 / 1213.8 | 0.455 (A->Y (B=1) rise) | 0.718 (A->Y (B=0) rise) | ok/ok |
| buf_min_rn50L17_rp30_o50_80_pa74L17_kL20 | 209.5 / 1165.5 | 0.455 (A->Y (B=0) rise) | 0.722 (A->Y (B=0) rise) | ok/ok |
| buf_min_rn74L17_rp30_o60_100_pa74_kL13 | 201.9 / 1169.5 | 0.458 (B->Y (A=0) fall) | 0.739 (A->Y (B=1) fall) | ok/ok |
| buf_min_rn50L17_rp30_o60_100_pa74_kL13 | 187.5 / 1018.9 | 0.458 (A->Y (B=0) rise) | 0.750 (A->Y (B=0) rise) | ok/ok |
| inv_min_on74L17_op40_pa74L17_kL20 | 181.5 / 1046.2 | 0.683 (B->Y (A=1) fall) | - | -/- |

chosen: buf_min_rn74L17_rp30_o60_100_pa74_kL20
sizes: in_inv_n 0.30/0.13, in_inv_p 0.30/0.13, keeper 0.30/0.20, out_inv_n 0.60/0.13, out_inv_p 1.00/0.13, pass 0.74/0.13, regen_inv_n 0.74/0.17, regen_inv_p 0.30/0.13

### leap_mux2_1

Output of `python -m snippass.sizing_study leap_mux2_1`, commit 470bf15, 8 cores:
leap_mux2_1: 594 designs, 555 within the leakage limit (kit sg13g2_mux2_1: worst vector 260.7 pW typ / 1481.0 pW slow; worst arc 0.292 ns typ / 0.442 ns slow)

| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |
|---|---|---|---|---|
| buf_in50_rn74L17_rp30_o60_100_pa74L17_kL13 | 256.3 / 1469.7 | 0.401 (S->X (A0=0,A1=1) rise) | 0.622 (S->X (A0=1,A1=0) rise) | ok/ok |
| buf_min_rn74L17_rp30_o60_100_pa74L17_kL13 | 235.9 / 1370.6 | 0.404 (S->X (A0=0,A1=1) rise) | 0.633 (S->X (A0=1,A1=0) rise) | ok/ok |
| buf_in50_rn74L17_rp30L20_o60_100_pa74L17_kL13 | 257.9 / 1470.2 | 0.406 (S->X (A0=0,A1=1) rise) | 0.634 (S->X (A0=1,A1=0) rise) | ok/ok |
| buf_in50_rn74L17_rp30_o60_100_pa74L17_kL20 | 246.3 / 1462.0 | 0.409 (S->X (A0=0,A1=1) rise) | 0.632 (S->X (A0=1,A1=0) rise) | ok/ok |
| buf_min_rn74L17_rp30L20_o60_100_pa74L17_kL13 | 237.5 / 1371.0 | 0.409 (S->X (A0=0,A1=1) rise) | 0.645 (S->X (A0=1,A1=0) rise) | ok/ok |
| inv_in50_on74L17_op30_pa74L17_kL20 | 240.3 / 1320.5 | 0.658 (S->X (A0=1,A1=0) fall) | - | -/- |

chosen: buf_in50_rn74L17_rp30_o60_100_pa74L17_kL13
sizes: in_inv_n 0.50/0.13, in_inv_p 0.50/0.13, keeper 0.30/0.13, out_inv_n 0.60/0.13, out_inv_p 1.00/0.13, pass 0.74/0.17, regen_inv_n 0.74/0.17, regen_inv_p 0.30/0.13

### leap_maj3_1

Output of `python -m snippass.sizing_study leap_maj3_1`, commit 470bf15, 8 cores:
leap_maj3_1: 594 designs, 29 within the leakage limit (kit sg13g2_a21o_1: worst vector 169.4 pW typ / 1039.7 pW slow; worst arc 0.253 ns typ / 0.375 ns slow)

| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |
|---|---|---|---|---|
| buf_min_rn50L17_rp30_o30_60_pa50_kL13 | 169.1 / 850.6 | 0.655 (B->X (A=1,C=0) rise) | 1.112 (B->X (A=1,C=0) rise) | ok/ok |
| buf_min_rn50L17_rp30_o30_60_pa50_kL20 | 159.2 / 842.9 | 0.672 (B->X (A=1,C=0) rise) | 1.133 (B->X (A=1,C=0) rise) | ok/ok |
| buf_min_rn50L17_rp30L20_o30_60_pa50_kL20 | 160.8 / 843.3 | 0.680 (B->X (A=1,C=0) rise) | 1.165 (B->X (A=1,C=0) rise) | ok/ok |
| buf_min_rn74L17_rp30_o30_40_pa50_kL20 | 167.2 / 900.6 | 0.729 (B->X (A=1,C=0) rise) | 1.199 (B->X (A=1,C=0) rise) | ok/ok |
| buf_min_rn74L17_rp30L20_o30_40_pa50_kL20 | 164.8 / 901.0 | 0.734 (B->X (A=1,C=0) rise) | 1.221 (B->X (A=1,C=0) rise) | ok/ok |
| inv_min_on74L17_op30_pa50_kL20 | 168.3 / 864.0 | 1.123 (B->X (A=1,C=0) fall) | - | -/- |

chosen: buf_min_rn50L17_rp30_o30_60_pa50_kL13
sizes: in_inv_n 0.30/0.13, in_inv_p 0.30/0.13, keeper 0.30/0.13, out_inv_n 0.30/0.13, out_inv_p 0.60/0.13, pass 0.50/0.13, regen_inv_n 0.50/0.17, regen_inv_p 0.30/0.13

### leap_fg_1

Output of `python -m snippass.sizing_study leap_fg_1`, commit 470bf15, 8 cores:
leap_fg_1: 594 designs, 509 within the leakage limit (kit sg13g2_a21oi_1 x1 + sg13g2_inv_1 x1 + sg13g2_mux2_1 x1: worst vector 475.2 pW typ / 2635.0 pW slow; worst arc 0.337 ns typ / 0.511 ns slow)

| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |
|---|---|---|---|---|
| buf_in50_rn74L17_rp30_o60_100_pa74_kL13 | 448.8 / 2414.3 | 0.535 (X1->G (X2=0,X3=1) rise) | 0.892 (X2->G (X1=1,X3=1) rise) | ok/ok |
| buf_in50_rn74L17_rp30L20_o60_100_pa74_kL13 | 452.1 / 2415.1 | 0.541 (X1->G (X2=0,X3=1) rise) | 0.911 (X2->G (X1=1,X3=1) rise) | ok/ok |
| buf_min_rn74L17_rp30_o50_80_pa74L17_kL20 | 452.7 / 2243.2 | 0.546 (X2->G (X1=1,X3=1) rise) | 0.881 (X2->G (X1=1,X3=1) rise) | ok/ok |
| buf_in50_rn74L17_rp30_o60_100_pa74_kL20 | 428.9 / 2398.8 | 0.548 (X1->G (X2=0,X3=1) rise) | 0.909 (X2->G (X1=1,X3=1) rise) | ok/ok |
| buf_in50_rn74L17_rp30_o30_60_pa74L17_kL20 | 469.5 / 2302.1 | 0.549 (X1->G (X2=0,X3=1) rise) | 0.886 (X2->G (X1=1,X3=1) rise) | ok/ok |
| inv_in50_on74L17_op30_pa74L17_kL13 | 446.6 / 2176.7 | 0.910 (X1->G (X2=0,X3=1) fall) | - | -/- |

chosen: buf_in50_rn74L17_rp30_o60_100_pa74_kL13
sizes: in_inv_n 0.50/0.13, in_inv_p 0.50/0.13, keeper 0.30/0.13, out_inv_n 0.60/0.13, out_inv_p 1.00/0.13, pass 0.74/0.13, regen_inv_n 0.74/0.17, regen_inv_p 0.30/0.13

### cpl_xor2_1

Output of `python -m snippass.sizing_study cpl_xor2_1`, commit 470bf15, 8 cores:
cpl_xor2_1: 144 designs, 45 within the leakage limit (kit sg13g2_xor2_1: worst vector 185.9 pW typ / 1236.1 pW slow; worst arc 0.352 ns typ / 0.526 ns slow)

| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |
|---|---|---|---|---|
| cro_min_pa30_pu30_o50_100 | 148.3 / 822.3 | 0.328 (A->X (B=1) fall) | 0.500 (A->X (B=0) fall) | ok/ok |
| cro_min_pa50_pu50_o50_100 | 184.0 / 996.5 | 0.331 (A->X (B=1) rise) | 0.496 (A->X (B=0) fall) | ok/ok |
| cro_min_pa50_pu30_o50_100 | 167.5 / 897.4 | 0.335 (A->X (B=0) fall) | 0.511 (A->X (B=0) fall) | ok/ok |
| cro_min_pa30_pu50_o50_100 | 164.8 / 921.4 | 0.339 (A->X (B=1) fall) | 0.505 (A->X (B=1) rise) | ok/ok |
| cro_in50_pa30_pu30L20_o50_100 | 180.7 / 1013.4 | 0.344 (A->X (B=1) fall) | 0.521 (A->X (B=0) fall) | ok/ok |

chosen: cro_min_pa30_pu30_o50_100
sizes: in_inv_n 0.30/0.13, in_inv_p 0.30/0.13, out_inv_n 0.50/0.13, out_inv_p 1.00/0.13, pass 0.30/0.13, pullup 0.30/0.13

### cpl_fa_1

Output of `python -m snippass.sizing_study cpl_fa_1`, commit 470bf15, 8 cores:
cpl_fa_1: 144 designs, 144 within the leakage limit (kit sg13g2_a21oi_1 x1 + sg13g2_nor2_1 x2 + sg13g2_xnor2_1 x2: worst vector 718.4 pW typ / 3806.3 pW slow; worst arc 0.432 ns typ / 0.650 ns slow)

| design | leak typ / slow worst (pW) | worst arc typ (ns) | worst arc slow (ns) | func typ/slow |
|---|---|---|---|---|
| cro_in74_pa30_pu30_o50_100 | 374.9 / 1772.8 | 0.375 (B->S (A=1,CI=1) fall) | 0.582 (B->S (A=1,CI=1) fall) | ok/ok |
| cro_in74_pa50_pu30_o50_100 | 457.5 / 2059.7 | 0.380 (B->S (A=1,CI=1) fall) | 0.582 (B->S (A=1,CI=1) fall) | ok/ok |
| cro_in74_pa50_pu50_o50_100 | 490.6 / 2257.8 | 0.381 (B->S (A=1,CI=1) fall) | 0.582 (B->S (A=1,CI=1) fall) | ok/ok |
| cro_in74_pa50L17_pu50_o50_100 | 662.7 / 3315.5 | 0.385 (B->S (A=1,CI=1) fall) | 0.590 (B->S (A=1,CI=1) fall) | ok/ok |
| cro_in74_pa50L17_pu30_o50_100 | 629.6 / 3117.4 | 0.386 (B->S (A=1,CI=1) fall) | 0.591 (B->S (A=1,CI=1) fall) | ok/ok |

chosen: cro_in74_pa30_pu30_o50_100
sizes: in_inv_n 0.74/0.13, in_inv_p 0.74/0.13, out_inv_n 0.50/0.13, out_inv_p 1.00/0.13, pass 0.30/0.13, pullup 0.30/0.13

## Earlier findings (leap_xor2_1, issue 2: extracted layout, inverter regenerator)

Runs: the schematic figures are the bench `python -m snippass.logic.sizing_study` (a module since
replaced by `snippass/sizing_study.py`) of commit 30bfeaf, 6 ngspice jobs under `taskset -c 0-5`
(6 cores); the extracted ones `python -m snippass.build leap_xor2_1` of commit 30bfeaf, 8 cores;
the two-finger layout was built and extracted before commit b9209a4 (8 cores; the command line
is not recorded).

- In this kit a longer L raises NMOS leakage (halo: lower Vth) and lowers PMOS leakage; an NMOS
  with L 0.17 drives more at low gate voltage, which the degraded root needs.
- Minimum input inverters took the worst vector from 262 to 148 pW (typ): their PMOS dominates.
- A keeper of W >= 0.5 um (L 0.13) made the DC state of vectors 01/10 wrong (the keeper beats
  the tree through a 0.30 um input inverter); a stronger keeper never sped up the fall.
- Two output NMOS fingers, laid out with the gate-matrix placer, lengthened the pass node and
  its Metal2 row, and extraction then added 0.37 ns to the fall instead of 0.2: the root's
  wiring costs as much delay as sizing gains, so the solver layout must keep tree roots short.
- Extraction added 0.05 ns to the rise and 0.2 ns to the fall at the datasheet point; standby
  leakage was within 0.1 % of the schematic.
