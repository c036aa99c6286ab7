# test spec written for tests/test_logic_*.py
name: bad_drive
family: leap
drive: zero
inputs: [A, B]
outputs: [X]
order: [A, B]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
