# Gap list

The one list of figures not yet met. CI prints it at the end of every run, and a test keeps it
honest both ways: a missed figure without a row fails CI, and so does a row whose figure is met.
**No release is cut while this list holds a row.** Nothing else in the repo is skipped.

| id | what is missed | since |
|----|----------------|-------|
| `corner/fast` | fast corner (mos_ff, 1.32 V, -40 C) not characterised; Liberty only at typ and slow | issue 2 |
