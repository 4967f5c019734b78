# ------------------------------------------------------------------------------
# top.tcl                minrot top level from power-on, logic in Icarus
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/top.tcl --corner tt [--dir FOLDER] [--stop SECONDS] [--verbose]
#        tclsh benches/top.tcl --corner tt --judge    (the last run's results again)

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches parameters.tcl]
source [file join $root benches topmeasure.tcl]

# ---- settings ------------------------------------------------------------------
set release_time  80e-9
set start_time    120e-9
set stop          500e-9
set max_step      10p
set target_code   21
set reference_hz  250e6

# Figures are taken over the last window. The first band word is band 4 at the
# centre preset (level 3, 0.85 V at 1.8 V) with icp_scale 3, and the sequencer
# then settles for 64 cycles of clk_ref4 in state 1 (SEARCH_SETTLE) before it
# counts.
set preset_centre 0.85
set judged [dict create window 200e-9 divide 8 preset_margin 0.010 \
                ladder_margin 0.025 ratio_margin 0.002 band 4 preset_sel 3 icp_scale 3 \
                state 1 scope minrot_logic_trace.logic_core]

# ---- options -------------------------------------------------------------------
set corner ""
set folder ""
set verbose 0
set judge 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --corner  { set corner [lindex $argv [incr index]] }
        --dir     { set folder [lindex $argv [incr index]] }
        --stop    { set stop [lindex $argv [incr index]] }
        --verbose { set verbose 1 }
        --judge   { set judge 1 }
        default {
            puts stderr "top.tcl: unknown option $option"
            exit 2
        }
    }
}
if {$corner eq ""} {
    puts stderr "top.tcl: give --corner"
    exit 2
}
if {$folder eq ""} {
    set folder [file join $root build work top-$corner]
}
set folder [file normalize $folder]
file mkdir $folder

proc fail {message} {
    puts stderr "top.tcl: $message"
    exit 1
}

# ---- waveform columns ------------------------------------------------------------
set columns {
    rst_n         v(rst_n)
    start         v(start)
    supply        v(vdd)
    clk_ref4      v(xminrot.clk_ref4)
    clk_fb4       v(xminrot.clk_fb4)
    clk_out       v(clk_out)
    vctrl         v(xminrot.xcore.vctrl)
    vmid          v(xminrot.xcore.vmid)
    band0         v(xminrot.band0)
    band1         v(xminrot.band1)
    band2         v(xminrot.band2)
    preset        v(xminrot.preset)
    preset_sel0   v(xminrot.preset_sel0)
    preset_sel1   v(xminrot.preset_sel1)
    preset_sel2   v(xminrot.preset_sel2)
    icp_scale0    v(xminrot.icp_scale0)
    icp_scale1    v(xminrot.icp_scale1)
    icp_scale2    v(xminrot.icp_scale2)
    enable        v(xminrot.enable)
}

# ---- deck ------------------------------------------------------------------------
proc bit {value index} { expr {($value >> $index) & 1} }

