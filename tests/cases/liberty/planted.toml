# Planted faults in a Liberty file written by the project's writer (tests/test_lint.py,
# tests/test_sta_read.py). Each entry is applied to a fresh file written from the synthetic model of
# `cell` (tests/liberty_models.py): `pattern` is a regular expression that must match exactly once
# (the test fails otherwise) and is replaced by `replace`.
# `lint` lists the finding kinds the project's lint must report.
# `opensta` is what OpenSTA 3.1.0 itself does on the file: "silent" (reads it with no message),
# "message" (prints a Warning/Error line) or "crash" (segfaults).

[[plant]]
name = "missing_semicolon_simple"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(direction : input);'
replace = '\1'
lint = ["missing_semicolon"]
opensta = "silent"

[[plant]]
name = "missing_semicolon_complex"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(voltage_map \("VNB", [^)]*\));'
replace = '\1'
lint = ["missing_semicolon"]
opensta = "silent"

[[plant]]
name = "unknown_attribute"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(\n( *)direction : input;)'
replace = '\1\n\2drive_strenght : 1;'
lint = ["unknown_attribute"]
opensta = "silent"

[[plant]]
name = "unknown_group"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(\n( *)timing \(\) \{)'
replace = '\n\2timming () {\n\2}\1'
lint = ["unknown_attribute"]
opensta = "silent"

[[plant]]
name = "related_power_pin_names_no_pg_pin"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(direction : input;\n(?:[^\n]*\n)*? *related_power_pin : )"KAPWR";'
replace = '\1"VDDX";'
lint = ["related_power_pin"]
opensta = "silent"

[[plant]]
name = "related_ground_pin_names_a_power_pin"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(direction : output;\n(?:[^\n]*\n)*? *related_ground_pin : )"VGND";'
replace = '\1"VPWR";'
lint = ["related_ground_pin"]
opensta = "silent"

[[plant]]
name = "table_row_one_value_short"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(cell_fall [^\n]*\n[^\n]*\n[^\n]*\n *values \(")[^,]+, '
replace = '\1'
lint = ["table_shape"]
opensta = "message"

[[plant]]
name = "table_one_row_short"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(rise_transition [^\n]*\n[^\n]*\n[^\n]*\n *values \()"[^"]*", \\\n *'
replace = '\1'
lint = ["table_shape"]
opensta = "message"

[[plant]]
name = "function_names_missing_pin"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = 'function : "\(!A\)";'
replace = 'function : "(!B)";'
lint = ["function_pin"]
opensta = "crash"

[[plant]]
name = "related_pin_names_no_pin"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
pattern = 'related_pin : "SLEEP";'
replace = 'related_pin : "SLEEPB";'
lint = ["related_pin"]
opensta = "message"

[[plant]]
name = "index_not_rising"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
pattern = '(cell_rise [^\n]*\n *index_1 \(")([^,]+), ([^,]+),'
replace = '\1\3, \2,'
lint = ["table_shape"]
opensta = "message"
