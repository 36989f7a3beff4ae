# Inputs of tests/test_raw.py

- `rc.sp`: an ngspice deck template (string.Template placeholders). A 1 V linear ramp drives an RC
  low-pass; one transient is written to a binary raw file with v(in) and v(out), the resistor is changed
  with `alterparam` + `reset`, and a second transient is appended (`set appendwrite`) with v(out) and
  i(v1); v(out) of the second run is also written as an ASCII raw file. The test renders it into its
  own temporary folder, runs `ngspice -b` once, and reads the files back.
