# ------------------------------------------------------------------------------
# timing.tcl             routed logic timed at one corner, OpenROAD
# ------------------------------------------------------------------------------
#
# usage: openroad -exit -no_init -threads 1 flow/timing.tcl, with MINROT_ODB,
# MINROT_SDC, MINROT_LIBERTY, MINROT_RC_RULES and MINROT_REPORT in the
# environment

foreach name {MINROT_ODB MINROT_SDC MINROT_LIBERTY MINROT_RC_RULES MINROT_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
foreach name {MINROT_ODB MINROT_SDC MINROT_LIBERTY MINROT_RC_RULES} {
    if {![file readable $::env($name)]} {
        puts stderr "timing.tcl: $::env($name) is missing"
        exit 1
    }
}
set report $::env(MINROT_REPORT)

# ---- design, one Liberty and the constraints -----------------------------------
read_liberty $::env(MINROT_LIBERTY)
read_db $::env(MINROT_ODB)
set ::clock_tree_built 1
read_sdc $::env(MINROT_SDC)

# ---- parasitics of the routed wires --------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MINROT_RC_RULES)
set spef [file rootname $report].spef
write_spef $spef
read_spef $spef

# ---- reports -------------------------------------------------------------------
# The constraints are written back from the timer, so the derate read from
# them is the one that was applied.
set base [file rootname $report]
write_sdc -no_timestamp $base.sdc
report_checks -path_delay max -group_path_count 1 -digits 3 -fields {slew cap fanout} > $base.max
report_checks -path_delay min -group_path_count 1 -digits 3 -fields {slew cap fanout} > $base.min
check_setup -verbose > $base.check

set block [ord::get_db_block]
set die [$block getDieArea]
set logic 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} {
        incr logic
    }
}
set channel [open $report w]
puts $channel "liberty [file tail $::env(MINROT_LIBERTY)]"
puts $channel "rc_rules [file tail $::env(MINROT_RC_RULES)]"
puts $channel [format "die_um %.2f %.2f" [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]]
puts $channel "instances [llength [$block getInsts]]"
puts $channel "logic_cells $logic"
close $channel
