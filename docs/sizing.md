# Sizing of leap_xor2_1 (LEAP XOR2, drive 1)

Circuit: input inverters make A_n, B_n; NMOS tree n0 = A ? B : B_n (XNOR); output inverter
X = !n0; keeper PMOS (gate X) from VDD to n0. Roles in `snippass/logic/netlist.py`:
`in_inv_n`, `in_inv_p` (input inverters), `out_inv_n`, `out_inv_p` (output inverter), `pass`,
`keeper`. Limits: W >= 0.30 um (contact), 0.01 um grid, NMOS W <= 0.74, PMOS W <= 1.12 (row
height), 0.13 <= L <= 0.20.

Bench (schematic, `python -m snippass.logic.sizing_study`, 6 ngspice jobs via `taskset -c 0-5`):
worst-vector standby power (leakage.standby, total power incl. inputs), stall_check on n0
(margin 0.05 V), settled_outputs with 4x inv_1 load, A->X (B=0) at 0.174 ns / 0.039 pF (the
datasheet point), and the 4x4 delay tables (liberty.characterise) divided point by point by
the kit cell's tables from the same bench. Kit sg13g2_xor2_1: worst leakage 185.9 pW typ /
1236.1 pW slow; A->X rise/fall 0.352/0.231 ns (typ), 0.526/0.347 ns (slow).

## Candidates kept for the full comparison (schematic)

Sizes are W/L in um in the order in_n, in_p, out_n, out_p, pass, keeper. "Worst delay / kit"
is the largest ratio over every cell_rise/cell_fall entry of every arc, with where it occurs.

