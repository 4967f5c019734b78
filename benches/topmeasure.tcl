# ------------------------------------------------------------------------------
# topmeasure.tcl         logic trace and preset checks of the top bench
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval topmeasure {}

# ---- logic trace -----------------------------------------------------------------
# Reads a VCD file into a dict of full signal name (scopes joined by dots) to a
# list of {time value} pairs, times in seconds and values as written (one
# character for a scalar, the bits of a vector without the leading b).
proc topmeasure::read_vcd {path} {
    if {![file exists $path]} {
        error "topmeasure: no trace file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set units {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    set scale ""
    set scopes {}
    set codes [dict create]
    set sizes [dict create]
    set trace [dict create]
    set defined 0
    # Icarus writes parameter values before the first time mark
    set time 0.0
    set tokens [regexp -all -inline {\S+} $text]
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        if {!$defined} {
            switch -- $token {
                {$timescale} {
                    set body ""
                    while {[incr index] < $count && [lindex $tokens $index] ne {$end}} {
                        append body [lindex $tokens $index]
                    }
                    if {![regexp {^(1|10|100)(s|ms|us|ns|ps|fs)$} $body -> factor unit]} {
                        error "topmeasure: timescale '$body' in $path"
                    }
                    set scale [expr {$factor * [dict get $units $unit]}]
                }
                {$scope} {
                    lappend scopes [lindex $tokens [expr {$index + 2}]]
                    incr index 3
                }
                {$upscope} {
                    set scopes [lrange $scopes 0 end-1]
                    incr index
                }
                {$var} {
                    set size [lindex $tokens [expr {$index + 2}]]
                    set code [lindex $tokens [expr {$index + 3}]]
                    if {![string is entier -strict $size] || $size < 1} {
                        error "topmeasure: size '$size' of a signal in $path"
                    }
                    dict set sizes $code $size
                    set name [join [concat $scopes [list [lindex $tokens [expr {$index + 4}]]]] .]
                    dict lappend codes $code $name
                    dict set trace $name {}
                    while {[incr index] < $count && [lindex $tokens $index] ne {$end}} {}
                }
                {$enddefinitions} {
                    incr index
                    set defined 1
                }
                default {
                    if {[string index $token 0] eq "\$"} {
                        while {[incr index] < $count && [lindex $tokens $index] ne {$end}} {}
                    }
                }
            }
            continue
        }

        if {$token in {$dumpvars $dumpall $dumpon $dumpoff $end}} continue
        if {$token eq {$comment}} {
            while {[incr index] < $count && [lindex $tokens $index] ne {$end}} {}
            continue
        }
        set first [string index $token 0]
        if {$first eq "#"} {
            set ticks [string range $token 1 end]
            if {![string is entier -strict $ticks]} {
                error "topmeasure: time '$token' in $path"
            }
            set time [expr {$ticks * $scale}]
            continue
        }
        if {$first in {b B r R}} {
            set value [string range $token 1 end]
            set code [lindex $tokens [incr index]]
        } elseif {$first in {0 1 x X z Z}} {
            set value $first
            set code [string range $token 1 end]
        } else {
            error "topmeasure: '$token' in $path is not a value change"
        }
        if {![dict exists $codes $code]} {
            error "topmeasure: value change of an undeclared signal '$code' in $path"
        }
        if {$first in {b B} && ![regexp {^[01xzXZ]+$} $value]} {
            error "topmeasure: vector value '$value' in $path"
        }
        # a vector written short is extended by its leftmost x or z, else by 0
        set value [string tolower $value]
        if {$first in {b B}} {
            set short [expr {[dict get $sizes $code] - [string length $value]}]
            if {$short > 0} {
                set fill [expr {[string index $value 0] in {x z} ? [string index $value 0] : "0"}]
                set value [string repeat $fill $short]$value
            }
        }
        foreach name [dict get $codes $code] {
            dict lappend trace $name [list $time $value]
        }
    }
    if {$scale eq ""} {
        error "topmeasure: no timescale in $path"
    }
    if {!$defined} {
        error "topmeasure: no end of definitions in $path"
    }
    return $trace
}

proc topmeasure::changes {trace name} {
    if {![dict exists $trace $name]} {
        error "topmeasure: no signal $name in the trace"
    }
    set list [dict get $trace $name]
    if {![llength $list]} {
        error "topmeasure: $name never has a value"
    }
    return $list
}

