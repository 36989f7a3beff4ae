// usable-droop timed path: three instances of ${cell} in a chain, from port in to port out.
// Rendered by usable_droop.checks.timed_path from templates/sta/chain.v; the instance count is checked
// against project.toml [timed_path] stages. The other inputs of each stage are tied to the constants
// that sensitise the arc (usable_droop.arcs), which OpenSTA propagates.
module ${top} (in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  ${cell} u1 (.${in_pin}(in), .${out_pin}(n1)${side});
  ${cell} u2 (.${in_pin}(n1), .${out_pin}(n2)${side});
  ${cell} u3 (.${in_pin}(n2), .${out_pin}(out)${side});
endmodule
