// usable-droop test netlist: one cell between a primary input and a primary output.
// string.Template placeholders: ${top} ${cell} ${in_port} ${out_port} ${in_pin} ${out_pin} ${instance}
module ${top} (${in_port}, ${out_port});
  input ${in_port};
  output ${out_port};
  ${cell} ${instance} (.${in_pin}(${in_port}), .${out_pin}(${out_port}));
endmodule
