# ------------------------------------------------------------------------------
# lock.tcl               closed loop from code 21, lock and position
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/lock.tcl                      (from signoff, per corner)
#        tclsh benches/lock.tcl --corner tt [--behavioural] [--dir FOLDER] [--verbose]
#        tclsh benches/lock.tcl --plot FILE ...      (also writes a lock-transient plot)

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

# ---- settings ------------------------------------------------------------------
set code          21
set step_lsb      1
set period        4e-9
set lsb           125e-12
set search_centre 0.85
set search_low    0.55
set search_high   1.15
set nominal_slope 15e6
set open_stop     30e-9
set open_window   15e-9
set enable_time   30e-9
set closed_span   400e-9
set hold_span     100e-9
set max_step      10p
set target_freq   250e6
set reference_mid 30e-12

# Bands expected to hold 2.0 GHz near the window's centre. The search below
# moves to a neighbour when the two open-loop points do not bracket it.
set band_guess    {tt 4 slow 6 fast 1}

# ---- options -------------------------------------------------------------------
set behavioural 0
set verbose 0
set corner ""
set folder ""
set plot ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --behavioural { set behavioural 1 }
        --verbose     { set verbose 1 }
        --corner      { set corner [lindex $argv [incr index]] }
        --dir         { set folder [lindex $argv [incr index]] }
        --plot        { set plot [file normalize [lindex $argv [incr index]]] }
        default {
            puts stderr "lock.tcl: unknown option $option"
            exit 2
        }
    }
}

