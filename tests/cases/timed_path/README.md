# Planted inputs of the timed-path gate (tests/test_timed_path.py)

- `sta_report_good.txt`: the output of OpenSTA 3.1.0 on the project's timed-path script
  (templates/sta/timed_path.tcl) for a chain of three lpflow_clkinvkapwr_1, with a Liberty written by
  the project from the plain netlist at tt on the kit's 7x7 index points.
- `sta_report_no_arrival.txt`: the same, with the path's 'data arrival time' line of the fall section
  removed (the slack summary's line below it is left in).
- `sta_report_no_sentinel.txt`: the same, without the script's last line (`usable-droop timed_path done`).
- `sta_report_no_paths.txt`: the same, with the fall section's report replaced by `No paths found.`
- `sta_report_warning.txt`: the same, with a made-up `Warning 1259:` line put before the first section.
- `chain_log_good.txt`: the ngspice log of the project's chain deck (templates/spice/chain.sp) for the
  same chain, holding its six meas values.
- `chain_log_no_d_fall.txt`: the same, with the `d_fall` value replaced by the lines ngspice prints
  when a meas finds no crossing.
