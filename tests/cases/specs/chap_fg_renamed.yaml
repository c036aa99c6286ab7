# test spec written for tests/test_logic_*.py: the F/G cell (leap_fg_1) of Logic families for cell design, 2.2.1,
# fig. 2.31, with its inputs renamed and reordered
# renamed X1->P, X2->Q, X3->R; columns R, P, Q
name: chap_fg_renamed
family: leap
drive: 1
inputs: [R, P, Q]
outputs: [F, G]
truth_table:
  - "000:00"
  - "001:10"
  - "010:01"
  - "011:11"
  - "100:00"
  - "101:00"
  - "110:11"
  - "111:10"
