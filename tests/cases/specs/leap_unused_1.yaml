# test spec written for tests/test_logic_*.py: X = A, input B affects no output
name: leap_unused_1
family: leap
drive: 1
inputs: [A, B]
outputs: [X]
order: [A, B]
truth_table:
  - "00:0"
  - "01:0"
  - "10:1"
  - "11:1"
