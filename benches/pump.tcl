# ------------------------------------------------------------------------------
# pump.tcl               rotation INL and reference spur over all codes
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/pump.tcl                      (from signoff, per corner and sample)
#        tclsh benches/pump.tcl --corner tt [--dir FOLDER] [--settle N]

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches parameters.tcl]
source [file join $root benches pumpmeasure.tcl]

# ---- settings ------------------------------------------------------------------
set period        4e-9
set lsb           125e-12
set reference_hz  250e6
set window_ends   {0.65 1.05}
set kvco_points   {0.60 0.70 1.00 1.10}
set window_centre 0.85
set band_reach    0.12
set icp_scale     3
set settle        1
set first_extra   3
set coarse_extra  4
set calibration   6
set step_cycles   4
set max_step      20p
set edge          60e-12
set phi0_first    1e-9
set arm_time      4e-9

# estimated delays: refbuf, retime behind the strobe
set refbuf_delay  95e-12
set retime_delay  100e-12

# Bands expected to hold 2.0 GHz near the window's centre. The search below
# moves to a neighbour when the lock voltage lies far from the centre.
set band_guess    {tt 4 slow 6 fast 1}

# ---- options -------------------------------------------------------------------
set corner ""
set folder ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --corner { set corner [lindex $argv [incr index]] }
        --dir    { set folder [lindex $argv [incr index]] }
        --settle { set settle [lindex $argv [incr index]] }
        default {
            puts stderr "pump.tcl: unknown option $option"
            exit 2
        }
    }
}
if {![string is integer -strict $settle] || $settle < 1} {
    puts stderr "pump.tcl: --settle takes a count of one or more cycles"
    exit 2
}

if {[catch {parameters::session $root $corner $folder pump-$corner} session]} {
    puts stderr "pump.tcl: $session"
    exit 2
}
dict with session {}

proc fail {message} {
    puts stderr "pump.tcl: $message"
    puts [format "cpu_minutes = %.2f" [expr {[parameters::cpu_seconds] / 60.0}]]
    exit 1
}

# ---- segments ------------------------------------------------------------------
# One segment a code, codes 0 to 31 in turn, each applied in the quiet half of
# its predecessor and measured over its last cycle. Code 0 also waits for the
# arm release and for the operating point to settle, and code
# 16 for the release after the coarse change. A last segment repeats code 31
# with the reference one LSB early, for the charge per LSB.
#
# A cycle's net charge leaves its mean current across the filter's R, so cp
# shifts by tens of millivolts and the pumps' charge follows with the filter's
# time constants (about 20 ns). Offsets and charge per LSB are both taken once
# cp has followed, so that this open-loop gain cancels in their ratio. The
# calibration comes after the codes because its large charge would disturb
# them. Code 31 in place and then code 0 come last, so that step 31 to 0
# follows two cycles of its old code as step 15 to 16 does among the codes.
proc segments {} {
    global settle first_extra coarse_extra calibration step_cycles
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        set cycles [expr {$settle + 1}]
        if {$code == 0} { incr cycles $first_extra }
        if {$code == 16} { incr cycles $coarse_extra }
        lappend result [dict create code $code shift 0 cycles $cycles extra 0]
    }
    lappend result [dict create code 31 shift -1 cycles $calibration extra 0]
    foreach {code cycles} [list 31 [expr {$settle + 1}] 0 $step_cycles] {
        lappend result [dict create code $code shift 0 cycles $cycles extra 1]
    }
    return $result
}

# Application time of every segment and the end of the last one. Codes below
# 16 change in the quiet middle before Phi0, the others 2 ns later, so the
# first coarse 1 segment is 2 ns longer. The code follows the strobe by the
# retime delay. decode loads the selects one strobe later, but the deck moves
# them with the reference place, which stands for the lock position that they
# set; at a coarse step the PFDC holds both detectors past that strobe.
proc timeline {segments} {
    global period retime_delay
    set times {}
    set time $retime_delay
    set previous {}
    foreach segment $segments {
        set coarse [expr {[dict get $segment code] >= 16}]
        if {$previous ne "" && $coarse != $previous} {
            set time [expr {$time + $period / 2}]
        }
        lappend times $time
        set time [expr {$time + [dict get $segment cycles] * $period}]
        set previous $coarse
    }
    return [list $times $time]
}