# Time of the rise after which a scalar stays high to the end of the trace.
proc topmeasure::rise_time {trace name} {
    set previous ""
    set rise ""
    foreach change [changes $trace $name] {
        lassign $change time value
        if {$value eq "1" && $previous ne "1"} { set rise $time }
        set previous $value
    }
    if {$previous ne "1" || $rise eq ""} {
        error "topmeasure: $name does not end high after a rise"
    }
    return $rise
}

# Rises of a scalar after start and up to stop.
proc topmeasure::rising_count {trace name start stop} {
    set previous ""
    set count 0
    foreach change [changes $trace $name] {
        lassign $change time value
        if {$value eq "1" && $previous eq "0" && $time > $start && $time <= $stop} { incr count }
        set previous $value
    }
    return $count
}

# Last value of a vector or scalar as an integer.
proc topmeasure::final_value {trace name} {
    set value [lindex [changes $trace $name] end 1]
    if {![regexp {^[01]+$} $value]} {
        error "topmeasure: $name ends at '$value'"
    }
    return [expr "0b$value"]
}

proc topmeasure::gray_to_binary {bits} {
    set binary 0
    set last 0
    foreach bit [split $bits ""] {
        set last [expr {$last ^ $bit}]
        set binary [expr {2 * $binary + $last}]
    }
    return $binary
}

# Steps of a Gray count after start and up to stop. Every change must move the
# count up by exactly one.
proc topmeasure::gray_steps {trace name start stop} {
    set previous ""
    set steps 0
    foreach change [changes $trace $name] {
        lassign $change time value
        if {$time <= $start || $time > $stop} {
            set previous $value
            continue
        }
        if {![regexp {^[01]+$} $value] || ![regexp {^[01]+$} $previous]} {
            error "topmeasure: $name is '$value' after '$previous' at [format %.4g $time] s"
        }
        set width [string length $value]
        set before [gray_to_binary $previous]
        set after [gray_to_binary $value]
        if {$after != ($before + 1) % (1 << $width)} {
            error "topmeasure: $name steps from $before to $after at [format %.4g $time] s"
        }
        incr steps
        set previous $value
    }
    return $steps
}

# ---- preset and logic words at the analog pins -------------------------------------
# Means of a waveform over consecutive windows of one period from time 0 to
# stop, trapezoidal, so that ripple at multiples of the window's frequency
# cancels. Returns the end time of the last window that lies outside
# target +- tolerance, or 0 when none does. It fails when the last window
# itself lies outside.
proc topmeasure::settle_time {times values target tolerance period stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "topmeasure: times and values differ in length or hold under two samples"
    }
    set windows [expr {int(floor($stop / $period + 1e-9))}]
    if {$windows < 1} {
        error "topmeasure: no whole window of [format %.3g $period] s before [format %.3g $stop] s"
    }
    for {set index 0} {$index < $windows} {incr index} {
        set area($index) 0.0
        set span($index) 0.0
    }
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $previous_time} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set left $previous_time
            while {$left < $time} {
                set index [expr {int(floor($left / $period + 1e-9))}]
                if {$index >= $windows} break
                set right [expr {min($time, ($index + 1) * $period)}]
                if {$right <= $left} { set right $time }
                set value_left [expr {$previous_value + $slope * ($left - $previous_time)}]
                set value_right [expr {$previous_value + $slope * ($right - $previous_time)}]
                set area($index) [expr {$area($index) + 0.5 * ($value_left + $value_right) * ($right - $left)}]
                set span($index) [expr {$span($index) + $right - $left}]
                set left $right
            }
        }
        set previous_time $time
        set previous_value $value
    }

    set settled 0.0
    for {set index 0} {$index < $windows} {incr index} {
        if {$span($index) < 0.5 * $period} {
            error "topmeasure: window [expr {$index + 1}] holds [format %.3g $span($index)] s of samples"
        }
        set mean [expr {$area($index) / $span($index)}]
        if {abs($mean - $target) > $tolerance} {
            set settled [expr {($index + 1) * $period}]
            set last_mean $mean
        }
    }
    if {$settled >= $windows * $period} {
        error [format "topmeasure: the last window's mean %.4f is more than %.4f from %.4f" \
                   $last_mean $tolerance $target]
    }
    return $settled
}

# Integer on a group of logic nets at the end of a waveform table, the first
# name being the least significant bit. A net between 20 and 80 percent of
# the supply fails.
proc topmeasure::bus_value {table names vdd} {
    set value 0
    set weight 1
    foreach name $names {
        if {![dict exists $table $name]} {
            error "topmeasure: no column $name"
        }
        set level [lindex [dict get $table $name] end]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error [format "topmeasure: %s ends at %.3f V, neither low nor high" $name $level]
        }
        if {$level >= 0.8 * $vdd} { incr value $weight }
        set weight [expr {2 * $weight}]
    }
    return $value
}

