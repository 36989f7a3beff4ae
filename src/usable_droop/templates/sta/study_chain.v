// usable-droop chain case ${case_id}: its stages in order, from port in to port out.
// Rendered by usable_droop.study.sta_check from templates/sta/study_chain.v. Each stage is entered at
// its data input; its side inputs are tied to the constants at which they do not control the output
// (usable_droop.arcs), which OpenSTA propagates.
module ${top} (in, out);
  input in;
  output out;
${wires}
${instances}
endmodule
