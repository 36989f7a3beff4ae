// usable-droop: one cell between a primary input and a primary output (the other inputs open).
// string.Template placeholders: ${top} ${cell} ${in_port} ${out_port} ${in_pin} ${out_pin}
module ${top} (${in_port}, ${out_port});
  input ${in_port};
  output ${out_port};
  ${cell} u0 (.${in_pin}(${in_port}), .${out_pin}(${out_port}));
endmodule
