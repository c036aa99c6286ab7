# test spec written for tests/test_logic_*.py: full adder, sum and carry (the function of the
# first six cells' cpl_fa_1, as a LEAP cell for step-1 figures)
name: leap_fa_1
family: leap
drive: 1
inputs: [A, B, CI]
outputs: [S, CO]
truth_table:
  - "000:00"
  - "001:10"
  - "010:10"
  - "011:01"
  - "100:10"
  - "101:01"
  - "110:01"
  - "111:11"
