# ------------------------------------------------------------------------------
# pumpmeasure.tcl        charge, lock offsets, INL and spur of the pump
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval pumpmeasure {}

# Select of one cell for a code, as decode gives it: the first code cells of
# the array for codes below 16, and the cells from code - 16 up for the others.
proc pumpmeasure::select {code cell} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "pumpmeasure: code '$code' is not 0 to 31"
    }
    expr {$code < 16 ? $cell < $code : $cell >= $code - 16}
}

proc pumpmeasure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "pumpmeasure: $what is '$value', not a number"
    }
    return $value
}

# Samples of a waveform inside [start, stop], with the window's ends
# interpolated in. The waveform must cover the whole window.
proc pumpmeasure::window {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "pumpmeasure: times and values differ in length"
    }
    if {$stop <= $start} {
        error "pumpmeasure: the window \[$start, $stop\] is empty"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "pumpmeasure: the waveform does not cover \[[format %.4g $start], [format %.4g $stop]\] s"
    }
    set inside_times {}
    set inside_values {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_time < $stop} {
            set slope [expr {$time > $previous_time ? ($value - $previous_value) / ($time - $previous_time) : 0.0}]
            if {![llength $inside_times]} {
                lappend inside_times $start
                lappend inside_values [expr {$previous_value + $slope * ($start - $previous_time)}]
            }
            if {$time < $stop} {
                lappend inside_times $time
                lappend inside_values $value
            } else {
                lappend inside_times $stop
                lappend inside_values [expr {$previous_value + $slope * ($stop - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [list $inside_times $inside_values]
}

# ---- charge ----------------------------------------------------------------------
# Integral of a piecewise-linear current over [start, stop].
proc pumpmeasure::charge {times values start stop} {
    lassign [window $times $values $start $stop] times values
    set total 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set total [expr {$total + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $total
}

# Extra charge of the cycles after a step: the charge of each of cycles
# reference periods from start, less the charge of the last of them, summed.
# The last cycle stands for the steady charge of the new code.
proc pumpmeasure::step_charge {times values start cycles period} {
    if {![string is integer -strict $cycles] || $cycles < 2} {
        error "pumpmeasure: $cycles cycles after the step, need two or more"
    }
    number $period period
    if {$period <= 0} {
        error "pumpmeasure: period $period is not positive"
    }
    set charges {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend charges [charge $times $values [expr {$start + $cycle * $period}] \
                             [expr {$start + ($cycle + 1) * $period}]]
    }
    set steady [lindex $charges end]
    set total 0.0
    foreach value [lrange $charges 0 end-1] {
        set total [expr {$total + $value - $steady}]
    }
    return $total
}

# ---- Fourier component -------------------------------------------------------------
# Peak amplitude of the component at frequency over [start, stop], which must
# hold whole cycles. The line through the window's two ends is removed first,
# so a steady drift adds nothing. Each linear segment is integrated exactly.
proc pumpmeasure::fourier {times values start stop frequency} {
    number $frequency frequency
    if {$frequency <= 0} {
        error "pumpmeasure: frequency $frequency is not positive"
    }
    set span [expr {double($stop) - $start}]
    set cycles [expr {$span * $frequency}]
    if {$cycles < 0.5 || abs($cycles - round($cycles)) > 1e-6 * $cycles} {
        error "pumpmeasure: [format %.6g $cycles] cycles in the window, not a whole number"
    }
    lassign [window $times $values $start $stop] times values
    set first [lindex $values 0]
    set drift [expr {([lindex $values end] - $first) / $span}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous_time {}
    foreach time $times value $values {
        set local [expr {$time - $start}]
        set level [expr {$value - $first - $drift * $local}]
        if {$previous_time ne "" && $local > $previous_time} {
            set slope [expr {($level - $previous_level) / ($local - $previous_time)}]
            set real [expr {$real + $slope * (cos($omega * $local) - cos($omega * $previous_time))}]
            set imaginary [expr {$imaginary - $slope * (sin($omega * $local) - sin($omega * $previous_time))}]
        }
        set previous_time $local
        set previous_level $level
    }
    return [expr {2.0 / $span * hypot($real, $imaginary) / $omega ** 2}]
}

# ---- lock offsets and INL ------------------------------------------------------------
# Charge per LSB from one code's net charge with the reference in place and
# with it moved by shift LSB (positive when late). A late reference shortens
# UP and lengthens DN, so the charge must fall as the reference comes later.
proc pumpmeasure::charge_per_lsb {in_place moved shift} {
    foreach {value what} [list $in_place "the charge in place" $moved "the charge with the reference moved" \
                              $shift "the shift"] {
        number $value $what
    }
    if {abs($shift) < 0.25} {
        error "pumpmeasure: a shift of $shift LSB is too small to give the charge per LSB"
    }
    set slope [expr {($in_place - $moved) / double($shift)}]
    if {$slope <= 0} {
        error "pumpmeasure: the charge rose by [format %.4g [expr {-$slope}]] C an LSB as the reference came later"
    }
    return $slope
}

# Lock offset of a code in LSB: where the reference must sit for no net charge,
# from its measured place against the code and the cycle's net charge.
proc pumpmeasure::offset {place_error charge slope} {
    number $place_error "the place error"
    number $charge "the charge"
    if {$slope <= 0} {
        error "pumpmeasure: a charge per LSB of $slope"
    }
    return [expr {$place_error + $charge / $slope}]
}

# End-point INL of the offsets of codes 0 to N-1: code c sits at c + offset_c,
# and the line through the first and last code is removed.
proc pumpmeasure::endpoint_inl {offsets} {
    set count [llength $offsets]
    if {$count < 3} {
        error "pumpmeasure: $count offsets, need three or more"
    }
    set index 0
    foreach value $offsets {
        number $value "the offset of code $index"
        incr index
    }
    set first [lindex $offsets 0]
    set gain [expr {([lindex $offsets end] - $first) / double($count - 1)}]
    set result {}
    set code 0
    foreach value $offsets {
        lappend result [expr {$value - $first - $gain * $code}]
        incr code
    }
    return $result
}

# ---- worst case ------------------------------------------------------------------------
# Key and value of the largest value of a dict, or of the largest magnitude
# (returned with its sign).
proc pumpmeasure::worst {values {magnitude 0}} {
    if {![dict size $values]} {
        error "pumpmeasure: nothing to pick the worst from"
    }
    set best {}
    dict for {key value} $values {
        number $value "the value for $key"
        set size [expr {$magnitude ? abs($value) : $value}]
        if {$best eq "" || $size > $best_size} {
            set best [list $key $value]
            set best_size $size
        }
    }
    return $best
}

# Spur in dBc from the vctrl ripple amplitude at the reference frequency:
# a peak deviation Kvco times amplitude gives sidebands of half the index.
proc pumpmeasure::spur_dbc {kvco amplitude reference} {
    foreach {value what} [list $kvco Kvco $amplitude "the ripple amplitude" $reference "the reference frequency"] {
        number $value $what
        if {$value <= 0} {
            error "pumpmeasure: $what is $value, not positive"
        }
    }
    return [expr {20.0 * log10($kvco * $amplitude / (2.0 * $reference))}]
}
