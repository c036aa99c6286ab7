# test spec written for tests/test_logic_*.py
name: bad_bits
family: leap
drive: 1
inputs: [A, B]
outputs: [X]
order: [A, B]
truth_table:
  - "00:0"
  - "01:1"
  - "102:1"
  - "11:0"