if {$corner eq ""} {
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "lock.tcl: $name is not set; give --corner outside sign-off"
            exit 2
        }
    }
    set corner  $env(SIGNOFF_CORNER)
    set folder  $env(SIGNOFF_DIR)
    set header  $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set vdd     $env(SIGNOFF_VDD)
} else {
    if {$folder eq ""} {
        set folder [file join $root build work [expr {$behavioural ? "lock-behavioural" : "lock"}]-$corner]
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set header [file join $folder header.spice]
    if {[catch {exec tclsh [file join $root scripts corner.tcl] $corner $header} message]} {
        puts stderr $message
        exit 1
    }
    # snapshot, so that a netlist rebuilt during the run cannot mix versions
    set netlist [file join $folder cells.spice]
    file copy -force [file join $root build netlist cells.spice] $netlist
    set vdd {}
    set channel [open $header]
    regexp {\.param vdd=([0-9.]+)} [read $channel] -> vdd
    close $channel
}
set folder [file normalize $folder]
file mkdir $folder
if {![dict exists $band_guess $corner]} {
    puts stderr "lock.tcl: no band guess for corner $corner"
    exit 2
}

proc say {text} {
    if {$::verbose} { puts stderr $text }
}

# ---- deck ----------------------------------------------------------------------
proc bit {value index} { expr {($value >> $index) & 1} }

proc write_deck {name vinit band stop enable reference_delay} {
    global root header netlist behavioural code max_step vdd

    set lines [list "minrot lock bench, $name"]
    if {$behavioural} {
        lappend lines ".param vdd=$vdd" ".include $root/benches/behavioural.spice"
    } else {
        lappend lines ".include $header" ".include $netlist"
        lappend lines ".include $root/spice/coil.spice" ".include $root/spice/minrot_core.spice"
    }

    lappend lines "" "* supply and reference"
    lappend lines "vdd      vdd     0       {vdd}"
    lappend lines "vref     refsrc  0       pulse(0 {vdd} $reference_delay 60p 60p 1.94n 4n)"
    lappend lines "rref     refsrc  ref     50"

    lappend lines "" "* logic outputs through a gate's impedance"
    if {$enable eq ""} {
        lappend lines "ven      ensrc   0       0"
    } else {
        lappend lines "ven      ensrc   0       pulse(0 {vdd} $enable 100p 100p 1 2)"
    }
    lappend lines "ren      ensrc   enable  1k"
    set levels [dict create watch 1 preset 0 phase 1 preset_sel0 1 preset_sel1 0 \
                    icp_scale0 0 icp_scale1 0 icp_scale2 1]
    for {set index 0} {$index < 5} {incr index} { dict set levels code$index [bit $code $index] }
    for {set index 0} {$index < 3} {incr index} { dict set levels band$index [bit $band $index] }
    dict for {net level} $levels {
        lappend lines [format "v%-8s s%-8s 0 %s" $net $net [expr {$level ? "{vdd}" : "0"}]]
        lappend lines [format "r%-8s s%-8s %s 1k" $net $net $net]
    }

    lappend lines "" "* core"
    lappend lines "xcore ref clk_out enable watch preset code0 code1 code2 code3 code4 phase"
    lappend lines "+ band0 band1 band2 icp_scale0 icp_scale1 icp_scale2 preset_sel0 preset_sel1"
    lappend lines "+ pair_error phi0 phi180 ref_r vdd 0 minrot_core"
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
    }

    # A shunt of 1e12 Ohm on every node (under 2 pA) gives the operating point a
    # DC path at each node. Without it the operating point fails at the fast
    # corner in HSPICE compatibility mode, at a node inside an xhigh_po resistor.
    lappend lines "" ".options method=trap rshunt=1e12"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran 1p $stop 0 $max_step"
    lappend lines "wrdata $name.dat v(xcore.ref_p) v(xcore.ref_q) v(phi0) v(phi180) v(xcore.vctrl) i(vdd)"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Runs one deck in the folder and returns its waveform table and CPU seconds.
proc run {name vinit band stop {enable ""} {reference_delay 0}} {
    global folder verbose
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [write_deck $name $vinit $band $stop $enable $reference_delay]
    close $channel
    file delete -force [file join $folder $name.dat]

    say "lock: $name, vctrl [format %.4f $vinit] V, band $band, [format %.0f [expr {$stop * 1e9}]] ns"
    set log [open [file join $folder $name.log] w]
    set pipe [open "|sh -c {cd '$folder' && exec /usr/bin/time -f 'cpu %U %S' -o $name.cpu ngspice $name.sp < /dev/null} 2>@1"]
    fconfigure $pipe -translation binary -buffering none
    set text ""
    set last_report 0
    while {![eof $pipe]} {
        set chunk [read $pipe 4096]
        puts -nonewline $log $chunk
        set values [regexp -all -inline {Reference value :\s*([-+0-9.]+e[-+][0-9]+)\s} $chunk]
        if {$verbose && [llength $values]} {
            set time [lindex $values end]
            if {$time - $last_report >= 20e-9} {
                puts stderr [format "  %s at %.0f ns of %.0f ns" $name [expr {$time * 1e9}] [expr {$stop * 1e9}]]
                set last_report $time
            }
        }
        append text $chunk
    }
    set failed [catch {close $pipe} message]
    close $log
    if {$failed || [regexp -nocase {\nerror|simulation interrupted|timestep too small|doAnalyses} $text]} {
        puts stderr "lock.tcl: ngspice failed in $name, see [file join $folder $name.log]"
        exit 1
    }

    set seconds 0.0
    set channel [open [file join $folder $name.cpu]]
    if {[regexp {cpu ([0-9.]+) ([0-9.]+)} [read $channel] -> user system]} {
        set seconds [expr {$user + $system}]
    }
    close $channel
    set table [measure::read_table [file join $folder $name.dat] {ref_p ref_q phi0 phi180 vctrl supply}]
    return [list $table $seconds]
}

proc edges {table net} {
    global vdd
    measure::rising_edges [dict get $table time] [dict get $table $net] [expr {$vdd / 2.0}]
}

# Phi0 frequency of an open-loop run, over its last window.
proc open_frequency {table} {
    global open_stop open_window
    measure::frequency [edges $table phi0] [expr {$open_stop - $open_window}] $open_stop
}

# ---- lock voltage, open loop ---------------------------------------------------------
# The first run sits at the window's centre. The second goes to the voltage
# that the nominal oscillator gain predicts, and the slope between the two
# refines the start voltage. A band whose prediction leaves the tuning window
# is exchanged for its neighbour.
set band [dict get $band_guess $corner]
set tried {}
while 1 {
    lappend tried $band
    lassign [run open_b${band}_centre $search_centre $band $open_stop] table
    set frequency_centre [open_frequency $table]
    set vguess [expr {$search_centre + ($target_freq - $frequency_centre) / $nominal_slope}]
    say [format "lock: band %d gives %.3f MHz at Phi0, next %.4f V" $band \
             [expr {$frequency_centre * 1e-6}] $vguess]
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
lassign [run open_b${band}_lock $vguess $band $open_stop] table
set frequency_lock [open_frequency $table]
if {abs($vguess - $search_centre) < 1e-3} {
    set slope $nominal_slope
} else {
    set slope [expr {($frequency_lock - $frequency_centre) / ($vguess - $search_centre)}]
}
if {$slope <= 0} {
    puts stderr "lock.tcl: the oscillator does not rise with vctrl in band $band"
    exit 1
}
set vstart [expr {$vguess + ($target_freq - $frequency_lock) / $slope}]
say [format "lock: %.3f MHz at %.4f V, start at %.4f V" [expr {$frequency_lock * 1e-6}] $vguess $vstart]

# Phi0 phase at enable, from the same deck. The reference is placed one LSB
# late against the lock position of the code.
set phi0_edges [edges $table phi0]
set phi0_last [lindex $phi0_edges end]
set lock_position [expr {$code * $lsb}]
# The open-loop runs drive the reference with no delay, so its edges at the
# PFD input give the reference path's latency, which is taken off.
set source_edges {}
foreach edge [edges $table ref_p] {
    lappend source_edges [expr {$edge - $period * round(($edge - $reference_mid) / $period)}]
}
set latency [expr {[tcl::mathop::+ {*}$source_edges] / [llength $source_edges] - $reference_mid}]
set reference_delay [expr {fmod($phi0_last + $lock_position + $step_lsb * $lsb - $latency - $reference_mid, $period)}]
if {$reference_delay < 0} { set reference_delay [expr {$reference_delay + $period}] }

# ---- closed loop ------------------------------------------------------------------------
set stop [expr {$enable_time + $closed_span}]
lassign [run closed $vstart $band $stop $enable_time $reference_delay] table cpu_seconds

set hold_start [expr {$stop - $hold_span}]
set reference_p [edges $table ref_p]
set reference_q [edges $table ref_q]
set phi0 [edges $table phi0]
set phi180 [edges $table phi180]

set start_pairs [measure::offsets $reference_p $phi0 $enable_time [expr {$enable_time + 2 * $period}]]
set start_error [expr {([lindex $start_pairs 0 1] - $lock_position) / $lsb}]
set wander [measure::wander [measure::offsets $reference_p $phi0 $hold_start $stop]]
set position [measure::position_error $reference_p $reference_q $phi0 $phi180 $code $hold_start $stop]
set supply [measure::average [dict get $table time] [dict get $table supply] $hold_start $stop]
set power [expr {-$vdd * $supply}]

# ---- figures -----------------------------------------------------------------------------
puts [format "hold_wander_ps = %.3f" [expr {$wander * 1e12}]]
puts [format "position_error_lsb = %.4f" $position]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "cpu_minutes = %.2f" [expr {$cpu_seconds / 60.0}]]
puts [format "lock_band = %d" $band]
puts [format "lock_vctrl_v = %.4f" $vstart]
puts [format "start_error_lsb = %.3f" $start_error]

# ---- lock transient for the plot ---------------------------------------------------------
set channel [open [file join $folder closed_offsets.csv] w]
puts $channel "time_ns,offset_error_ps"
foreach pair [measure::offsets $reference_p $phi0 $enable_time $stop] {
    lassign $pair time offset
    puts $channel [format "%.4f,%.3f" [expr {$time * 1e9}] [expr {($offset - $lock_position) * 1e12}]]
}
close $channel
# vctrl averaged over each reference cycle, so the ripple does not alias
set channel [open [file join $folder closed_vctrl.csv] w]
puts $channel "time_ns,vctrl_v"
for {set start 0.0} {$start + $period <= $stop} {set start [expr {$start + $period}]} {
    set mean [measure::average [dict get $table time] [dict get $table vctrl] $start [expr {$start + $period}]]
    puts $channel [format "%.4f,%.5f" [expr {($start + 0.5 * $period) * 1e9}] $mean]
}
close $channel

if {$plot ne ""} {
    set script [file join $root scripts plot_lock.py]
    if {[catch {exec python3 $script $folder $plot $corner $code >@ stdout 2>@ stderr} message]} {
        puts stderr "lock.tcl: plot failed: $message"
        exit 1
    }
}
