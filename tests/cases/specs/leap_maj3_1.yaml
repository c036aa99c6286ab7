# test spec written for tests/test_logic_*.py (no `order`: the weight heuristic picks it)
name: leap_maj3_1
family: leap
drive: 1
inputs: [A, B, C]
outputs: [X]
truth_table:
  - "000:0"
  - "001:0"
  - "010:0"
  - "011:1"
  - "100:0"
  - "101:1"
  - "110:1"
  - "111:1"
