# ------------------------------------------------------------------------------
# measure.tcl            edge times, lock offsets, wander and position
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {}

# ---- waveform table ------------------------------------------------------------
# Reads an ngspice wrdata file of scalar vectors: each line holds a time and a
# value for every vector. Returns a dict of column name to list, the first
# column being "time".
proc measure::read_table {path names} {
    if {![file exists $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set columns [llength $names]
    foreach name $names { set data($name) {} }
    set times {}
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $columns} {
            error "measure: line [expr {$count + 1}] of $path has [llength $fields] fields, not [expr {2 * $columns}]"
        }
        foreach field $fields {
            # Tcl reads nan and inf as doubles
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "measure: line [expr {$count + 1}] of $path holds '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        if {[llength $times] && $time < [lindex $times end]} {
            error "measure: time runs backwards at line [expr {$count + 1}] of $path"
        }
        lappend times $time
        set index 1
        foreach name $names {
            lappend data($name) [lindex $fields $index]
            incr index 2
        }
        incr count
    }
    if {$count < 2} {
        error "measure: $path holds $count samples"
    }
    set table [dict create time $times]
    foreach name $names { dict set table $name $data($name) }
    return $table
}

# ---- rising edges ----------------------------------------------------------------
# Times at which a waveform rises through the threshold, linearly interpolated.
# A crossing counts only once the waveform has been below the low hysteresis
# level since the last edge, so slow or noisy edges give one time each.
proc measure::rising_edges {times values threshold {hysteresis 0.1}} {
    if {[llength $times] != [llength $values]} {
        error "measure: times and values differ in length"
    }
    set low [expr {$threshold * (1.0 - $hysteresis)}]
    set armed 0
    set edges {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$value < $low} { set armed 1 }
        if {$armed && $previous_value ne "" && $previous_value < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $previous_value) / double($value - $previous_value)}]
            lappend edges [expr {$previous_time + $fraction * ($time - $previous_time)}]
            set armed 0
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# ---- reference to Phi0 offsets ---------------------------------------------------
# For each reference edge in [start, stop], the time since the last Phi0 edge.
# Returns a list of {reference_time offset} pairs.
proc measure::offsets {reference_edges phi0_edges start stop} {
    set pairs {}
    foreach reference $reference_edges {
        if {$reference < $start || $reference > $stop} continue
        set last {}
        foreach edge $phi0_edges {
            if {$edge > $reference} break
            set last $edge
        }
        if {$last eq ""} continue
        lappend pairs [list $reference [expr {$reference - $last}]]
    }
    return $pairs
}

