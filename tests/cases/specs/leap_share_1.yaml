# test spec written for tests/test_logic_*.py: two outputs whose diagrams share a node under
# the order X, Y, Z: F = X.(Y xor Z) and G = Y xor Z (G's root is the Y node of F's tree)
name: leap_share_1
family: leap
drive: 1
inputs: [X, Y, Z]
outputs: [F, G]
order: [X, Y, Z]
truth_table:
  - "000:00"
  - "001:01"
  - "010:01"
  - "011:00"
  - "100:00"
  - "101:11"
  - "110:11"
  - "111:00"
