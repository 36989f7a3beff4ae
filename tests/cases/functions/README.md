# Function cases

Inputs written by this project for the tests of usable_droop.functions and usable_droop.arcs.

- `three_input.toml`: a made-up three-input cell, `X = A&(B|C)`, whose arc A->X is sensitised by three
  assignments of B and C (so each gets a `when` and an `sdf_cond`) while B->X and C->X have one each.
  No kit cell has this function; the expected side values were worked out from its truth table, one
  row at a time, and are written here for the test to compare with.