| candidate | sizes | leak typ worst (pW) | leak slow worst (pW) | stall | func typ/slow | A->X rise/fall typ (ns) | worst delay / kit typ | worst delay / kit slow |
|---|---|---|---|---|---|---|---|---|
| kit sg13g2_xor2_1 | - | 185.9 | 1236.1 | - | - | 0.352/0.231 | 1 | 1 |
| orig | 0.74/0.13, 1.12/0.13, 0.74/0.13, 1.12/0.13, 0.74/0.13, 0.30/0.13 | 262.3 | 1555.1 | clean | ok/ok | 0.230/0.998 | 6.92 (A(B=1) cell_fall slew 2.5074 load 0.001: 2.018/0.292) | 8.43 (B(A=1) cell_fall slew 0.0186 load 0.001: 0.494/0.059) |
| in_min | 0.30/0.13, 0.30/0.13, 0.74/0.13, 1.12/0.13, 0.74/0.13, 0.30/0.13 | 147.9 | 819.2 | clean | ok/ok | 0.229/1.025 | 6.92 (A(B=1) cell_fall slew 2.5074 load 0.001: 2.018/0.292) | 8.42 (B(A=1) cell_fall slew 0.0186 load 0.001: 0.494/0.059) |
| skew_p50 | 0.30/0.13, 0.30/0.13, 0.74/0.13, 0.50/0.13, 0.74/0.13, 0.30/0.13 | 121.0 | 552.0 | clean | ok/ok | 0.373/0.901 | 6.17 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.801/0.292) | 5.65 (B(A=0) cell_fall slew 0.0186 load 0.039: 1.552/0.275) |
| nL17_pL15_p50 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 0.50/0.13, 0.74/0.15, 0.30/0.13 | 157.6 | 847.6 | clean | ok/ok | 0.374/0.720 | 5.73 (B(A=1) cell_rise slew 2.5074 load 0.001: 1.027/0.179) | 4.31 (A(B=0) cell_fall slew 0.0186 load 0.108: 2.305/0.535) |
| nL15_pL17_p50 | 0.30/0.13, 0.30/0.13, 0.74/0.15, 0.50/0.13, 0.74/0.17, 0.30/0.13 | 171.5 | 850.6 | clean | ok/ok | 0.371/0.716 | 5.51 (B(A=1) cell_rise slew 2.5074 load 0.001: 0.988/0.179) | 4.20 (A(B=0) cell_fall slew 0.0186 load 0.108: 2.246/0.535) |
| nL17_pL17_p40 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 0.40/0.13, 0.74/0.17, 0.30/0.13 | 179.5 | 985.1 | clean | ok/ok | 0.440/0.666 | 5.71 (B(A=1) cell_rise slew 2.5074 load 0.001: 1.024/0.179) | 4.10 (A(B=1) cell_rise slew 0.0186 load 0.001: 0.341/0.083) |
| nL20_pL15_p40 | 0.30/0.13, 0.30/0.13, 0.74/0.20, 0.40/0.13, 0.74/0.15, 0.30/0.13 | 173.5 | 1087.5 | clean | ok/ok | 0.443/0.676 | 5.93 (B(A=1) cell_rise slew 2.5074 load 0.001: 1.063/0.179) | 4.27 (A(B=1) cell_rise slew 0.0186 load 0.001: 0.356/0.083) |
| in40_nL17_pL17_p40 | 0.40/0.13, 0.40/0.13, 0.74/0.17, 0.40/0.13, 0.74/0.17, 0.30/0.13 | 195.0 | 1054.0 | clean | ok/ok | 0.440/0.660 | 5.71 (B(A=1) cell_rise slew 2.5074 load 0.001: 1.024/0.179) | 4.09 (B(A=1) cell_rise slew 2.5074 load 0.001: 1.186/0.290) |
| nL17_pL15_p30 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 0.30/0.13, 0.74/0.15, 0.30/0.13 | 153.4 | 846.4 | clean | ok/ok | 0.547/0.694 | 6.05 (B(A=1) cell_rise slew 2.5074 load 0.001: 1.085/0.179) | 4.41 (A(B=1) cell_rise slew 0.0186 load 0.001: 0.367/0.083) |
| nL17_pL15_p74 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 0.74/0.13, 0.74/0.15, 0.30/0.13 | 166.5 | 849.1 | clean | ok/ok | 0.288/0.751 | 5.93 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.729/0.292) | 4.61 (B(A=0) cell_fall slew 0.0186 load 0.108: 2.411/0.523) |
| nL17_pL15_p112 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 1.12/0.13, 0.74/0.15, 0.30/0.13 | 182.1 | 923.7 | clean | ok/ok | 0.230/0.802 | 6.35 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.853/0.292) | 5.59 (B(A=1) cell_fall slew 0.0186 load 0.001: 0.328/0.059) |
| nL17_pL15_p50_kL20 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 0.50/0.13, 0.74/0.15, 0.30/0.20 | 156.9 | 839.9 | clean | ok/ok | 0.359/0.722 | 5.58 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.628/0.292) | 4.30 (B(A=0) cell_fall slew 0.0186 load 0.108: 2.245/0.523) |
| nL15_pL17_p50_kL20 | 0.30/0.13, 0.30/0.13, 0.74/0.15, 0.50/0.13, 0.74/0.17, 0.30/0.20 | 161.5 | 842.9 | clean | ok/ok | 0.356/0.718 | 5.53 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.613/0.292) | 4.19 (B(A=0) cell_fall slew 0.0186 load 0.108: 2.190/0.523) |
| nL17_pL17_p40_kL20 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 0.40/0.13, 0.74/0.17, 0.30/0.20 | 169.5 | 977.3 | clean | ok/ok | 0.422/0.669 | 5.18 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.510/0.292) | 3.82 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.657/0.433) |
| nL17_pL17_p50_kL20 | 0.30/0.13, 0.30/0.13, 0.74/0.17, 0.50/0.13, 0.74/0.17, 0.30/0.20 | 171.6 | 977.9 | clean | ok/ok | 0.358/0.680 | 5.37 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.565/0.292) | 3.97 (B(A=0) cell_fall slew 0.0186 load 0.108: 2.076/0.523) |
| nL15_pL17_p40_kL20 | 0.30/0.13, 0.30/0.13, 0.74/0.15, 0.40/0.13, 0.74/0.17, 0.30/0.20 | 159.4 | 842.3 | clean | ok/ok | 0.421/0.706 | 5.35 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.560/0.292) | 3.96 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.715/0.433) |
| p74 | 0.30/0.13, 0.30/0.13, 0.74/0.13, 0.74/0.13, 0.74/0.13, 0.30/0.13 | 132.2 | 659.1 | clean | ok/ok | 0.287/0.948 | 6.52 (A(B=1) cell_fall slew 2.5074 load 0.001: 1.901/0.292) | 6.49 (B(A=1) cell_fall slew 0.0186 load 0.001: 0.380/0.059) |

