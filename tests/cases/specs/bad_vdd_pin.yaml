# test spec written for tests/test_logic_*.py
name: bad_vdd_pin
family: leap
drive: 1
inputs: [A, VDD]
outputs: [X]
order: [A, VDD]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
