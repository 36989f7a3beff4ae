# A made-up cell with several sensitising vectors for one arc (tests/test_arcs.py).
cell = "ud_three_1"
function = "A&(B|C)"
inputs = ["A", "B", "C"]
output = "X"

# related pin -> the side values that sensitise it, in counting order (first other input most significant),
# with the sense under each, and the when / sdf_cond the writer must put on each timing group.
[[arc]]
related_pin = "A"
side = [{B = 0, C = 1}, {B = 1, C = 0}, {B = 1, C = 1}]
sense = ["positive_unate", "positive_unate", "positive_unate"]
when = ["!B&C", "B&!C", "B&C"]
sdf_cond = ["B == 1'b0 && C == 1'b1", "B == 1'b1 && C == 1'b0", "B == 1'b1 && C == 1'b1"]

[[arc]]
related_pin = "B"
side = [{A = 1, C = 0}]
sense = ["positive_unate"]
when = []
sdf_cond = []

[[arc]]
related_pin = "C"
side = [{A = 1, B = 0}]
sense = ["positive_unate"]
when = []
sdf_cond = []
