# test spec written for tests/test_logic_*.py: F = X.(Y xor Z) of Logic families for cell design, 2.2.1,
# fig. 2.26-2.30, with its inputs renamed and reordered
# renamed X->K, Y->M, Z->L; columns M, L, K
name: chap_xyz_renamed
family: leap
drive: 1
inputs: [M, L, K]
outputs: [F]
truth_table:
  - "000:0"
  - "001:0"
  - "010:0"
  - "011:1"
  - "100:0"
  - "101:1"
  - "110:0"
  - "111:0"
