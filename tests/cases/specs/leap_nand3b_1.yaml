# test spec: an input named like a generated complement net (A_N vs A_n)
name: leap_nand3b_1
family: leap
drive: 1
inputs: [A_N, A, B]
outputs: [Y]
order: [A, A_N, B]
truth_table:
  - "000:1"
  - "001:1"
  - "010:1"
  - "011:0"
  - "100:1"
  - "101:1"
  - "110:1"
  - "111:1"