# Peak-to-peak of the offsets, in the same unit as the times.
proc measure::wander {pairs} {
    if {[llength $pairs] < 2} {
        error "measure: [llength $pairs] reference edges in the hold window, need two or more"
    }
    set values [lmap pair $pairs {lindex $pair 1}]
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# ---- position against the code ---------------------------------------------------
# Place of each reference edge between the Phi0 and Phi180 edges that enclose
# it, in LSB of the 32-step circle: 0 at Phi0, 16 at Phi180. The reference is
# taken at the input of the PFD whose edge bounds the interval on each side, so
# the latency of the reference and divider paths cancels. Returns the mean error
# against the code, wrapped into [-16, 16).
proc measure::position_error {reference_p_edges reference_q_edges phi0_edges phi180_edges code start stop} {
    set marks {}
    foreach edge $phi0_edges { lappend marks [list $edge 0] }
    foreach edge $phi180_edges { lappend marks [list $edge 16] }
    set marks [lsort -real -index 0 $marks]

    set errors {}
    foreach reference_p $reference_p_edges {
        if {$reference_p < $start || $reference_p > $stop} continue
        set reference_q [nearest $reference_q_edges $reference_p]
        if {$reference_q eq "" || abs($reference_q - $reference_p) > 1e-9} continue

        set before {}
        set after {}
        foreach mark $marks {
            if {[lindex $mark 0] <= $reference_p} {
                set before $mark
            } else {
                set after $mark
                break
            }
        }
        if {$before eq "" || $after eq ""} continue
        lassign $before time_before kind_before
        lassign $after time_after kind_after
        if {$kind_before == $kind_after} {
            error "measure: two [expr {$kind_before ? "Phi180" : "Phi0"}] edges in a row near [format %.4g $reference_p] s"
        }

        # reference at the PFD of each bounding edge
        set reference_before [expr {$kind_before == 0 ? $reference_p : $reference_q}]
        set reference_after [expr {$kind_after == 0 ? $reference_p : $reference_q}]
        set lead [expr {$reference_before - $time_before}]
        set lag [expr {$time_after - $reference_after}]
        set position [expr {$kind_before + 16.0 * $lead / ($lead + $lag)}]
        lappend errors [wrap [expr {$position - $code}]]
    }
    if {![llength $errors]} {
        error "measure: no reference edge between Phi0 and Phi180 edges in the hold window"
    }
    return [expr {[tcl::mathop::+ {*}$errors] / double([llength $errors])}]
}

proc measure::nearest {edges time} {
    set best {}
    foreach edge $edges {
        if {$best eq "" || abs($edge - $time) < abs($best - $time)} { set best $edge }
    }
    return $best
}

proc measure::wrap {lsb} {
    return [expr {$lsb - 32.0 * floor(($lsb + 16.0) / 32.0)}]
}

# ---- start placement -------------------------------------------------------------
# Latency of the reference path: the mean delay of the PFD-input edges after the
# source edges, which start at source_first and repeat every period.
proc measure::latency {reference_edges source_first period} {
    if {![llength $reference_edges]} {
        error "measure: no reference edge to take the latency from"
    }
    set delays {}
    foreach edge $reference_edges {
        set delay [expr {$edge - $source_first}]
        lappend delays [expr {$delay - $period * floor($delay / $period)}]
    }
    return [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
}

# Source delay, within one period, that brings the reference to the PFD offset
# after the Phi0 edge of the run that is to be started. The Phi0 edge comes from
# a run at frequency_run and is moved to where it falls with the oscillator at
# frequency_start, both runs starting from the same divider state at time 0.
proc measure::start_delay {phi0_edges offset latency period frequency_run frequency_start} {
    if {![llength $phi0_edges]} {
        error "measure: no Phi0 edge to place the reference against"
    }
    if {$frequency_run <= 0 || $frequency_start <= 0} {
        error "measure: frequencies must be positive, not $frequency_run and $frequency_start"
    }
    set phi0 [expr {[lindex $phi0_edges end] * $frequency_run / $frequency_start}]
    set delay [expr {$phi0 + $offset - $latency}]
    return [expr {$delay - $period * floor($delay / $period)}]
}

# Phi0 edges of a run between two runs that start from the same divider state,
# each edge interpolated by index with weight 0 at the first run and 1 at the
# second, up to limit. Edges of the same index must lie within a tenth of
# their spacing of each other, otherwise the runs have lost their pairing.
proc measure::between_runs {first_edges second_edges weight limit} {
    if {![string is double -strict $weight]} {
        error "measure: a weight of '$weight'"
    }
    set edges {}
    foreach first $first_edges second $second_edges {
        if {$first eq "" || $second eq ""} break
        set edge [expr {$first + $weight * ($second - $first)}]
        if {[llength $edges]} {
            set spacing [expr {$first - $previous}]
            if {abs($second - $first) > 0.1 * $spacing} {
                error [format "measure: Phi0 edges at %.3f and %.3f ns do not pair" \
                           [expr {$first * 1e9}] [expr {$second * 1e9}]]
            }
        }
        set previous $first
        if {$edge > $limit} break
        lappend edges $edge
    }
    if {[llength $edges] < 2} {
        error "measure: [llength $edges] paired Phi0 edges before [format %.3f [expr {$limit * 1e9}]] ns, need two or more"
    }
    return $edges
}

# Offset of the first reference edge after enable from the Phi0 edge before it,
# against the lock position, in LSB.
proc measure::start_error {reference_edges phi0_edges enable period lock_position lsb} {
    foreach pair [offsets $reference_edges $phi0_edges $enable [expr {$enable + 2 * $period}]] {
        return [expr {([lindex $pair 1] - $lock_position) / $lsb}]
    }
    error "measure: no reference edge with a Phi0 edge before it in the two cycles after enable"
}

# ---- phase step ----------------------------------------------------------------------
# First PFD-input edge of a reference whose source steps later by step at the
# source edge source_time. That edge follows the one before it by a period and
# the step, within a quarter of the step, and must lie within a quarter period
# of source_time plus the path's latency. Returns its index and time.
proc measure::step_edge {edges source_time latency period step} {
    if {![string is double -strict $step] || $step == 0} {
        error "measure: a step of '$step' s"
    }
    set tolerance [expr {0.25 * abs($step)}]
    set expected [expr {$source_time + $latency}]
    set previous {}
    set index 0
    foreach edge $edges {
        if {$previous ne "" && abs($edge - $previous - $period - $step) <= $tolerance} {
            if {abs($edge - $expected) > 0.25 * $period} {
                error [format "measure: the step reached the PFD at %.3f ns, not at %.3f ns" \
                           [expr {$edge * 1e9}] [expr {$expected * 1e9}]]
            }
            return [list $index $edge]
        }
        set previous $edge
        incr index
    }
    error [format "measure: no reference interval of one period and %.1f ps" [expr {$step * 1e12}]]
}

# Offset at the last of the count pairs before time, and its slope, from a
# least-squares line through them. Returns that pair's time, the offset and
# the slope (s/s, positive while the oscillator runs fast).
proc measure::state_before {pairs time count} {
    if {$count < 2} {
        error "measure: a line needs two or more points, not $count"
    }
    set chosen {}
    foreach pair $pairs {
        if {[lindex $pair 0] < $time} { lappend chosen $pair }
    }
    if {[llength $chosen] < $count} {
        error "measure: [llength $chosen] reference edges before [format %.3f [expr {$time * 1e9}]] ns, need $count"
    }
    set chosen [lrange $chosen end-[expr {$count - 1}] end]
    set last [lindex $chosen end 0]

    set sum_t 0.0
    set sum_y 0.0
    foreach pair $chosen {
        set sum_t [expr {$sum_t + [lindex $pair 0] - $last}]
        set sum_y [expr {$sum_y + [lindex $pair 1]}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set covariance 0.0
    set variance 0.0
    foreach pair $chosen {
        set t [expr {[lindex $pair 0] - $last - $mean_t}]
        set covariance [expr {$covariance + $t * ([lindex $pair 1] - $mean_y)}]
        set variance [expr {$variance + $t * $t}]
    }
    if {$variance <= 0} {
        error "measure: the edges before the step share one time"
    }
    set slope [expr {$covariance / $variance}]
    return [list $last [expr {$mean_y - $slope * $mean_t}] $slope]
}

# ---- model agreement ---------------------------------------------------------------
# Reads a time_ns,offset_error_ps file into a list of {time error} pairs in
# seconds.
proc measure::read_trajectory {path} {
    if {![file exists $path]} {
        error "measure: no trajectory file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "time_ns,offset_error_ps"} {
        error "measure: $path does not start with time_ns,offset_error_ps"
    }
    set pairs {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            error "measure: line $number of $path is not two numbers"
        }
        lassign $fields time offset
        lappend pairs [list [expr {$time * 1e-9}] [expr {$offset * 1e-12}]]
    }
    if {[llength $pairs] < 2} {
        error "measure: $path holds [llength $pairs] lines of data"
    }
    return $pairs
}

# Largest difference between two offset-error trajectories after a phase step,
# each taken against its own mean over the hold window, as a percentage of the
# step given, or else of the first trajectory's initial step. The second is
# interpolated at the first's times, and both share one time axis.
proc measure::agreement {measured modelled hold_start hold_stop {step ""}} {
    set settled_measured [pair_mean $measured $hold_start $hold_stop]
    set settled_modelled [pair_mean $modelled $hold_start $hold_stop]
    if {$step eq ""} {
        set step [expr {[lindex $measured 0 1] - $settled_measured}]
        if {$step == 0} {
            error "measure: the measured trajectory starts at its settled value"
        }
    } elseif {![string is double -strict $step] || $step == 0} {
        error "measure: a step of '$step' s"
    }
    set largest 0.0
    set compared 0
    foreach pair $measured {
        lassign $pair time value
        set other [interpolate_pairs $modelled $time]
        if {$other eq ""} continue
        set difference [expr {($value - $settled_measured) - ($other - $settled_modelled)}]
        set largest [expr {max($largest, abs($difference))}]
        incr compared
    }
    if {$compared < 2} {
        error "measure: the two trajectories share $compared times"
    }
    return [expr {100.0 * $largest / abs($step)}]
}

proc measure::pair_mean {pairs start stop} {
    set values {}
    foreach pair $pairs {
        if {[lindex $pair 0] >= $start && [lindex $pair 0] <= $stop} { lappend values [lindex $pair 1] }
    }
    if {![llength $values]} {
        error "measure: no point of a trajectory in the hold window"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Value of a trajectory at a time, linear between its points, or empty outside.
proc measure::interpolate_pairs {pairs time} {
    set previous {}
    foreach pair $pairs {
        if {[lindex $pair 0] >= $time} {
            if {[lindex $pair 0] == $time} { return [lindex $pair 1] }
            if {$previous eq ""} { return "" }
            lassign $previous time_before value_before
            lassign $pair time_after value_after
            set fraction [expr {($time - $time_before) / ($time_after - $time_before)}]
            return [expr {$value_before + $fraction * ($value_after - $value_before)}]
        }
        set previous $pair
    }
    return ""
}

# ---- frequency and mean ------------------------------------------------------------
# Mean frequency of a clock from its edges in [start, stop].
proc measure::frequency {edges start stop} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $stop} { lappend inside $edge }
    }
    if {[llength $inside] < 2} {
        error "measure: [llength $inside] edges between $start and $stop s, need two or more"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Time average of a waveform over [start, stop], trapezoidal.
proc measure::average {times values start stop} {
    set area 0.0
    set span 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_time < $stop} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set value_left [expr {$previous_value + $slope * ($left - $previous_time)}]
            set value_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
            set span [expr {$span + $right - $left}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$span <= 0.5 * ($stop - $start)} {
        error "measure: the waveform covers [format %.3g $span] s of the [format %.3g [expr {$stop - $start}]] s window"
    }
    return [expr {$area / $span}]
}