proc write_deck {header netlist} {
    global root release_time start_time stop max_step target_code columns

    set lines [list "minrot top level from power-on" ".include $header" ".include $netlist"]
    foreach file {coil.spice minrot_core.spice minrot.spice} {
        lappend lines ".include [file join $root spice $file]"
    }

    lappend lines "" "* supply"
    lappend lines "vdd      vdd     0       {vdd}"

    lappend lines "" "* reference through 50 Ohm"
    lappend lines "vref     refsrc  0       pulse(0 {vdd} 1n 60p 60p 1.94n 4n)"
    lappend lines "rref     refsrc  ref     50"

    lappend lines "" "* controls from the SoC through a gate's impedance"
    lappend lines "vrstn    srst_n  0       pulse(0 {vdd} $release_time 100p 100p 1 2)"
    lappend lines "rrstn    srst_n  rst_n   1k"
    lappend lines "vstart   sstart  0       pulse(0 {vdd} $start_time 100p 100p 1 2)"
    lappend lines "rstart   sstart  start   1k"
    for {set index 0} {$index < 5} {incr index} {
        set level [expr {[bit $target_code $index] ? "{vdd}" : "0"}]
        lappend lines [format "vtc%d     stc%d    0       %s" $index $index $level]
        lappend lines [format "rtc%d     stc%d    target_code%d 1k" $index $index $index]
    }

    lappend lines "" "* top level and its loads"
    lappend lines "xminrot  ref clk_out rst_n start target_code0 target_code1 target_code2"
    lappend lines "+        target_code3 target_code4 locked cal_fail vdd 0 minrot"
    lappend lines "* fabric clock tree, estimated"
    lappend lines "cfabric  clk_out  0      200f"
    lappend lines "* SoC inputs for locked and cal_fail, estimated"
    lappend lines "clocked  locked   0      5f"
    lappend lines "cfail    cal_fail 0      5f"

    # The XSPICE bridges drive fixed levels and cannot follow a supply ramp, so
    # the run starts at full supply with rst_n low. The filter starts empty, as
    # after a fast supply rise, and a small offset on the tank starts the
    # oscillator.
    lappend lines "" "* power-on state"
    lappend lines ".ic v(xminrot.xcore.cp)=0 v(xminrot.xcore.xlpf.c1top)=0 v(xminrot.xcore.vctrl)=0"
    lappend lines ".ic v(xminrot.xcore.tankp)={vdd + 0.02} v(xminrot.xcore.tankn)={vdd - 0.02}"

    # A shunt of 1e12 Ohm on every node gives the operating point a DC path at
    # each node, which it needs in HSPICE compatibility mode.
    lappend lines "" ".options method=trap rshunt=1e12 klu"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran 1p $stop 0 $max_step"
    lappend lines "wrdata top.dat [join [dict values $columns]]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

set header [file join $folder header.spice]
set netlist [file join $folder cells.spice]
if {!$judge} {
    foreach tool {ngspice iverilog /usr/bin/time} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
    }
    if {[catch {parameters::session $root $corner $folder top-$corner} message]} {
        fail $message
    }
    parameters::startup_file $folder $root

    # The logic is compiled inside a wrapper that only adds a waveform dump,
    # under the name that spice/minrot.spice loads, so that the Gray count and
    # the sequencer state can be read after the run.
    set sources [concat [lsort [glob -directory [file join $root rtl] *.sv]] \
                     [list [file join $root benches top_trace.sv]]]
    file delete -force [file join $folder logic.vcd]
    if {[catch {exec iverilog -g2012 -s minrot_logic_trace -o [file join $folder minrot_logic.vvp] \
                    {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }

    set channel [open [file join $folder top.sp] w]
    puts -nonewline $channel [write_deck $header $netlist]
    close $channel
    if {$verbose} {
        puts stderr [format "top: %s, %.0f ns from power-on, code %d" $corner [expr {$stop * 1e9}] $target_code]
    }
    file delete -force [file join $folder top.dat]
    if {[catch {parameters::watched_run $folder top $verbose} message]} {
        fail $message
    }
}

# ---- what was seen ---------------------------------------------------------------
set vdd ""
if {[file exists $header]} {
    set channel [open $header]
    regexp {\.param vdd=([0-9.]+)} [read $channel] -> vdd
    close $channel
}
if {$vdd eq ""} { fail "no vdd in $header" }

set cpu_seconds ""
if {[file exists [file join $folder top.cpu]]} {
    set channel [open [file join $folder top.cpu]]
    if {[regexp {cpu ([0-9.]+) ([0-9.]+)} [read $channel] -> user system]} {
        set cpu_seconds [expr {$user + $system}]
    }
    close $channel
}
if {$cpu_seconds eq ""} { fail "no CPU time in [file join $folder top.cpu]" }

if {[catch {
    set table [measure::read_table [file join $folder top.dat] [dict keys $columns]]
    set trace [topmeasure::read_vcd [file join $folder logic.vcd]]
} message]} {
    fail $message
}
dict set judged vdd $vdd
# the preset ladder is a fraction of the supply
dict set judged preset_level [expr {$preset_centre * $vdd / 1.8}]
dict set judged release_time $release_time
dict set judged start_time $start_time
dict set judged stop $stop
dict set judged reference_hz $reference_hz
lassign [topmeasure::judge $table $trace $judged] lines messages

foreach message $messages { puts stderr "top.tcl: $message" }
set failures 0
foreach line $lines {
    lassign $line name value seen
    puts [format "%-22s = %-10s %s" $name $value [expr {$seen ? "seen" : "NOT SEEN"}]]
    if {!$seen} { incr failures }
}
puts [format "cpu_minutes = %.2f" [expr {$cpu_seconds / 60.0}]]
exit [expr {$failures > 0}]
