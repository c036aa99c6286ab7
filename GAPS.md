# Gap list

The one list of figures not yet met. CI prints it at the end of every run, and a test keeps it
honest both ways: a missed figure without a row fails CI, and so does a row whose figure is met.
**No release is cut while this list holds a row.** Nothing else in the repo is skipped.

| id | what is missed | since |
|----|----------------|-------|
| `delay/leap_xor2_1/typ` | A->X fall 0.87 ns vs sg13g2_xor2_1 0.24 ns at 0.174 ns / 0.039 pF (3.7x; limit 2x): the NMOS-only tree lifts the root to VDD-Vth only (docs/sizing.md) | issue 2 |
| `design/leap_xor2_1` | drawn (lib/) with the issue-2 inverter regenerator, not the chosen buffered design (docs/sizing.md: worst arc 0.488 vs 0.669 ns, schematic); the gate-matrix placer and column router cannot route its 11 devices, the solver layout will | issue 6 |
| `schematic/delay/leap_maj3_1/typ` | worst arc B->X (A=1, C=0) rise 0.655 ns, 2.59x `sg13g2_a21o_1` 0.253 ns at the datasheet point (limit 2x, schematic): the root rises through two NMOS in series to VDD-Vth; no design of the scan within the leakage limit does better (docs/sizing.md) | issue 6 |
| `schematic/delay/leap_maj3_1/slow` | same arc 1.112 ns, 2.97x `sg13g2_a21o_1` 0.375 ns (limit 2x, schematic) | issue 6 |