Chosen: **nL17_pL17_p40_kL20** (now `SIZES[("leap", 1)]`).

## Scans that led there (schematic, worst vector, A->X (B=0) point)

Single-role changes from the original sizes (typ/slow worst leakage pW; typ rise/fall ns):

| change | leak typ | leak slow | rise/fall typ |
|---|---|---|---|
| none (orig) | 262.3 | 1555.1 | 0.230/0.998 |
| input inverters 0.30/0.30 | 147.9 | 819.2 | 0.229/1.025 |
| input inverter PMOS 0.50 | 208.6 | 1020.9 | 0.230/1.021 |
| output PMOS 0.60 | 240.3 | 1333.5 | 0.329/0.894 |
| output PMOS 0.30 | 223.0 | 1190.2 | 0.545/0.838 |
| pass W 0.50 | 254.6 | 1502.1 | 0.258/1.147 |
| keeper W 0.60 | 268.5 | 1556.9 | 0.267/1.000 |
| keeper L 0.20 | 263.9 | 1555.6 | 0.219/1.003 |
| every device L 0.20 | 385.9 | 2333.0 | 0.302/0.693 |

With 0.30/0.30 input inverters, L of the output NMOS and the pass NMOS scanned over
0.13/0.15/0.17/0.20 and the output PMOS width over 0.30/0.40/0.50/0.65 (64 points, keeper
0.30/0.13): the typ fall at the datasheet point falls from 0.86-0.93 ns (both L 0.13) to
0.61-0.65 ns (both L 0.20), but leakage rises with NMOS L (both L 0.20: 238-248 pW typ,
1471 pW slow). Every point inside the leakage limits has a typ fall of 0.655 ns or more.

