# test spec written for tests/test_logic_*.py
name: leap_inv_1
family: leap
drive: 1
inputs: [A]
outputs: [Y]
order: [A]
truth_table:
  - "0:1"
  - "1:0"
