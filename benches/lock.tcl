# ------------------------------------------------------------------------------
# lock.tcl               closed loop from code 21, phase step and lock
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/lock.tcl                      (from signoff, per corner)
#        tclsh benches/lock.tcl --corner tt [--behavioural] [--dir FOLDER] [--verbose]
#        tclsh benches/lock.tcl --plot FILE ...      (also writes a lock-transient plot)
#        tclsh benches/lock.tcl --icp-scale N ...    (closes the loop at N, not the rule's)
#        tclsh benches/lock.tcl --step-lsb -1 ...    (steps the other way)
#        tclsh benches/lock.tcl --tones 3.5,5.5,8 --seed N --span-ns 1500 ...
#                                                    (no step, reference edges phase-modulated)

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches parameters.tcl]

# ---- settings ------------------------------------------------------------------
set code          21
set period        4e-9
set lsb           125e-12
set search_centre 0.85
set search_preset 3
set search_scale  3
set search_low    0.55
set search_high   1.15
set nominal_slope 120e6
set nominal_icp   1.2e-3
set enable_time   16e-9
set open_stop     32e-9
set open_window   8e-9
set closed_span   400e-9
set step_after    40e-9
set state_edges   4
set hold_span     100e-9
set max_step      10p
set reference_mid 30e-12
set start_margin  0.25
set reference_hz  250e6
set divide        8
set target_freq   [expr {$reference_hz * $divide}]

# Bands expected to hold 2.0 GHz near the window's centre. The search below
# moves to a neighbour when the two open-loop points do not bracket it.
set band_guess    {tt 4 slow 6 fast 1}

# Direction of the one-LSB reference step at each corner. Where both
# directions of the reversed-step runs meet the agreement row, the worse one
# is kept here: the earlier step at tt and slow, the later at fast, on the
# cells of doc/failures.rst 8.7 (6.30).
set step_direction {tt -1 slow -1 fast 1}

# Phase modulation of the reference for the jitter transfer
set tone_ps       10.0
set tone_seed     1
set tone_span     1500e-9
set tone_windows  {300e-9 600e-9}

# ---- options -------------------------------------------------------------------
set behavioural 0
set verbose 0
set corner ""
set folder ""
set plot ""
set icp_scale ""
set step_lsb ""
set tones {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --behavioural { set behavioural 1 }
        --verbose     { set verbose 1 }
        --corner      { set corner [lindex $argv [incr index]] }
        --dir         { set folder [lindex $argv [incr index]] }
        --plot        { set plot [file normalize [lindex $argv [incr index]]] }
        --icp-scale   { set icp_scale [lindex $argv [incr index]] }
        --step-lsb    { set step_lsb [lindex $argv [incr index]] }
        --tones       { set tones [split [lindex $argv [incr index]] ,] }
        --tone-ps     { set tone_ps [lindex $argv [incr index]] }
        --seed        { set tone_seed [lindex $argv [incr index]] }
        --span-ns     { set tone_span [expr {[lindex $argv [incr index]] * 1e-9}] }
        default {
            puts stderr "lock.tcl: unknown option $option"
            exit 2
        }
    }
}

set signoff [expr {$corner eq ""}]
set run_name [expr {$behavioural ? "lock-behavioural" : "lock"}]-$corner
if {[catch {parameters::session $root $corner $folder $run_name} session]} {
    puts stderr "lock.tcl: $session"
    exit 2
}
dict with session {}
if {!$signoff} {
    parameters::startup_file $folder $root
}
if {![dict exists $band_guess $corner] || ![dict exists $step_direction $corner]} {
    puts stderr "lock.tcl: no band guess or step direction for corner $corner"
    exit 2
}
if {$icp_scale ne "" && !([string is integer -strict $icp_scale] && $icp_scale >= 0 && $icp_scale <= 7)} {
    puts stderr "lock.tcl: --icp-scale $icp_scale is not 0 to 7"
    exit 2
}
if {$step_lsb eq ""} {
    set step_lsb [dict get $step_direction $corner]
} elseif {$step_lsb ni {1 -1 +1}} {
    puts stderr "lock.tcl: --step-lsb $step_lsb is not +1 or -1"
    exit 2
}
set step_lsb [expr {int($step_lsb)}]