Keeper strength: with 0.30 um input inverters a keeper of W >= 0.5 (L 0.13) or 0.74-1.12
made the DC solution of vector 01 or 10 (n0 should be 0) land in the wrong state (n0 high,
~100 uW: the keeper beats B_n's 0.30 um NMOS in series with the pass device), and a stronger
keeper never sped up the fall (it only helps once X is already below ~0.8 V). So the keeper stays
minimum width, and L 0.20 makes it weaker still (faster rise, lower leakage); stall_check is
still clean at typ and slow.

## Findings

- **Leakage** is mostly the two input inverters (their PMOS at 1.12 um); minimum-size input
  inverters take the worst vector from 262 to 148 pW (typ). In this kit a longer L *raises* NMOS
  leakage (halo/reverse short-channel: lower Vth) and lowers PMOS leakage.
- **Slow edge** (n0 rising to VDD-Vth through the tree): X is pulled down by an NMOS whose gate
  sits at ~0.7 V until the keeper closes the loop. Fixes that count: longer L on the output
  NMOS and the pass NMOS (lower Vth: the root rises higher and the NMOS drives more at low Vgs)
  and a narrower output PMOS (less fight, lower trip point). The input inverters and keeper
  have almost no effect on it.
- **Goal (2), every delay within ~2x of the kit, cannot be met by sizing.** Two ratios are set by
  the topology: (a) fast input, large load, n0 rising: the output NMOS has ~0.7 V of gate drive
  while the kit's has 1.2 V: about 3-4x; (b) slow input ramps (2.5 ns): n0 follows the input
  minus Vth (A rising with B=1), or n0 is held up by the keeper and must cross a low trip point
  (B falling with A=1). Lowering the trip point helps one and hurts the other, so the better of the
  two stays at about 4-5x. Best typ worst ratio found: 5.18 (schematic).

## Final sizes, full build (extracted netlist, `python -m snippass.build leap_xor2_1`)

| role | W (um) | L (um) |
|---|---|---|
| in_inv_n | 0.30 | 0.13 |
| in_inv_p | 0.30 | 0.13 |
| out_inv_n | 0.74 | 0.17 |
| out_inv_p | 0.40 | 0.13 |
| pass | 0.74 | 0.17 |
| keeper | 0.30 | 0.20 |

Standby leakage per vector, extracted (pW), ours / kit:

| vector | typ | slow |
|---|---|---|
| 00 | 137.4 / 185.9 | 606.6 / 667.6 |
| 01 | 169.5 / 164.5 | 977.4 / 683.3 |
| 10 | 169.5 / 164.1 | 977.3 / 828.9 |
| 11 | 161.4 / 185.5 | 744.4 / 1236.1 |
| worst | **169.5 / 185.9 pass** | **977.4 / 1236.1 pass** |

A->X at 0.174 ns / 0.039 pF, typ (extracted): rise 0.474 ns (kit 0.357), fall 0.866 ns (kit
0.236); before the change 0.264 / 1.332. Extraction adds 0.05 ns to rise and 0.2 ns to fall
compared with the schematic (0.422 / 0.669). DRC clean (0 items), LVS match, stall_check clean
and settled outputs right at typ and slow (the build raises otherwise), all slow-corner
table points settle (the tree pulls n0 low against the keeper at 2.5 ns input slew).

Extracted tables against the kit's Liberty (our 4x4 points = kit index 0, 2, 4, 6), conditional
arcs: largest ratio 6.35 typ (A->X with B=1, cell_fall, slew 2.5 ns, load 0.001 pF) and 6.66 slow
(A->X with B=1, cell_fall, slew 0.019 ns, load 0.001 pF). For most points the ratio is 1.3-4.

## Wider output NMOS (two or three fingers): measured, not taken (issue 2, second session)

The row limits one finger to 0.74 um, so a wider output NMOS means parallel fingers. Schematic
first (one device of the summed width stands in for the fingers; keeper 0.30/0.20, input
inverters 0.30/0.30, output PMOS 0.40/0.13 unless named), worst vector pW and the A->X (B=0)
datasheet point at typ:

| output NMOS | pass | leak typ | leak slow | rise/fall typ (ns) |
|---|---|---|---|---|
| 0.74/0.17 (shipped) | 0.74/0.17 | 169.5 | 977.3 | 0.422/0.669 |
| 2 x 0.74/0.17 | 0.74/0.17 | 222.9 | 1534.5 | 0.447/0.480 |
| 3 x 0.74/0.17 | 0.74/0.17 | 287.9 | 2203.0 | 0.468/0.418 |
| 2 x 0.74/0.13 | 0.74/0.17 | 180.6 | 939.3 | 0.440/0.538 |
| 2 x 0.74/0.13 | 0.74/0.15 | 156.7 | 801.2 | 0.442/0.573 |
| 2 x 0.74/0.13 | 0.74/0.13 | 148.5 | 699.7 | 0.444/0.618 |
| 3 x 0.74/0.13 | 0.74/0.13 | 180.3 | 932.6 | 0.463/0.530 |

The last-but-one row, laid out with the present gate-matrix placer and column router (two
real fingers, DRC clean, LVS match), extracted: 13 sites (23.59 um^2, was 11), worst vector
141.4 pW typ / 630.6 pW slow / 373.8 pW fast (was 169.5 / 977.4 / 372.4), but A->X at the
datasheet point 0.529/0.989 ns (was 0.474/0.866): the two extra columns lengthen the pass node
n0 and its Metal2 row, and extraction now adds 0.37 ns to the fall instead of 0.2. So the
shipped sizes stay. What this says for the solver layout: n0's wiring (its coupling to A and X
and the junctions on it) costs as much fall delay as any sizing gains; with n0 kept short, the
two-finger output stage would cut leakage by 17-35 % and the fall by up to a fifth at once.
No point inside the leakage limit reaches 2x the kit's fall, so the delay row stays on the gap
list.
