# test spec written for tests/test_logic_*.py: unquoted `true` in order is a YAML boolean
name: bad_order_type
family: leap
drive: 1
inputs: [A, "True"]
outputs: [X]
order: [A, true]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