# Each tone's frequency, amplitude and seeded starting phase. The lowest tone
# must give four periods in the earlier fit window.
set modulation {}
if {[llength $tones]} {
    if {$behavioural || $step_lsb != [dict get $step_direction $corner]} {
        puts stderr "lock.tcl: --tones runs the transistor deck without a step"
        exit 2
    }
    if {![string is integer -strict $tone_seed] || ![string is double -strict $tone_ps] || $tone_ps <= 0} {
        puts stderr "lock.tcl: --seed $tone_seed or --tone-ps $tone_ps is not usable"
        exit 2
    }
    expr {srand($tone_seed)}
    foreach tone $tones {
        if {![string is double -strict $tone] || $tone < 2.0 || $tone > 12.0} {
            puts stderr "lock.tcl: tone '$tone' MHz is not 2 to 12 MHz"
            exit 2
        }
        lappend modulation [expr {$tone * 1e6}] [expr {$tone_ps * 1e-12}] [expr {2.0 * acos(-1) * rand()}]
    }
    set lowest [tcl::mathfunc::min {*}$tones]
    if {4.0 / ($lowest * 1e6) > $tone_span - [lindex $tone_windows 0]} {
        puts stderr "lock.tcl: a $lowest MHz tone needs a span of [format %.0f [expr {1e9 * ([lindex $tone_windows 0] + 4.0 / ($lowest * 1e6))}]] ns"
        exit 2
    }
    set closed_span $tone_span
}

set cpu_total 0.0

proc say {text} {
    if {$::verbose} { puts stderr $text }
}

# ---- deck ----------------------------------------------------------------------
proc bit {value index} { expr {($value >> $index) & 1} }

# Vectors that a run writes, by column name. The modulated run keeps only
# the three that its fit reads.
set vectors {ref_p v(xcore.ref_p) ref_q v(xcore.ref_q) phi0 v(phi0) phi180 v(phi180)
             vctrl v(xcore.vctrl) supply i(vdd) clk_out v(clk_out) pair_error v(pair_error)}
set deck_columns [dict keys $vectors]
set deck_modulation {}

# .ic lines that set each node of a dict to its logic level.
proc ic_lines {nodes} {
    global vdd
    return [parameters::ic_lines $nodes $vdd]
}

# Initial conditions of div2 and div4 with the divider clock low. The operating
# point leaves their latches to the solver, which settles them differently with
# and without HSPICE compatibility, so every run sets them: div2 with z high
# (q low), div4 in the Johnson state a = b = 0 with its masters open.
proc divider_state {} {
    set nodes [dict create xcore.xdiv2.x 0 xcore.xdiv2.y 1 xcore.xdiv2.z 1 xcore.div2q 0 xcore.div2qb 1]
    set nodes [dict merge $nodes [parameters::div4_state xcore.]]
    return [ic_lines $nodes]
}

# Reference source as a PWL, 60 ps edges and 1.94 ns high, its first rise at
# delay. From rise step_index on every edge comes step later, so the cycle
# before the step is low for longer and no pulse is cut short. Each pulse
# also moves by the tones of the modulation list (frequency, amplitude and
# phase), taken at its unmodulated rise from enable on. Each tone is taken
# less its value at enable, so the reference does not jump when the loop
# closes.
proc reference_source {delay stop step_index step {modulation {}}} {
    global period vdd enable_time
    # Six digits hold a microsecond run's edges to 1 ps, which is a tenth of
    # a tone, so a modulated run writes nine.
    set digits [expr {[llength $modulation] ? "%.9e" : "%.6e"}]
    set points [list 0 0]
    for {set index 0} {$delay + $index * $period < $stop} {incr index} {
        set rise [expr {$delay + $index * $period + ($step_index ne "" && $index >= $step_index ? $step : 0.0)}]
        set nominal $rise
        foreach {frequency amplitude phase} $modulation {
            if {$nominal >= $enable_time} {
                set rise [expr {$rise + $amplitude * (sin(2.0 * acos(-1) * $frequency * ($nominal - $enable_time) + $phase)
                                                      - sin($phase))}]
            }
        }
        foreach time [list $rise [expr {$rise + 60e-12}] [expr {$rise + 2.0e-9}] [expr {$rise + 2.06e-9}]] \
            level [list 0 $vdd $vdd 0] {
            lappend points [format $digits $time] $level
        }
    }
    set lines {}
    set line "vref     refsrc  0       pwl("
    foreach {time level} $points {
        if {[string length $line] > 70} {
            lappend lines $line
            set line "+"
        }
        append line " $time $level"
    }
    lappend lines "$line )"
    return $lines
}

# Initial conditions of both retime ranks holding the code. The operating
# point leaves their latches and the load logic near mid-supply, and at tt
# the second rank then held code 31 until 47 ns, which took the loop 620 ps
# off its place. With both ranks at the code, a load from the first rank
# changes nothing whenever the load logic resolves.
proc retime_state {} {
    global code

    set nodes {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [bit $code $bit]
        set other [expr {1 - $level}]
        foreach {suffix value} [list m1 $level m2 $other m3 $level s1 $other] {
            dict set nodes xcore.xretime.f${bit}_$suffix $value
            dict set nodes xcore.xretime.g${bit}_$suffix $value
        }
        dict set nodes xcore.xretime.r$bit $level
        dict set nodes xcore.xretime.r${bit}_b $other
        dict set nodes xcore.xretime.h$bit $level
        dict set nodes xcore.xretime.q${bit}_b $other
        dict set nodes [expr {$bit < 4 ? "xcore.q$bit" : "xcore.coarse"}] $level
    }

    return [ic_lines $nodes]
}

