# test spec written for tests/test_logic_*.py: Latin-1 bytes, not UTF-8 (été)
name: bad_utf8
family: leap
drive: 1
inputs: [A, B]
outputs: [X]
order: [A, B]
truth_table:
  - "00:0"
  - "01:1"
  - "10:1"
  - "11:0"
