# Inputs of tests/test_tables.py

- `dcalc.tcl`: an OpenSTA script template. It reads one Liberty file and one netlist, and for each
  (input transition, load) pair sets them on the design's input and output ports and prints
  `report_dcalc -digits 6` for the cell's arc between begin/end marker lines, then a final marker.
- `one_cell.v`: a Verilog netlist template of one cell instance between a primary input and a primary
  output.

The test writes a Liberty file with the project's writer (a 3x4 table whose entries all differ, made up
in the test), renders both templates into its temporary folder, runs
`sta -no_init -no_splash -exit` once, and compares the table values OpenSTA prints with
`usable_droop.tables.interpolate`.
