# ------------------------------------------------------------------------------
# logic.tcl              logic scenarios around the model's plant, Icarus
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/logic.tcl [--dir FOLDER] [--scenario NAME ...] [--corner NAME ...]

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# ---- settings ------------------------------------------------------------------
set scenarios {
    cold_start_walk oscillator_low oscillator_high band_boundary kvco_low kvco_high
    reference_stop missing_pulse_5 missing_pulse_21
}
set corners {tt slow fast}

# Listed misses: corner, scenario and the start of the failure message. Such
# a failure is printed and counted apart, never in the failures figure.
set misses {}
set sources [concat [lsort [glob -directory rtl *.sv]] [list tb/plant.sv tb/logic_tb.sv]]

# ---- options -------------------------------------------------------------------
set folder ""
set chosen {}
set picked {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --dir      { set folder [lindex $argv [incr index]] }
        --scenario { lappend chosen [lindex $argv [incr index]] }
        --corner   { lappend picked [lindex $argv [incr index]] }
        default {
            puts stderr "logic.tcl: unknown option $option"
            exit 2
        }
    }
}
if {[llength $chosen]} {
    set scenarios $chosen
}
if {[llength $picked]} {
    set corners $picked
}
if {$folder eq ""} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join build work logic]}]
}
set folder [file normalize $folder]
file mkdir $folder

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

foreach tool {iverilog vvp python3 /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ---- scenarios on each corner's plant -----------------------------------------
# Every scenario runs on the plant of each corner, whose band table, Kvco and
# pump currents come from the model bench at that corner. A scenario that
# crashes or prints no count is a failure, and the bench still prints its
# totals before it exits non-zero.
set failures  0
set completed 0
set broken    0
set listed_total 0
set cpu_total 0.0
foreach corner $corners {
    set params [file join tests cases logic_plant_$corner.json]
    set build  [file join $folder $corner]
    file mkdir $build
    set include [file join $build plant_params.svh]
    if {[catch {exec python3 -m model plant $params $include 2>@1} message]} {
        fail "the model could not write the $corner plant include: $message"
    }
    set program [file join $build logic_tb.vvp]
    if {[catch {exec iverilog -g2012 -I $build -o $program {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }

    foreach scenario $scenarios {
        set log  [file join $build $scenario.log]
        set cpu  [file join $build $scenario.cpu]
        set status [catch {
            exec /usr/bin/time -f {cpu %U %S} -o $cpu vvp -n $program +scenario=$scenario > $log 2>@1
        }]
        set channel [open $log]
        set text [read $channel]
        close $channel

        set listed 0
        foreach line [split $text \n] {
            if {[string match FAIL* $line]} {
                set known 0
                foreach miss $misses {
                    lassign $miss miss_corner miss_scenario miss_text
                    if {$miss_corner eq $corner && $miss_scenario eq $scenario
                            && [string first "$scenario: $miss_text" $line] >= 0} {
                        set known 1
                    }
                }
                if {$known} {
                    puts "$corner listed miss: [string range $line 5 end]"
                    incr listed
                } else {
                    puts "$corner $line"
                }
            } elseif {[string match note* $line]} {
                puts "$corner $line"
            }
        }
        incr listed_total $listed
        set counted [regexp -all -line {^failures = ([0-9]+)$} $text]
        if {$status || $counted != 1} {
            puts "broken $corner $scenario: vvp exited with $status and printed $counted failure counts, see $log"
            incr broken
            incr failures
        } else {
            regexp -line {^failures = ([0-9]+)$} $text -> scenario_failures
            if {$listed > $scenario_failures} {
                fail "$corner $scenario: $listed listed misses against $scenario_failures failures"
            }
            incr failures [expr {$scenario_failures - $listed}]
            if {[regexp -line "^scenario $scenario done\$" $text]} {
                incr completed
            }
        }

        set timing ""
        if {[file exists $cpu]} {
            set channel [open $cpu]
            set timing [read $channel]
            close $channel
        }
        if {[regexp {cpu ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
            set cpu_total [expr {$cpu_total + $user + $system}]
        } else {
            puts "no CPU time for $corner $scenario in $cpu"
        }
    }
}

puts "failures = $failures"
puts "listed_misses = $listed_total"
puts "scenarios = $completed"
puts [format "cpu_minutes = %.2f" [expr {$cpu_total / 60.0}]]
exit [expr {$broken > 0}]
