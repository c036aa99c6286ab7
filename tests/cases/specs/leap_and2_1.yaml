# test spec written for tests/test_logic_*.py
name: leap_and2_1
family: leap
drive: 1
inputs: [A, B]
outputs: [X]
order: [A, B]
truth_table:
  - "00:0"
  - "01:0"
  - "10:0"
  - "11:1"
