# test spec written for tests/test_logic_*.py: F = X.(Y xor Z) of Logic families for cell design, 2.2.1,
# under the worse order (Y, Z, X) of fig. 2.29; the spec's `order` overrides the weight heuristic
name: chap_xyz_worse
family: leap
drive: 1
inputs: [X, Y, Z]
outputs: [F]
order: [Y, Z, X]
truth_table:
  - "000:0"
  - "001:0"
  - "010:0"
  - "011:0"
  - "100:0"
  - "101:1"
  - "110:1"
  - "111:0"
