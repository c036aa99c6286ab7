# Gap list

The one list of figures not yet met. CI prints it at the end of every run, and a test keeps it
honest both ways: a missed figure without a row fails CI, and so does a row whose figure is met.
**No release is cut while this list holds a row.** Nothing else in the repo is skipped.

| id | what is missed | since |
|----|----------------|-------|
| `delay/leap_xor2_1/typ` | A->X fall 0.87 ns vs sg13g2_xor2_1 0.24 ns at 0.174 ns / 0.039 pF (3.7x; limit 2x): the NMOS-only tree lifts the root to VDD-Vth only (docs/sizing.md) | issue 2 |
