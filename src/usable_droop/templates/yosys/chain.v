// usable-droop: the small designs that Yosys maps onto a written Liberty library, one module for each
// function class of the cells the project characterises. Each is a chain of three stages of that
// function with no register; synthesis folds a chain into one stage, so the output of chain_inv stays
// inverting and needs at least one inverter.

module chain_inv(input a, output y);
  wire n1, n2;
  assign n1 = ~a;
  assign n2 = ~n1;
  assign y = ~n2;
endmodule

module chain_buf(input a, output y);
  wire n1, n2;
  assign n1 = a;
  assign n2 = n1;
  assign y = n2;
endmodule

module chain_nor(input a, input b, output y);
  wire n1, n2;
  assign n1 = ~(a | b);
  assign n2 = ~(n1 | b);
  assign y = ~(n2 | b);
endmodule

module chain_andnot(input a, input s, output y);
  wire n1, n2;
  assign n1 = a & ~s;
  assign n2 = n1 & ~s;
  assign y = n2 & ~s;
endmodule

module chain_or(input a, input s, output y);
  wire n1, n2;
  assign n1 = a | s;
  assign n2 = n1 | s;
  assign y = n2 | s;
endmodule
