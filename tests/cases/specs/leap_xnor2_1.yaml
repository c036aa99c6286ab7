# test spec written for tests/test_logic_*.py (no `order`: the weight heuristic picks it)
name: leap_xnor2_1
family: leap
drive: 1
inputs: [A, B]
outputs: [Y]
truth_table:
  - "00:1"
  - "01:0"
  - "10:0"
  - "11:1"
