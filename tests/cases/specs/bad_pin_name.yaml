# test spec written for tests/test_logic_*.py
name: bad_pin_name
family: leap
drive: 1
inputs: [A, 2B]
outputs: [X]
order: [A, 2B]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