# ---- judgement -------------------------------------------------------------------
# Decides what the top run showed, from its waveform table and its logic trace.
# Returns one {name value seen} triple a line, value "none" where the figure
# could not be taken, and the reasons for those in a list of messages:
# {lines messages}.
proc topmeasure::judge {table trace settings} {
    dict with settings {}
    set times [dict get $table time]
    set threshold [expr {$vdd / 2.0}]
    set from [expr {$stop - $window}]
    set lines {}
    set messages {}

    # reset, as the logic's own synchroniser released it
    if {[catch {rise_time $trace $scope.rst_ref_n} released]} {
        lappend messages $released
        lappend lines [list reset_released_ns none 0]
    } else {
        lappend lines [list reset_released_ns [format %.1f [expr {$released * 1e9}]] \
                           [expr {$released > $release_time && $released < $start_time}]]
    }

    # preset ladder and vctrl on it, averaged over reference cycles
    if {[catch {
        set ladder [measure::average $times [dict get $table vmid] $from $stop]
        set settled [settle_time $times [dict get $table vctrl] $ladder $preset_margin \
                         [expr {1.0 / $reference_hz}] $stop]
    } message]} {
        lappend messages $message
        lappend lines [list preset_level_v none 0] [list preset_reached_ns none 0]
    } else {
        lappend lines [list preset_level_v [format %.4f $ladder] \
                           [expr {abs($ladder - $preset_level) <= $ladder_margin}]]
        lappend lines [list preset_reached_ns [format %.1f [expr {$settled * 1e9}]] [expr {$settled < $from}]]
    }

    # logic clocks over the last window, clk_fb4 against clk_out
    set clocks {}
    foreach clock {clk_ref4 clk_fb4 clk_out} {
        if {[catch {
            measure::frequency [measure::rising_edges $times [dict get $table $clock] $threshold] $from $stop
        } frequency]} {
            lappend messages "$clock: $frequency"
            set frequency 0.0
        }
        dict set clocks $clock $frequency
    }
    set reference4 [expr {$reference_hz / 4.0}]
    set output [dict get $clocks clk_out]
    set ratio [expr {$output > 0 ? [dict get $clocks clk_fb4] * 4 * $divide / $output : 0.0}]
    lappend lines [list clk_ref4_mhz [format %.4f [expr {[dict get $clocks clk_ref4] * 1e-6}]] \
                       [expr {abs([dict get $clocks clk_ref4] / $reference4 - 1.0) <= $ratio_margin}]]
    lappend lines [list clk_fb4_mhz [format %.4f [expr {[dict get $clocks clk_fb4] * 1e-6}]] \
                       [expr {abs($ratio - 1.0) <= $ratio_margin}]]

    # the Gray count against the clk_fb4 edges that reached the logic, and
    # those against the edges at the divider's output
    if {[catch {
        set fb_released [rise_time $trace $scope.rst_fb_n]
        set steps [gray_steps $trace $scope.fb_gray $fb_released $stop]
        set edges [rising_count $trace $scope.clk_fb4 $fb_released $stop]
        set divided 0
        foreach edge [measure::rising_edges $times [dict get $table clk_fb4] $threshold] {
            if {$edge > $fb_released && $edge <= $stop} { incr divided }
        }
    } message]} {
        lappend messages $message
        lappend lines [list gray_count_steps none 0] [list clk_fb4_edges_in_logic none 0]
    } else {
        lappend lines [list gray_count_steps $steps [expr {$steps > 0 && abs($steps - $edges) <= 1}]]
        lappend lines [list clk_fb4_edges_in_logic $edges [expr {$edges > 0 && abs($edges - $divided) <= 1}]]
    }

    # first band word at the core's pins, and the sequencer in its first settling
    foreach name {band preset_sel icp_scale} {
        if {[catch {bus_value $table [list ${name}0 ${name}1 ${name}2] $vdd} value]} {
            lappend messages $value
            lappend lines [list ${name}_word none 0]
        } else {
            lappend lines [list ${name}_word $value [expr {$value == [dict get $settings $name]}]]
        }
    }
    if {[catch {final_value $trace $scope.control.state} value]} {
        lappend messages $value
        lappend lines [list sequencer_state none 0]
    } else {
        lappend lines [list sequencer_state $value [expr {$value == $state}]]
    }
    return [list $lines $messages]
}