proc write_deck {name vinit band stop enable reference_delay {step_index ""}} {
    global root header netlist behavioural code max_step vdd step_lsb lsb

    set lines [list "minrot lock bench, $name"]
    if {$behavioural} {
        lappend lines ".param vdd=$vdd" ".include $root/benches/behavioural.spice"
    } else {
        lappend lines ".include $header" ".include $netlist"
        lappend lines ".include $root/spice/coil.spice" ".include $root/spice/minrot_core.spice"
    }

    lappend lines "" "* supply and reference"
    lappend lines "vdd      vdd     0       {vdd}"
    lappend lines {*}[reference_source $reference_delay $stop $step_index [expr {$step_lsb * $lsb}] $::deck_modulation]
    lappend lines "rref     refsrc  ref     50"

    lappend lines "" "* logic outputs through a gate's impedance"
    if {$enable eq ""} {
        lappend lines "ven      ensrc   0       0"
    } else {
        lappend lines "ven      ensrc   0       pulse(0 {vdd} $enable 100p 100p 1 2)"
    }
    lappend lines "ren      ensrc   enable  1k"
    set levels [dict create watch 1 preset 0 phase 1 preset_sel0 1 preset_sel1 1 preset_sel2 0]
    for {set index 0} {$index < 3} {incr index} { dict set levels icp_scale$index [bit $::deck_scale $index] }
    for {set index 0} {$index < 5} {incr index} { dict set levels code$index [bit $code $index] }
    for {set index 0} {$index < 3} {incr index} { dict set levels band$index [bit $band $index] }
    dict for {net level} $levels {
        lappend lines [format "v%-8s s%-8s 0 %s" $net $net [expr {$level ? "{vdd}" : "0"}]]
        lappend lines [format "r%-8s s%-8s %s 1k" $net $net $net]
    }

    lappend lines "" "* core"
    lappend lines "xcore ref clk_out enable watch preset code0 code1 code2 code3 code4 phase"
    lappend lines "+ band0 band1 band2 icp_scale0 icp_scale1 icp_scale2 preset_sel0 preset_sel1"
    lappend lines "+ preset_sel2 pair_error phi0 phi180 ref_r vdd 0 minrot_core"
    lappend lines "* fabric clock tree, estimated"
    lappend lines "cfabric  clk_out 0       200f"
    lappend lines "* clkdiv4 inputs left out of this deck, estimated"
    lappend lines "cdivphi0   phi0    0     5f"
    lappend lines "cdivphi180 phi180  0     5f"
    lappend lines "cdivref    ref_r   0     5f"

    lappend lines "" "* start in the preset state"
    if {$behavioural} {
        lappend lines ".ic v(xcore.cp)=$vinit v(xcore.c1top)=$vinit v(xcore.vctrl)=$vinit v(xcore.th)=0"
    } else {
        lappend lines ".ic v(xcore.cp)=$vinit v(xcore.xlpf.c1top)=$vinit v(xcore.vctrl)=$vinit"
        lappend lines ".ic v(xcore.tankp)={vdd + 0.1} v(xcore.tankn)={vdd - 0.1}"
        lappend lines {*}[divider_state]
        lappend lines {*}[retime_state]
    }

    # A shunt of 1e12 Ohm on every node (under 2 pA) gives the operating point a
    # DC path at each node. Without it the operating point fails at the fast
    # corner in HSPICE compatibility mode, at a node inside an xhigh_po resistor.
    # KLU solves the transistor deck 1.7 times faster than the default solver.
    lappend lines "" ".options method=trap rshunt=1e12[expr {$behavioural ? "" : " klu"}]"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    set vectors [lmap column $::deck_columns {dict get $::vectors $column}]
    if {$::deck_columns ne [dict keys $::vectors]} {
        # A long run that keeps every node needs several GB.
        lappend lines "save [join $vectors]"
    }
    lappend lines "tran 1p $stop 0 $max_step"
    lappend lines "wrdata $name.dat [join $vectors]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Runs one deck in the folder and returns its waveform table and CPU seconds.
proc run {name vinit band stop {enable ""} {reference_delay 0} {step_index ""}} {
    global folder verbose
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [write_deck $name $vinit $band $stop $enable $reference_delay $step_index]
    close $channel
    file delete -force [file join $folder $name.dat] [file join $folder $name.cpu]

    say "lock: $name, vctrl [format %.4f $vinit] V, band $band, [format %.0f [expr {$stop * 1e9}]] ns"
    if {[catch {parameters::watched_run $folder $name $verbose} seconds]} {
        puts stderr "lock.tcl: $seconds"
        exit 1
    }
    set table [measure::read_table [file join $folder $name.dat] $::deck_columns]
    set ::cpu_total [expr {$::cpu_total + $seconds}]
    return [list $table $seconds]
}

proc edges {table net} {
    global vdd
    measure::rising_edges [dict get $table time] [dict get $table $net] [expr {$vdd / 2.0}]
}

# vctrl averaged over each reference cycle into closed_vctrl.csv, so that the
# tank ripple does not alias
proc write_cycle_averages {table stop form} {
    global folder period
    set channel [open [file join $folder closed_vctrl.csv] w]
    puts $channel "time_ns,vctrl_v"
    for {set start 0.0} {$start + $period <= $stop} {set start [expr {$start + $period}]} {
        set mean [measure::average [dict get $table time] [dict get $table vctrl] $start [expr {$start + $period}]]
        puts $channel [format "%.4f,$form" [expr {($start + 0.5 * $period) * 1e9}] $mean]
    }
    close $channel
}

# Oscillator frequency of an open-loop run over its last window, and its
# change from the window before, which shows what is left of the start-up.
proc open_frequency {table} {
    global open_stop open_window
    set clock [edges $table clk_out]
    set late [measure::frequency $clock [expr {$open_stop - $open_window}] $open_stop]
    set earlier [measure::frequency $clock [expr {$open_stop - 2 * $open_window}] [expr {$open_stop - $open_window}]]
    return [list $late [expr {$late - $earlier}]]
}

# ---- preset levels ---------------------------------------------------------------------
# The logic's presets as the bias cell gives them at this corner's supply,
# with cp held at the window's centre. The block runs for the model share the
# folder and the CPU count.
if {[catch {
    parameters::configure [file join $folder parameters] $header $netlist $vdd $root
    set presets [parameters::preset_levels $search_centre]
} message]} {
    puts stderr "lock.tcl: $message"
    exit 1
}

# ---- open-loop runs at the presets ---------------------------------------------------------
# The logic holds icp_scale at its reset value until calibration ends.
set deck_scale $search_scale

# Frequency, drift and edges of an open-loop run of the deck at one preset.
proc open_run {band preset} {
    global presets open_stop
    set vinit [lindex $presets $preset]
    lassign [run open_b${band}_p$preset $vinit $band $open_stop] table
    lassign [open_frequency $table] frequency drift
    return [dict create vctrl $vinit frequency $frequency drift $drift \
                phi0 [edges $table phi0] ref_p [edges $table ref_p]]
}

# The logic's calibration rule, as the model carries it, on the deck's
# frequencies. Returns the figures that the model prints.
proc calibration_rule {band search_hz preset_runs} {
    global root reference_hz divide
    set command [list python3 -m model calibrate --band $band --search-hz [format %.9e $search_hz] \
                     --reference-hz $reference_hz --divide $divide]
    if {[dict size $preset_runs]} {
        lappend command --preset
        dict for {preset result} $preset_runs {
            lappend command [format "%d=%.9e" $preset [dict get $result frequency]]
        }
    }
    if {[catch {exec sh -c "cd '$root' && exec [join $command { }]" 2>@1} output]} {
        puts stderr "lock.tcl: the calibration rule failed: $output"
        exit 1
    }
    return [parameters::figures $output]
}

# ---- band, search window and preset pair ----------------------------------------------------
# The first run sits at the search preset, as the logic's band-search window
# does. A band whose lock voltage at the nominal gain leaves the tuning window
# is exchanged for its neighbour.
set band [dict get $band_guess $corner]
set tried {}
while 1 {
    lappend tried $band
    set search [open_run $band $search_preset]
    set frequency_search [dict get $search frequency]
    set vguess [expr {[dict get $search vctrl] + ($target_freq - $frequency_search) / $nominal_slope}]
    say [format "lock: band %d gives %.2f MHz at the search preset, lock near %.4f V" $band \
             [expr {$frequency_search * 1e-6}] $vguess]
    if {$vguess < $search_low && $band > 0 && [lsearch $tried [expr {$band - 1}]] < 0} {
        incr band -1
        continue
    }
    if {$vguess > $search_high && $band < 7 && [lsearch $tried [expr {$band + 1}]] < 0} {
        incr band
        continue
    }
    break
}
if {$vguess < 0.45 || $vguess > 1.25} {
    puts stderr [format "lock.tcl: lock voltage %.3f V lies outside the tuning window" $vguess]
    exit 1
}

# The search count picks the pair, and the pair's counts pick icp_scale. A
# pair that holds the search preset reuses its run.
set pair [calibration_rule $band $frequency_search {}]
set preset_low [dict get $pair preset_low]
set preset_high [dict get $pair preset_high]
set open_runs {}
foreach preset [list $preset_low $preset_high] {
    dict set open_runs $preset [expr {$preset == $search_preset ? $search : [open_run $band $preset]}]
}
set rule [calibration_rule $band $frequency_search $open_runs]
set rule_scale [dict get $rule icp_scale]

# The closed run takes the rule's scale unless --icp-scale names another, as
# the product's calibration leaves it (doc/failures.rst 6.29).
if {$icp_scale eq ""} {
    set icp_scale $rule_scale
}
say [format "lock: presets %d and %d, icp_scale %d by the rule, %d in the closed run" \
         $preset_low $preset_high $rule_scale $icp_scale]

# ---- start voltage and slope -----------------------------------------------------------------
# The pair brackets the lock voltage, so the start voltage lies between its
# two runs, and so does the phase that the closed run reaches by enable.
set low_run [dict get $open_runs $preset_low]
set high_run [dict get $open_runs $preset_high]
set frequency_low [dict get $low_run frequency]
set frequency_high [dict get $high_run frequency]
set slope [expr {($frequency_high - $frequency_low) / ([dict get $high_run vctrl] - [dict get $low_run vctrl])}]
if {$slope <= 0} {
    puts stderr "lock.tcl: the oscillator does not rise with vctrl in band $band"
    exit 1
}
set weight [expr {($target_freq - $frequency_low) / ($frequency_high - $frequency_low)}]
set vstart [expr {[dict get $low_run vctrl] + $weight * ([dict get $high_run vctrl] - [dict get $low_run vctrl])}]
set open_drift [dict get [expr {$weight < 0.5 ? $low_run : $high_run}] drift]
say [format "lock: %.2f and %.2f MHz at %.4f and %.4f V, start at %.4f V" [expr {$frequency_low * 1e-6}] \
         [expr {$frequency_high * 1e-6}] [dict get $low_run vctrl] [dict get $high_run vctrl] $vstart]

# ---- reference placement ------------------------------------------------------------------
# The open-loop runs start from the same divider state as the closed run, so
# their Phi0 edges before enable, taken between the pair's runs, give the
# phase at enable. The open-loop reference has no delay, so its edges at the
# PFD give the latency of the reference path, which is taken off.
set lock_position [expr {$code * $lsb}]
set step_size [expr {$step_lsb * $lsb}]
set latency [measure::latency [dict get $low_run ref_p] $reference_mid $period]
if {[catch {measure::between_runs [dict get $low_run phi0] [dict get $high_run phi0] $weight $enable_time} phi0_open]} {
    puts stderr "lock.tcl: $phi0_open"
    exit 1
}
set reference_delay [measure::start_delay $phi0_open $lock_position [expr {$latency + $reference_mid}] \
                         $period $target_freq $target_freq]
say [format "lock: reference path %.1f ps, source delay %.1f ps" [expr {$latency * 1e12}] [expr {$reference_delay * 1e12}]]

# The reference steps at the first source edge after the settling wait.
set step_index [expr {int(ceil(($enable_time + $step_after - $reference_delay) / $period))}]
set step_source [expr {$reference_delay + $step_index * $period + $step_size + $reference_mid}]

# ---- loop parameters for the model ----------------------------------------------------------
# The block runs go before the closed run, so that a failed one stops the bench
# early. The step run's fit holds the DC gain at the search runs' slope, the
# gain that the model takes, because 80 ns of record cannot fit it freely
# (doc/failures.rst 8.3).
if {!$behavioural} {
    if {[catch {
        set tuning [parameters::vctrl_step $band $vstart 1 $slope]
        set pump [parameters::pump_current $icp_scale $vstart]
        set filter [parameters::filter $vstart]
        set gain [parameters::pump_gain $code $icp_scale $vstart [dict get $tuning capacitance_f]]
        set dump [parameters::dump_charge $code $icp_scale $vstart [dict get $tuning capacitance_f]]
        set tracking [parameters::dump_tracking $icp_scale $vstart]
        set step_record [parameters::pump_step $code $icp_scale $vstart [dict get $tuning capacitance_f]]
    } message]} {
        puts stderr "lock.tcl: $message"
        exit 1
    }
    set icp [expr {0.5 * ([dict get $pump up_a] + [dict get $pump dn_a])}]

    set two_part [lmap key {fast_fraction slow_tau_s} {dict exists $tuning $key}]
    if {$two_part eq {1 0} || $two_part eq {0 1}} {
        puts stderr "lock.tcl: the vctrl step gave one part of the oscillator's slow tuning, not both"
        exit 1
    }

    # the model's loop parameters, for the step comparison and the jitter transfer
    set channel [open [file join $folder response_parameters.json] w]
    puts $channel "\{"
    puts $channel "  \"generated_by\": \"benches/lock.tcl at corner $corner\","
    puts $channel "  \"corner\": \"$corner\", \"vdd_v\": $vdd,"
    puts $channel "  \"reference_hz\": $reference_hz, \"divide\": $divide,"
    puts $channel [format {  "kvco_hz_per_v": %.6e, "cvctrl_f": %.6e,} $slope [dict get $tuning capacitance_f]]
    if {$two_part eq {1 1}} {
        puts $channel [format {  "kvco_fast_fraction": %.6f, "kvco_slow_tau_s": %.6e,} \
                           [dict get $tuning fast_fraction] [dict get $tuning slow_tau_s]]
    }
    puts $channel [format {  "icp_a": %.6e, "icp_up_a": %.6e, "icp_dn_a": %.6e,} \
                       [expr {0.5 * ([dict get $pump up_a] + [dict get $pump dn_a])}] \
                       [dict get $pump up_a] [dict get $pump dn_a]]
    puts $channel [format {  "pump_gain": {"code": [%d], "gain": [%.6f], "gain_first": [%.6f], "icp_scale": %d, "vctrl_v": %.6f},} \
                       $code [dict get $gain gain] [dict get $gain gain_first] $icp_scale $vstart]
    puts $channel [format {  "dump": {"code": [%d], "charge_f": [%.6e], "delay_s": %.6e},} \
                       $code [dict get $dump charge_f] [dict get $tracking delay_s]]
    puts $channel [format {  "pump_step": {"code": [%d], "pulse_s": [%.6e], "gains": [[%s]]},} \
                       $code [dict get $step_record pulse_s] \
                       [join [lmap value [dict get $step_record gains] {format %.6f $value}] {, }]]
    set load [dict get $tracking cp_load]
    puts $channel [format {  "cp_load": {"capacitance_f": %.6e, "load_f": [%s], "tau_s": [%s]},} \
                       [dict get $load capacitance_f] \
                       [join [lmap value [dict get $load load_f] {format %.6e $value}] {, }] \
                       [join [lmap value [dict get $load tau_s] {format %.6e $value}] {, }]]
    puts $channel [format {  "filter": {"r_ohm": %.6e, "c1_f": %.6e, "c2_f": %.6e, "r3_ohm": %.6e, "c3_f": %.6e}} \
                       {*}[lmap key {r_ohm c1_f c2_f r3_ohm c3_f} {dict get $filter $key}]]
    puts $channel "\}"
    close $channel
}

# ---- closed loop ------------------------------------------------------------------------
set deck_scale $icp_scale
set stop [expr {$enable_time + $closed_span}]
if {[llength $modulation]} {
    set step_index ""
    set deck_modulation $modulation
    set deck_columns {ref_p phi0 vctrl}
}
lassign [run closed $vstart $band $stop $enable_time $reference_delay $step_index] table closed_seconds

# ---- jitter transfer ------------------------------------------------------------------------
# With the reference modulated there is no step: the edges of ref_p and Phi0
# and vctrl's cycle averages go to the tone fit, which prints the transfer
# at each tone beside the model's linear loop from the same block runs.
if {[llength $modulation]} {
    set start_error [measure::start_error [edges $table ref_p] [edges $table phi0] $enable_time $period \
                         $lock_position $lsb]
    foreach net {ref_p phi0} {
        set channel [open [file join $folder ${net}_edges.csv] w]
        puts $channel "time_ns"
        foreach edge [edges $table $net] { puts $channel [format %.6f [expr {$edge * 1e9}]] }
        close $channel
    }
    write_cycle_averages $table $stop %.6f

    # The run's own figures go to run_figures.txt first, so that
    # scripts/jitter_transfer.py --refit can repeat the fit without the run.
    set printed {}
    foreach {name form value} [list \
            cpu_minutes %.2f [expr {($cpu_total + [parameters::cpu_seconds]) / 60.0}] \
            closed_cpu_minutes %.2f [expr {$closed_seconds / 60.0}] \
            lock_band %d $band lock_vctrl_v %.4f $vstart start_error_lsb %.3f $start_error \
            icp_scale %d $icp_scale icp_scale_rule %d $rule_scale code %d $code \
            enable_ns %.3f [expr {$enable_time * 1e9}] tone_seed %d $tone_seed \
            tone_ps %.2f $tone_ps span_ns %.0f [expr {$closed_span * 1e9}] \
            window_early_ns %.1f [expr {[lindex $tone_windows 0] * 1e9}] \
            window_late_ns %.1f [expr {[lindex $tone_windows 1] * 1e9}]] {
        lappend printed [format "%s = $form" $name $value]
    }
    set index 0
    set tones_hz {}
    foreach {frequency amplitude phase} $modulation {
        incr index
        lappend tones_hz $frequency
        lappend printed [format "tone%d_hz = %.6e" $index $frequency] [format "tone%d_phase_rad = %.4f" $index $phase]
    }
    set channel [open [file join $folder run_figures.txt] w]
    puts $channel [join $printed \n]
    close $channel

    set command [list python3 -m model transfer [file join $folder response_parameters.json] --code $code \
                     --reference [file join $folder ref_p_edges.csv] --output [file join $folder phi0_edges.csv] \
                     --vctrl [file join $folder closed_vctrl.csv] --enable-s $enable_time \
                     --windows-s {*}$tone_windows --tones-hz {*}$tones_hz]
    if {[catch {exec sh -c "cd '$root' && exec [join $command { }]" 2>@1} transfer_output]} {
        puts stderr "lock.tcl: the tone fit failed: $transfer_output"
        exit 1
    }
    dict for {name value} [parameters::figures $transfer_output] {
        lappend printed "$name = $value"
    }
    puts [join $printed \n]
    set channel [open [file join $folder figures.txt] w]
    puts $channel [join $printed \n]
    close $channel
    if {abs($start_error) > $start_margin} {
        puts stderr [format "lock.tcl: the reference started %.3f LSB from its lock position, not within %.2f" \
                         $start_error $start_margin]
        exit 1
    }
    exit 0
}

set hold_start [expr {$stop - $hold_span}]
set reference_p [edges $table ref_p]
set reference_q [edges $table ref_q]
set phi0 [edges $table phi0]
set phi180 [edges $table phi180]

set start_error [measure::start_error $reference_p $phi0 $enable_time $period $lock_position $lsb]
set wander [measure::wander [measure::offsets $reference_p $phi0 $hold_start $stop]]
set position [measure::position_error $reference_p $reference_q $phi0 $phi180 $code $hold_start $stop]
set supply [measure::average [dict get $table time] [dict get $table supply] $hold_start $stop]
set power [expr {-$vdd * $supply}]
set pair_errors 0
foreach edge [edges $table pair_error] {
    if {$edge >= $enable_time} { incr pair_errors }
}

# ---- phase step -----------------------------------------------------------------------------
# The deck's state at the step is the offset and the slope of a line through
# the last edges before it. A rising offset means a fast oscillator.
lassign [measure::step_edge $reference_p $step_source $latency $period $step_size] -> step_time
set errors [lmap pair [measure::offsets $reference_p $phi0 $enable_time $stop] {
    list [lindex $pair 0] [expr {[lindex $pair 1] - $lock_position}]
}]
lassign [measure::state_before $errors $step_time $state_edges] before_time before_offset before_slope
set frequency_error [expr {$before_slope * $target_freq}]
set vctrl_before [measure::average [dict get $table time] [dict get $table vctrl] \
                      [expr {$step_time - 2 * $period}] $step_time]
set measured {}
foreach pair $errors {
    lassign $pair time error
    if {$time >= $step_time} { lappend measured [list [expr {$time - $step_time}] $error] }
}
# The deck's step from its edge on, in the model's form, for the fit and the
# reversed-step comparison.
set channel [open [file join $folder step_offsets.csv] w]
puts $channel "time_ns,offset_error_ps"
foreach pair $measured {
    lassign $pair time offset
    puts $channel [format "%.4f,%.3f" [expr {$time * 1e9}] [expr {$offset * 1e12}]]
}
close $channel

set hold_from [expr {$hold_start - $step_time}]
set hold_to [expr {$stop - $step_time}]
set settled_measured [measure::pair_mean $measured $hold_from $hold_to]
say [format "lock: step at %.3f ns, %.2f ps from the settled offset before it, %.1f kHz off" \
         [expr {$step_time * 1e9}] [expr {($before_offset - $settled_measured) * 1e12}] [expr {$frequency_error * 1e-3}]]

# ---- model comparison ------------------------------------------------------------------------
# Only what the phase-step response depends on is measured: Kvco from the
# open-loop runs, the oscillator's tuning in two parts where the step run
# gives them, the vctrl node, the pump current at the lock voltage with the
# icp_scale in use, the pumps' gain at the code, that scale and voltage, and
# the filter. The model starts in lock at the deck's
# last edge before the step, as far from its own settled offset as the deck
# is from its own, with the deck's frequency error. Its settled offset is only
# known once it has run, so it runs twice.
if {!$behavioural} {
    set span [expr {$stop - $before_time + $period}]
    set model_settled 0.0
    foreach attempt {first second} {
        set phase_error [expr {$before_offset - $settled_measured + $model_settled}]
        file delete -force [file join $folder model_offsets.csv]
        if {[catch {
            exec sh -c "cd '$root' && exec python3 -m model response '[file join $folder response_parameters.json]' \
                --code $code --phase-error-s=$phase_error --frequency-error-hz=$frequency_error \
                --vctrl-v=$vctrl_before --step-s=$step_size --step-edge 1 --span-s $span \
                --out '[file join $folder model_offsets.csv]'" 2>@1
        } message]} {
            puts stderr "lock.tcl: the model's response failed: $message"
            exit 1
        }

        set modelled [measure::read_trajectory [file join $folder model_offsets.csv]]
        set model_settled [measure::pair_mean $modelled $hold_from $hold_to]
    }
    set agreement [measure::agreement $measured $modelled $hold_from $hold_to $step_size]

    # linear loop fitted to the deck's own step, figures only
    if {[catch {
        exec sh -c "cd '$root' && exec python3 -m model fit '[file join $folder response_parameters.json]' \
            --deck '[file join $folder step_offsets.csv]' --model '[file join $folder model_offsets.csv]' \
            --step-s=$step_size --settled-from-s=$hold_from --settled-to-s=$hold_to" 2>@1
    } fit_output]} {
        puts stderr "lock.tcl: the step fit failed: $fit_output"
        exit 1
    }
}

# ---- figures -----------------------------------------------------------------------------
# Every printed figure also goes to figures.txt in the run folder, which the
# reversed-step comparison reads.
set printed {}
proc report {name form value} {
    set line [format "%s = $form" $name $value]
    puts $line
    lappend ::printed $line
}

set cpu_total [expr {$cpu_total + [parameters::cpu_seconds]}]
report hold_wander_ps %.3f [expr {$wander * 1e12}]
# The row bounds the size of the error, and its sign is printed apart.
report position_error_lsb %.4f [expr {abs($position)}]
report position_offset_lsb %.4f $position
report power_mw %.3f [expr {$power * 1e3}]
if {!$behavioural} {
    report agreement_pct %.2f $agreement
}
report cpu_minutes %.2f [expr {$cpu_total / 60.0}]
report closed_cpu_minutes %.2f [expr {$closed_seconds / 60.0}]
report lock_band %d $band
report lock_vctrl_v %.4f $vstart
report start_error_lsb %.3f $start_error
report pair_errors %d $pair_errors
report open_drift_khz %.1f [expr {$open_drift * 1e-3}]
report step_lsb %d $step_lsb
report step_time_ns %.3f [expr {$step_time * 1e9}]
report step_hold_from_ns %.3f [expr {$hold_from * 1e9}]
report step_hold_to_ns %.3f [expr {$hold_to * 1e9}]
report step_start_offset_ps %.3f [expr {($before_offset - $settled_measured) * 1e12}]
report step_frequency_error_khz %.1f [expr {$frequency_error * 1e-3}]
if {!$behavioural && [dict exists $tuning fast_fraction]} {
    report kvco_fast_fraction %.4f [dict get $tuning fast_fraction]
    report kvco_slow_tau_ns %.1f [expr {[dict get $tuning slow_tau_s] * 1e9}]
}

# calibration rule on the deck's frequencies
report icp_scale %d $icp_scale
report icp_scale_rule %d $rule_scale
report preset_low %d $preset_low
report preset_high %d $preset_high
report preset_low_v %.4f [dict get $low_run vctrl]
report preset_high_v %.4f [dict get $high_run vctrl]
report search_count %d [dict get $rule search_count]
report cal_count_low %d [dict get $rule cal_count_low]
report cal_count_high %d [dict get $rule cal_count_high]
report cal_slope_mhz_per_v %.3f [dict get $rule cal_slope_mhz_per_v]
report open_slope_mhz_per_v %.3f [expr {$slope * 1e-6}]
report pair_margin_counts %.3f [dict get $rule pair_margin_counts]
report scale_margin_counts %.3f [dict get $rule scale_margin_counts]
if {[dict exists $rule icp_scale_neighbour]} {
    report icp_scale_neighbour %d [dict get $rule icp_scale_neighbour]
}
if {!$behavioural} {
    report icp_ma %.4f [expr {$icp * 1e3}]
    report pump_gain %.4f [dict get $gain gain]
    report pump_gain_first %.4f [dict get $gain gain_first]
    report dump_charge_pf %.4f [expr {[dict get $dump charge_f] * 1e12}]
    report dump_delay_ns %.3f [expr {[dict get $tracking delay_s] * 1e9}]
    report cp_node_pf %.4f [expr {[dict get $load capacitance_f] * 1e12}]
    report cp_load_pf %.4f [expr {[tcl::mathop::+ {*}[dict get $load load_f]] * 1e12}]
    report loop_gain_ratio %.4f [expr {$icp * $slope / ($nominal_icp * $nominal_slope)}]
    dict for {name value} [parameters::figures $fit_output] {
        report $name %s $value
    }
}

set channel [open [file join $folder figures.txt] w]
puts $channel [join $printed \n]
close $channel

# ---- lock transient for the plot ---------------------------------------------------------
set channel [open [file join $folder closed_offsets.csv] w]
puts $channel "time_ns,offset_error_ps"
foreach pair [measure::offsets $reference_p $phi0 $enable_time $stop] {
    lassign $pair time offset
    puts $channel [format "%.4f,%.3f" [expr {$time * 1e9}] [expr {($offset - $lock_position) * 1e12}]]
}
close $channel
write_cycle_averages $table $stop %.5f

if {$plot ne ""} {
    set script [file join $root scripts plot_lock.py]
    if {[catch {exec python3 $script $folder $plot $corner $code [expr {$step_time * 1e9}] >@ stdout 2>@ stderr} message]} {
        puts stderr "lock.tcl: plot failed: $message"
        exit 1
    }
}

# ---- start check ---------------------------------------------------------------------------
# A start away from the lock position means the run did not test the response
# it claims to, whatever the hold window shows.
if {abs($start_error) > $start_margin} {
    puts stderr [format "lock.tcl: the reference started %.3f LSB from its lock position, not within %.2f" \
                     $start_error $start_margin]
    exit 1
}
