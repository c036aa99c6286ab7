# test spec written for tests/test_logic_*.py (no `order`: the weight heuristic picks it)
name: leap_mux2_1
family: leap
drive: 1
inputs: [A0, A1, S]
outputs: [X]
truth_table:
  - "000:0"
  - "001:0"
  - "010:0"
  - "011:1"
  - "100:1"
  - "101:0"
  - "110:1"
  - "111:1"
