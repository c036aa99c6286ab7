# test spec written for tests/test_logic_*.py
name: cpl_xor2_1
family: cpl
drive: 1
inputs: [A, B]
outputs: [X]
order: [A, B]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
