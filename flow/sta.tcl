# usage: openroad -exit -no_init -threads 1 flow/sta.tcl, with STA_CORNER, STA_LIBERTY,
# STA_RESULTS, STA_SDC and STA_OUT set
foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}

# ROUTED DESIGN
# The parasitics are those that the flow extracted from the detailed route.
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef

# TIMING MODELS
# The flow reads a Liberty copy without the cells that it keeps out, so a placed cell
# without a timing model stops the run here instead of leaving its paths untimed.
set untimed {}
foreach master [lsort -unique [lmap inst [[ord::get_db_block] getInsts] {$inst getMaster}]] {
  set signals [lmap mterm [$master getMTerms] {expr {[$mterm getSigType] eq "SIGNAL"}}]
  if {[lsearch $signals 1] >= 0 && [get_lib_cells -quiet */[$master getName]] eq ""} {
    lappend untimed [$master getName]
  }
}
if {$untimed ne ""} {
  error "no Liberty cell for [join $untimed {, }]"
}

set ::clock_tree_built 1
source $::env(STA_SDC)

# AS APPLIED
puts "corner $::env(STA_CORNER)"
report_units
write_sdc -no_timestamp $::env(STA_OUT)/applied_$::env(STA_CORNER).sdc
check_setup -verbose

# PATHS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 2
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# SIZE
report_cell_usage
puts "timing done"
