# Gap list

The one list of what is not yet met or not yet built. CI prints it at the end of every run
(`python -m snippass.gaps`, the last step of `make test`), with what each row waits for, and
fails unless the list is current both ways: a missed figure or an unproven item of the release
plan without a row fails, and so does a row whose figure is met or whose item is proven.
**No release is cut while this list holds a row.** Nothing else in the repo is skipped.

Rows come from two places: every item of the release plan (`docs/release_plan.yaml`: the cells,
the solver layout, the corner sweep, the planted faults, the block) until the build and the
tests prove it (the release plan names the evidence), and every measured figure that misses the
specification's limit (`snippass/limits.py`) or a shipped cell wider than its width bound
(`snippass/layout/bound.py`). A row leaves only when that evidence or figure says so: editing
this file alone fails CI.

| id | what is missed | since |
|----|----------------|-------|
| `cell/leap_maj3_1` | not built yet: LEAP 3-input majority, drive 1 | issue 16 |
| `cell/cpl_xor2_1` | not built yet: CPL XOR2, drive 1 | issue 16 |
| `cell/cpl_fa_1` | not built yet: CPL full adder, drive 1 | issue 16 |
| `width/leap_xor2_1` | 10 sites, over its bound 9 (kit sg13g2_xor2_1 8): no placement at 9 sites routes (z3 proves each of the placer's best 4 unroutable); the cell uses 1.146 um^2 of Metal2 | issue 17 |
| `width/leap_xnor2_1` | 10 sites, over its bound 9 (kit sg13g2_xnor2_1 8): with room for the block router's via on every pin (3 access points in every row phase, issue 26) none of the placer's best 4 routes at 9 sites (z3 proves each unroutable); the cell uses 1.198 um^2 of Metal2 | issue 17 |
| `cell/leap_xor2_2` | not built yet: LEAP XOR2, drive 2 | issue 16 |
| `cell/leap_xor2_4` | not built yet: LEAP XOR2, drive 4 | issue 16 |
| `cell/leap_xnor2_2` | not built yet: LEAP XNOR2, drive 2 | issue 16 |
| `cell/leap_xnor2_4` | not built yet: LEAP XNOR2, drive 4 | issue 16 |
| `cell/leap_mux2_2` | not built yet: LEAP MUX2, drive 2 | issue 16 |
| `cell/leap_mux2_4` | not built yet: LEAP MUX2, drive 4 | issue 16 |
| `cell/leap_maj3_2` | not built yet: LEAP 3-input majority, drive 2 | issue 16 |
| `cell/leap_maj3_4` | not built yet: LEAP 3-input majority, drive 4 | issue 16 |
| `cell/cpl_xor2_2` | not built yet: CPL XOR2, drive 2 | issue 16 |
| `cell/cpl_xor2_4` | not built yet: CPL XOR2, drive 4 | issue 16 |
| `cell/cpl_fa_2` | not built yet: CPL full adder, drive 2 | issue 16 |
| `cell/cpl_fa_4` | not built yet: CPL full adder, drive 4 | issue 16 |
| `cell/ha_1` | not built yet: half adder, drive 1 (family chosen by measurement) | issue 16 |
| `cell/xor3_1` | not built yet: 3-input XOR, drive 1 (family chosen by measurement) | issue 16 |
| `cell/compressor42_1` | not built yet: 4:2 compressor (A B C D CI -> S C CO), drive 1 (family chosen by measurement) | issue 16 |
| `cell/dpl_xor2_1` | not built yet: DPL XOR2, drive 1 | issue 16 |
| `cell/dpl_fa_1` | not built yet: DPL full adder, drive 1 | issue 16 |
| `corner/typ_1p50V_25C` | not built yet: kit Liberty corner typ 1.50 V 25 C (mos_tt) characterised | issue 16 |
| `corner/slow_1p35V_125C` | not built yet: kit Liberty corner slow 1.35 V 125 C (mos_ss) characterised | issue 16 |
| `corner/fast_1p65V_m40C` | not built yet: kit Liberty corner fast 1.65 V -40 C (mos_ff) characterised | issue 16 |
| `corner/sf_1p20V_25C` | not built yet: mos_sf model (slow NMOS, fast PMOS) at 1.20 V 25 C characterised | issue 16 |
| `corner/fs_1p20V_25C` | not built yet: mos_fs model (fast NMOS, slow PMOS) at 1.20 V 25 C characterised | issue 16 |
| `corner/temperature_sweep` | not built yet: temperature sweep -40 to 125 C at typ models and 1.20 V | issue 16 |
| `fault/cpl_cut/layout/cpl_xor2_1` | not built yet: a tree node cut in the cpl_xor2_1 layout fails LVS and the extracted function check | issue 16 |
| `fault/cpl_cut/layout/cpl_fa_1` | not built yet: a tree node cut in the cpl_fa_1 layout fails LVS and the extracted function check | issue 16 |
| `block/rtl` | not built yet: the block holds an 8-bit ripple adder (a, b, ci -> s, co) and a 16-input parity tree | issue 16 |
| `block/every_cell` | not built yet: every shipped cell has at least one instance in the block's final netlist | issue 16 |
| `block/corners` | not built yet: setup met at typ, slow and fast, hold at fast, with the spec's derates, limits and corner RC | issue 16 |
| `block/spec_check` | not built yet: the block's SDC, derates, limits and corner-RC pairs compared with the spec, read back from what the flow used | issue 16 |
| `block/gate_sim` | not built yet: the routed netlist simulated in Icarus (10,000 random vectors, all-zeros, all-ones, walking ones) against a reference model | issue 16 |
| `block/signoff` | not built yet: the block's merged GDS kit DRC 0 items and LVS (deep) match | issue 16 |
| `block/kit_only` | not built yet: the same RTL through the same flow with kit cells only, beside ours (area, leakage, slack per corner) | issue 16 |
| `schematic/delay/leap_maj3_1/typ` | worst arc B->X (A=1, C=0) rise 0.655 ns, 2.59x `sg13g2_a21o_1` 0.253 ns at the datasheet point (limit 2x, schematic): the root rises through two NMOS in series to VDD-Vth; no design of the scan within the leakage limit does better (docs/sizing.md) | issue 6 |
| `schematic/delay/leap_maj3_1/slow` | same arc 1.112 ns, 2.97x `sg13g2_a21o_1` 0.375 ns (limit 2x, schematic) | issue 6 |
