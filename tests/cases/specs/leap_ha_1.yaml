# test spec written for tests/test_logic_*.py
name: leap_ha_1
family: leap
drive: 1
inputs: [A, B]
outputs: [S, C]
order: [A, B]
truth_table:
  - "00:00"
  - "01:10"
  - "10:10"
  - "11:01"
