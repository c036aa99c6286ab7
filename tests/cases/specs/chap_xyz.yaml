# test spec written for tests/test_logic_*.py (no `order`: the weight heuristic picks it)
name: chap_xyz
family: leap
drive: 1
inputs: [X, Y, Z]
outputs: [F]
truth_table:
  - "000:0"
  - "001:0"
  - "010:0"
  - "011:0"
  - "100:0"
  - "101:1"
  - "110:1"
  - "111:0"
