# Liberty samples

One Liberty file per netlist kind, as `usable-droop run --jobs 8` published them into `build/liberty/`
on 2026-12-17 (default job: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at tt, refined 13x13 grid, nominal
KAPWR; each point's step chosen from its window and checked against its output, README "Runs and their
cost"). The plain file holds the A->Y arc. The extracted file holds the cell's pins and no timing
group: its A->Y arc missed the kit gate (cell_rise 13.07%, rise_transition 11.10% against the
specification's 10%) and was left out; UNMET.md lists it.
