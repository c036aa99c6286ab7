# test spec written for tests/test_logic_*.py
name: leap_buf_1
family: leap
drive: 1
inputs: [A]
outputs: [X]
order: [A]
truth_table:
  - "0:0"
  - "1:1"
