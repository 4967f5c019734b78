# ------------------------------------------------------------------------------
# flow.tcl               logic through the stock flow, timed per corner
# ------------------------------------------------------------------------------
#
# usage: tclsh flow/flow.tcl [--dir FOLDER]

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow flowreport.tcl]

# ---- settings ------------------------------------------------------------------
set liberty_dir [file join sky130A libs.ref sky130_fd_sc_hd lib]
set rules_dir   [file join sky130A libs.tech openlane]
set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib  rules.openrcx.sky130A.max.calibre
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib  rules.openrcx.sky130A.min.calibre
}
set design minrot_logic
set threads 1

# ---- options -------------------------------------------------------------------
set folder [file join build flow]
if {[lindex $argv 0] eq "--dir" && [llength $argv] == 2} {
    set folder [lindex $argv 1]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh flow/flow.tcl \[--dir FOLDER\]"
    exit 2
}
set folder [file normalize $folder]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

foreach tool {make openroad yosys /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach {corner liberty rules} $corners {
    foreach path [list [file join $env(PDK_ROOT) $liberty_dir $liberty] \
                      [file join $env(PDK_ROOT) $rules_dir $rules]] {
        if {![file readable $path]} {
            fail "$path is missing"
        }
    }
}

# ---- stock flow to detailed routing --------------------------------------------
# The flow's make is incremental, so every run starts from empty folders.
set work [file join $folder orfs]
set timing_file [file join $folder cpu.txt]
set flow_log [file join $folder flow.log]
file delete -force $work [file join $folder timing] $timing_file $flow_log
file mkdir $work
set status [catch {
    exec /usr/bin/time -a -f {cpu %U %S} -o $timing_file \
        make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$threads route > $flow_log 2>@1
}]
if {$status} {
    fail "the flow stopped before the routed design, see $flow_log"
}
set runs 1
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set logs    [file join $work logs sky130hd $design base]

# ---- timing, one corner a session ----------------------------------------------
set figures {}
foreach {corner liberty rules} $corners {
    set report [file join $folder timing $corner.rpt]
    file mkdir [file dirname $report]
    set env(MINROT_ODB)      [file join $results 5_route.odb]
    set env(MINROT_SDC)      [file join $root flow constraint.sdc]
    set env(MINROT_LIBERTY)  [file join $env(PDK_ROOT) $liberty_dir $liberty]
    set env(MINROT_RC_RULES) [file join $env(PDK_ROOT) $rules_dir $rules]
    set env(MINROT_REPORT)   $report
    set log [file join $folder timing $corner.log]
    set status [catch {
        exec /usr/bin/time -a -f {cpu %U %S} -o $timing_file \
            openroad -exit -no_init -no_splash -threads 1 [file join $root flow timing.tcl] \
            > $log 2>@1
    }]
    incr runs
    if {$status || [regexp -line {^\[ERROR} [flowreport::read_text $log]]} {
        fail "timing at the $corner corner failed, see $log"
    }

    if {[catch {
        set setup  [flowreport::worst_slack [flowreport::read_text [file rootname $report].max]]
        set hold   [flowreport::worst_slack [flowreport::read_text [file rootname $report].min]]
        set derate [flowreport::derate_pct [flowreport::read_text [file rootname $report].sdc]]
        set warnings [flowreport::setup_warnings [flowreport::read_text [file rootname $report].check]]
    } message]} {
        fail "$corner corner: $message"
    }
    if {[llength $warnings]} {
        fail "check_setup at the $corner corner: [join $warnings {; }]"
    }
    dict set figures setup_slack_${corner}_ns $setup
    dict set figures hold_slack_${corner}_ns $hold
    dict lappend figures derates $derate
}

# ---- routing -------------------------------------------------------------------
if {[catch {
    set route_log [flowreport::read_text [file join $logs 5_2_route.log]]
    set drc [flowreport::drc_violations \
        [flowreport::read_text [file join $reports 5_route_drc.rpt]] $route_log]
    set antenna [flowreport::antenna_violations $route_log]
    set cpu [flowreport::cpu_seconds [flowreport::read_text $timing_file] $runs]
} message]} {
    fail $message
}

# ---- figures -------------------------------------------------------------------
puts "derate_pct = [tcl::mathfunc::min {*}[dict get $figures derates]]"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $figures setup_slack_${corner}_ns]"
    puts "hold_slack_${corner}_ns = [dict get $figures hold_slack_${corner}_ns]"
}
puts "route_violations = [expr {$drc + $antenna}]"
puts [format "cpu_minutes = %.2f" [expr {$cpu / 60.0}]]
