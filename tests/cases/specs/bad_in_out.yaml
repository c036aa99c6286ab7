# test spec written for tests/test_logic_*.py
name: bad_in_out
family: leap
drive: 1
inputs: [A, X]
outputs: [X]
order: [A, X]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
