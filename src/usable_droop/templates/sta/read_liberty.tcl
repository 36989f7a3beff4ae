# usable-droop: OpenSTA reads every Liberty file given and lists what it holds, one record a line:
#   usable-droop: library LIB
#   usable-droop: cell LIB CELL
#   usable-droop: port LIB CELL PORT DIRECTION PG FUNCTION   (PG 1 for a power/ground pin; FUNCTION may be empty)
#   usable-droop: arc LIB CELL FROM TO ROLE EDGE... cond=SDF_COND  (EDGE as from_edge>to_edge; SDF_COND
#                                                            the arc set's sdf_cond, empty for none)
# and ends with the sentinel line "usable-droop: read N libraries". It sets no process, voltage or
# temperature: OpenSTA segfaults on such a change after timing was computed, and these files carry no
# k-factors to scale by ("Facts about the kit and the tools on this machine", section OpenSTA).
set usable_droop_files [list ${liberty_files}]
foreach usable_droop_file $$usable_droop_files {
  read_liberty $$usable_droop_file
}
foreach usable_droop_lib [get_libs *] {
  set lname [get_name $$usable_droop_lib]
  puts "usable-droop: library $$lname"
  foreach cell [get_lib_cells "$$lname/*"] {
    set cname [get_name $$cell]
    puts "usable-droop: cell $$lname $$cname"
    set it [$$cell liberty_port_iterator]
    while {[$$it has_next]} {
      set port [$$it next]
      puts "usable-droop: port $$lname $$cname [$$port name] [get_property $$port direction] [$$port is_pwr_gnd] [$$port function]"
    }
    $$it finish
    foreach arc_set [$$cell timing_arc_sets] {
      set edges {}
      foreach arc [$$arc_set timing_arcs] {
        lappend edges "[$$arc from_edge_name]>[$$arc to_edge_name]"
      }
      puts "usable-droop: arc $$lname $$cname [[$$arc_set from] name] [[$$arc_set to] name] [$$arc_set role] [join $$edges { }] cond=[$$arc_set sdf_cond]"
    }
  }
}
puts "usable-droop: read [llength $$usable_droop_files] libraries"