# ---- stimulus ------------------------------------------------------------------
proc pwl {points} {
    return "pwl([join [lmap value $points {format %.6e $value}] { }])"
}

# Reference edge of every cycle at its code's place, less the refbuf delay.
# A cycle takes the code of the last segment applied half a nanosecond or
# more before that place.
proc reference_wave {segments times stop} {
    global period lsb edge phi0_first refbuf_delay vdd
    set points [list 0 0]
    for {set cycle 0} {$phi0_first + $cycle * $period < $stop} {incr cycle} {
        set owner {}
        foreach segment $segments time $times {
            set place [expr {$phi0_first + $cycle * $period + ([dict get $segment code] + [dict get $segment shift]) * $lsb}]
            if {$time <= $place - 0.5e-9} { set owner $place }
        }
        if {$owner eq ""} continue
        set rise [expr {$owner - $refbuf_delay}]
        lappend points [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $vdd
        lappend points [expr {$rise + $period / 2 - $edge / 2}] $vdd [expr {$rise + $period / 2 + $edge / 2}] 0
    }
    return [pwl $points]
}

# Inverted select of one cell, for the inverter that stands in for decode's
# output stage.
proc select_wave {segments times cell} {
    global edge vdd
    set level {}
    set points {}
    foreach segment $segments time $times {
        set next [expr {[pumpmeasure::select [dict get $segment code] $cell] ? 0 : $vdd}]
        if {$level eq ""} {
            lappend points 0 $next
        } elseif {$next != $level} {
            lappend points [expr {$time - $edge / 2}] $level [expr {$time + $edge / 2}] $next
        }
        set level $next
    }
    return [pwl $points]
}

# PFD arm as the PFDC gives it: released in the quiet middle before the first
# Phi0 edge, held low for one cycle from the coarse change and released again
# in the new quiet middle. The PFDC itself is left out of this deck, because
# its flops switch on every div2 edge and cost more than the rest together.
proc arm_wave {segments times} {
    global edge vdd arm_time period
    set points [list 0 0 [expr {$arm_time - $edge / 2}] 0 [expr {$arm_time + $edge / 2}] $vdd]
    set previous {}
    foreach segment $segments time $times {
        set coarse [expr {[dict get $segment code] >= 16}]
        if {$previous ne "" && $coarse != $previous} {
            lappend points [expr {$time - $edge / 2}] $vdd [expr {$time + $edge / 2}] 0
            lappend points [expr {$time + $period - $edge / 2}] 0 [expr {$time + $period + $edge / 2}] $vdd
        }
        set previous $coarse
    }
    return [pwl $points]
}

# ---- deck ------------------------------------------------------------------------
proc deck {name vcp capacitance segments times stop} {
    global edge period phi0_first icp_scale max_step vdd
    set lines {}
    lappend lines ".param vcp=$vcp"
    lappend lines "" "* ---- supplies"
    lappend lines "vsup     vdd      0        {vdd}"

    lappend lines "" "* ---- reference, divider outputs and arm through their source impedances"
    lappend lines "vref     refsrc   0        [reference_wave $segments $times $stop]"
    lappend lines "rref     refsrc   ref      50"
    set low [expr {$phi0_first - $edge / 2}]
    set high [format %.6e [expr {$period / 2 - $edge}]]
    lappend lines [format "vphi0    p0src    0        pulse(0 {vdd} %.6e %.6e %.6e %s %.6e)" $low $edge $edge $high $period]
    lappend lines [format "vphi180  p1src    0        pulse({vdd} 0 %.6e %.6e %.6e %s %.6e)" $low $edge $edge $high $period]
    lappend lines "varm     armsrc   0        [arm_wave $segments $times]"
    lappend lines "rphi0    p0src    phi0     100"
    lappend lines "rphi180  p1src    phi180   100"
    lappend lines "rarm     armsrc   arm      100"

    lappend lines "" "* ---- logic levels through a gate's impedance"
    set levels [dict create preset 0 preset_sel0 0 preset_sel1 0 preset_sel2 0]
    foreach bit {0 1 2} level [parameters::bits $icp_scale 3] { dict set levels icp_scale$bit $level }
    dict for {net level} $levels {
        lappend lines [format "v%-11s s%-11s 0 %s" $net $net [expr {$level ? "{vdd}" : "0"}]]
        lappend lines [format "r%-11s s%-11s %s 1k" $net $net $net]
    }

    lappend lines "" "* ---- cell selects, each from an inverter the size of decode's output stage"
    for {set cell 0} {$cell < 16} {incr cell} {
        lappend lines [format "vs%-9s ss%-9s 0 %s" $cell $cell [select_wave $segments $times $cell]]
        lappend lines [format "xsp%-8s sel%-8s ss%s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26" $cell $cell $cell]
        lappend lines [format "xsn%-8s sel%-8s ss%s 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84" $cell $cell $cell]
    }

    lappend lines "" "* ---- reference path and detectors"
    lappend lines [parameters::instance xrefbuf refbuf {ref ref out_p ref_p out_q ref_q out_r ref_r vdd vdd vss 0}]
    lappend lines [parameters::instance xpfdp pfd {ref ref_p fb phi0 arm arm up upp upb upbp dn dnp dnb dnbp vdd vdd vss 0}]
    lappend lines [parameters::instance xpfdq pfd {ref ref_q fb phi180 arm arm up upq upb upbq dn dnq dnb dnbq vdd vdd vss 0}]
    lappend lines "* estimated wire loads, as in the core"
    foreach {net value} {ref_p 9f ref_q 9f ref_r 9f arm 9f phi0 12f phi180 12f
                         upp 6f upbp 6f dnp 6f dnbp 6f upq 6f upbq 6f dnq 6f dnbq 6f} {
        lappend lines [format "cw%-10s %-11s 0 %s" $net $net $value]
    }
    lappend lines "* inputs left out of this deck, estimated: retime and clkdiv4 on ref_r, the"
    lappend lines "* PFDC on Phi0, Phi180 and on UP and DN of both detectors"
    foreach {net value} {ref_r 8f phi0 3f phi180 3f upp 2f dnp 2f upq 2f dnq 2f} {
        lappend lines [format "cin%-9s %-11s 0 %s" $net $net $value]
    }

    lappend lines "" "* ---- pump drivers, pumps, bias and filter"
    set drive {upp upbp dnp dnbp upq upbq dnq dnbq}
    set gates {gupp gupbp gdnp gdnbp gupq gupbq gdnq gdnbq}
    set nets [dict create vdd vdd vss 0]
    foreach net [concat $drive $gates] { dict set nets $net $net }
    lappend lines [parameters::instance xpumpdrv pumpdrv $nets]
    lappend lines "* estimated wire loads, the switch gates outside the drawn pump"
    foreach net $gates { lappend lines [format "cw%-10s %-11s 0 10f" $net $net] }
    set nets [dict create cp cp vrep vrep ibp ibp ibn ibn vcasp vcasp vcasn vcasn repmid repmid vdd vdd vss 0]
    foreach net $gates { dict set nets $net $net }
    for {set cell 0} {$cell < 16} {incr cell} { dict set nets sel$cell sel$cell }
    lappend lines [parameters::instance xpump pump $nets]
    set nets [dict create ibias ibias ibp ibp ibn ibn vrep vrep cp cp vmid vmid repmid repmid \
                  vcasp vcasp vcasn vcasn vdd vdd vss 0]
    foreach bit {0 1 2} {
        dict set nets icp_scale$bit icp_scale$bit
        dict set nets preset_sel$bit preset_sel$bit
    }
    lappend lines [parameters::instance xbias bias $nets]
    lappend lines "* vmeas carries the pump's charge into the filter"
    lappend lines "vmeas    cp       cpf      0"
    lappend lines [parameters::instance xlpf lpf {cp cpf vctrl vctrl vmid vmid preset preset vdd vdd vss 0}]
    lappend lines "* the oscillator's vctrl node, measured on the lock band at this end of the window"
    lappend lines [format "cvco     vctrl    0        %.6e" $capacitance]
    lappend lines "* stand-in for the oscillator's diode-connected tail reference, estimated"
    lappend lines "xload    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5"

    # The bias cell does not converge by plain Newton iteration, and the gmin
    # stepping it falls back on drives the filter varactor's cosh out of range
    # unless the filter and bias nodes are nodeset.
    lappend lines "" "* ---- start at this end of the window"
    lappend lines ".ic v(cp)={vcp} v(cpf)={vcp} v(xlpf.c1top)={vcp} v(vctrl)={vcp}"
    lappend lines ".nodeset v(cp)={vcp} v(cpf)={vcp} v(vctrl)={vcp} v(xlpf.c1top)={vcp}"
    lappend lines ".nodeset v(xlpf.xc1b.p2)={vcp} v(xlpf.xr1.rb)={vcp} v(xlpf.xr3.rb)={vcp}"
    lappend lines ".nodeset v(vrep)={vcp} v(repmid)={vcp} v(ibp)=1.07 v(ibn)=0.82 v(ibias)=0.8"
    lappend lines ".options method=trap rshunt=1e12 klu"
    lappend lines ".control"
    lappend lines "save v(ref_p) v(ref_q) v(phi0) v(phi180) i(vmeas) v(vctrl) v(arm)"
    lappend lines [format "tran 2p %.6e 0 %s" [expr {$stop + 0.2e-9}] $max_step]
    lappend lines "wrdata $name.dat v(ref_p) v(ref_q) v(phi0) v(phi180) i(vmeas) v(vctrl) v(arm)"
    lappend lines "quit" ".endc"
    return [join $lines \n]
}

# ---- oscillator: lock band, Kvco and the vctrl node -------------------------------
# Voltage at which band reaches the target, linear between two points.
proc target_voltage {points frequencies target} {
    lassign $points low high
    lassign $frequencies f_low f_high
    if {$f_high <= $f_low} {
        error "the oscillator does not rise with vctrl ([format %.4g $f_low] to [format %.4g $f_high] Hz)"
    }
    return [expr {$low + ($target - $f_low) * ($high - $low) / ($f_high - $f_low)}]
}

if {![dict exists $band_guess $corner]} {
    set band_guess [dict create $corner 4]
}
set target [expr {$reference_hz * 8}]
if {[catch {
    parameters::configure $folder $header $netlist $vdd $root
    lassign $kvco_points v_a v_b v_c v_d

    # Bands rise in frequency with their number. A band whose lock voltage lies
    # more than band_reach from the centre is compared with its neighbour.
    set band [dict get $band_guess $corner]
    set tried {}
    while 1 {
        set frequencies [parameters::oscillator_points $band [list $v_b $v_c] {} _pump]
        set vlock [target_voltage [list $v_b $v_c] $frequencies $target]
        dict set tried $band [list $vlock $frequencies]
        set distance [expr {$vlock - $window_centre}]
        set next [expr {$distance < 0 ? $band - 1 : $band + 1}]
        if {abs($distance) <= $band_reach || $next < 0 || $next > 7 || [dict exists $tried $next]} break
        set band $next
    }
    dict for {candidate result} $tried {
        if {abs([lindex $result 0] - $window_centre) < abs([lindex [dict get $tried $band] 0] - $window_centre)} {
            set band $candidate
        }
    }
    lassign [dict get $tried $band] vlock frequencies
    lassign $frequencies f_b f_c
    lassign [parameters::oscillator_points $band [list $v_a $v_d] {} _pump_ends] f_a f_d
    set kvco [list [expr {($f_b - $f_a) / ($v_b - $v_a)}] [expr {($f_d - $f_c) / ($v_d - $v_c)}]]
    set capacitances {}
    foreach vcp $window_ends {
        lappend capacitances [parameters::node_capacitance $band $vcp]
    }
} message]} {
    fail $message
}

# ---- pump runs ---------------------------------------------------------------------
set segments [segments]
lassign [timeline $segments] times stop
set half [expr {$vdd / 2.0}]
set results {}
foreach vcp $window_ends capacitance $capacitances kvco_end $kvco {
    set tag [format cp%03d [expr {round($vcp * 100)}]]
    set name pump_$tag
    if {[catch {
        parameters::run $name [deck $name $vcp $capacitance $segments $times $stop]
        set table [parameters::table $name {ref_p ref_q phi0 phi180 charge vctrl arm}]
    } message]} {
        fail $message
    }
    set time [dict get $table time]
    foreach net {ref_p ref_q phi0 phi180 arm} {
        set rise($net) [measure::rising_edges $time [dict get $table $net] $half]
    }
    set inverted [lmap value [dict get $table arm] {expr {$vdd - $value}}]
    set arm_fall [measure::rising_edges $time $inverted $half]

    if {[catch {
        set first_release [lindex $rise(arm) 0]
        if {$first_release eq ""} {
            error "arm never rose"
        }

        # each segment's last cycle, and the cycle before it
        set charges {}
        set settling {}
        set places {}
        set ripple {}
        set count [llength $segments]
        # The coarse-step segments at the end are read only for their step charge.
        for {set index 0} {$index < $count} {incr index} {
            set segment [lindex $segments $index]
            if {[dict get $segment extra]} break
            set end [expr {$index + 1 < $count ? [lindex $times [expr {$index + 1}]] : $stop}]
            if {$index + 1 < $count && [dict get [lindex $segments $index+1] extra]} {
                set end [expr {[lindex $times $index] + [dict get $segment cycles] * $period}]
            }
            set start [expr {$end - $period}]
            set before [expr {$start - $period}]
            set armed {}
            foreach rising $rise(arm) { if {$rising < $before} { set armed $rising } }
            if {$armed eq ""} {
                error "the PFDs were not armed before the cycles of code [dict get $segment code]"
            }
            foreach fall $arm_fall {
                if {$fall > $armed && $fall < $end} {
                    error "arm fell at [format %.4g $fall] s, in the cycles of code [dict get $segment code]"
                }
            }
            set code [dict get $segment code]
            lappend charges [pumpmeasure::charge $time [dict get $table charge] $start $end]
            lappend settling [pumpmeasure::charge $time [dict get $table charge] $before $start]
            lappend places [measure::position_error $rise(ref_p) $rise(ref_q) $rise(phi0) $rise(phi180) $code $start $end]
            lappend ripple [pumpmeasure::fourier $time [dict get $table vctrl] $start $end $reference_hz]
        }

        # charge per LSB from the moved copy of code 31, which follows code 31
        set moved [lsearch -exact [lmap segment $segments {dict get $segment shift}] -1]
        set slope [pumpmeasure::charge_per_lsb [lindex $charges $moved-1] [lindex $charges $moved] \
                       [expr {[lindex $places $moved] - [lindex $places $moved-1]}]]
        set calibration_step [expr {([lindex $charges $moved] - [lindex $settling $moved]) / $slope}]

        # extra charge of the first step_cycles cycles after each coarse step
        set coarse_steps {}
        set previous {}
        foreach segment $segments applied $times {
            set code [dict get $segment code]
            if {$previous ne "" && ($code >= 16) != ($previous >= 16)} {
                set extra [pumpmeasure::step_charge $time [dict get $table charge] $applied $step_cycles $period]
                dict set coarse_steps [format c%02d_c%02d $previous $code] $extra
            }
            set previous $code
        }
        if {[dict size $coarse_steps] != 2} {
            error "[dict size $coarse_steps] coarse steps in the run, not 2"
        }

        set offsets {}
        set steps {}
        set spurs {}
        foreach segment $segments charge $charges early $settling place $places amplitude $ripple {
            if {[dict get $segment shift] || [dict get $segment extra]} continue
            set key [format c%02d [dict get $segment code]]
            lappend offsets [pumpmeasure::offset $place $charge $slope]
            dict set steps $key [expr {($charge - $early) / $slope}]
            dict set spurs $key [pumpmeasure::spur_dbc $kvco_end $amplitude $reference_hz]
        }
        set inl [pumpmeasure::endpoint_inl $offsets]
        set inl_codes {}
        foreach value $inl key [dict keys $steps] { dict set inl_codes $key $value }
        dict set results $tag [dict create offsets $offsets slope $slope kvco $kvco_end capacitance $capacitance \
                                   inl [pumpmeasure::worst $inl_codes 1] spur [pumpmeasure::worst $spurs] \
                                   settle [pumpmeasure::worst $steps 1] calibration_step $calibration_step \
                                   coarse_steps $coarse_steps]
    } message]} {
        fail "$name: $message"
    }
}

# ---- figures -----------------------------------------------------------------------
set inl_ends {}
set spur_ends {}
dict for {tag result} $results {
    dict set inl_ends $tag [lindex [dict get $result inl] 1]
    dict set spur_ends $tag [lindex [dict get $result spur] 1]
}
lassign [pumpmeasure::worst $inl_ends 1] inl_tag inl_worst
lassign [pumpmeasure::worst $spur_ends] spur_tag spur_worst
puts [format "inl_lsb = %.4f" [expr {abs($inl_worst)}]]
puts [format "spur_dbc = %.2f" $spur_worst]
puts [format "cpu_minutes = %.2f" [expr {[parameters::cpu_seconds] / 60.0}]]
puts [format "lock_band = %d" $band]
puts [format "lock_vctrl_v = %.4f" $vlock]
dict for {tag result} $results {
    lassign [dict get $result inl] key value
    puts [format "inl_%s_lsb = %.4f" $tag $value]
    puts [format "inl_%s_code = %d" $tag [scan $key c%d]]
    lassign [dict get $result spur] key value
    puts [format "spur_%s_dbc = %.2f" $tag $value]
    puts [format "spur_%s_code = %d" $tag [scan $key c%d]]
    lassign [dict get $result settle] key value
    puts [format "first_cycle_%s_lsb = %.4f" $tag $value]
    puts [format "first_cycle_%s_code = %d" $tag [scan $key c%d]]
    puts [format "calibration_settle_%s_lsb = %.4f" $tag [dict get $result calibration_step]]
    puts [format "charge_per_lsb_%s_fc = %.2f" $tag [expr {[dict get $result slope] * 1e15}]]
    puts [format "kvco_%s_mhz_per_v = %.2f" $tag [expr {[dict get $result kvco] / 1e6}]]
    puts [format "cvctrl_%s_pf = %.4f" $tag [expr {[dict get $result capacitance] * 1e12}]]
    dict for {key value} [dict get $result coarse_steps] {
        puts [format "step_charge_%s_%s_fc = %.2f" $tag $key [expr {$value * 1e15}]]
        puts [format "step_charge_%s_%s_lsb = %.4f" $tag $key [expr {$value / [dict get $result slope]}]]
    }
}
dict for {tag result} $results {
    set code 0
    foreach value [dict get $result offsets] {
        puts [format "offset_%s_c%02d_lsb = %.4f" $tag $code $value]
        incr code
    }
}
