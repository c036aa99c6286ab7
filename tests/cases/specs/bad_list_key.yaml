# test spec written for tests/test_logic_*.py: a flow sequence used as a mapping key
name: bad_list_key
family: leap
drive: 1
[A, B]: 1
inputs: [A, B]
outputs: [X]
order: [A, B]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
