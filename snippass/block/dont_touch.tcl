# Sourced by ORFS (PRE_FLOORPLAN_TCL), before the floorplan repair: freeze the explicitly
# instantiated tree cells (instances named x<level>_<index>) so no resizer step sizes or swaps
# them (a cell with the kit's footprint "xor2" would be a swap candidate).
# Trap: global_connect (run later by pdn.tcl) skips dont_touch instances, which leaves their
# VDD/VSS unconnected in 6_final.cdl. So connect the supplies here, before set_dont_touch.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set tree [get_cells -quiet x*_*]
foreach inst $tree {
  set_dont_touch $inst
}
puts "snippass: dont_touch on [llength $tree] tree instances"
