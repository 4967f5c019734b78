# ------------------------------------------------------------------------------
# parameters.tcl         block simulations behind the loop model
# ------------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] pumpmeasure.tcl]

namespace eval parameters {
    variable folder  ""
    variable header  ""
    variable netlist ""
    variable vdd     ""
    variable root    ""
    variable cpu     0.0
    variable run_text ""
    variable run_done 0

    # ---- settings ------------------------------------------------------------------
    variable start_span      7e-9
    variable measure_span    2.5e-9
    variable oscillator_step 5p
    variable isf_step        4p
    variable kick_width      10e-12
    variable kick_spacing    4e-9
    variable tail_step_a     250e-6
    variable vctrl_step_v    0.02
    variable step_span       80e-9
    variable tuning_tau_range {0.05 10.0}
    variable filter_hz       1e6
}

# ---- set-up and runs -----------------------------------------------------------------
# Corner, run folder, corner header, netlist, supply and temperature of a bench,
# from sign-off's environment when no corner is given, or else from
# scripts/corner.tcl and a snapshot of the netlists in the folder given or in
# build/work/DEFAULT.
proc parameters::session {root corner folder default} {
    if {$corner eq ""} {
        foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
            if {![info exists ::env($name)]} {
                error "$name is not set; give --corner outside sign-off"
            }
        }
        return [dict create corner $::env(SIGNOFF_CORNER) folder [file normalize $::env(SIGNOFF_DIR)] \
                    header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
                    vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP)]
    }

    if {$folder eq ""} {
        set folder [file join $root build work $default]
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set header [file join $folder header.spice]
    exec tclsh [file join $root scripts corner.tcl] $corner $header

    # snapshot, so that a netlist rebuilt during the run cannot mix versions
    set netlist [file join $folder cells.spice]
    set drawn [joined_netlist $root $netlist]
    puts stderr "cells from layout: [join [dict keys $drawn] {, }]; every other cell from its schematic"

    set channel [open $header]
    set text [read $channel]
    close $channel
    if {![regexp {\.param vdd=([0-9.]+)} $text -> vdd] || ![regexp {\.temp ([-0-9.]+)} $text -> temp]} {
        error "no supply or temperature in $header"
    }
    return [dict create corner $corner folder $folder header $header netlist $netlist vdd $vdd temp $temp]
}

# The leaf cells as sign-off simulates them: each cell that signoff/minrot.toml
# gives an extracted netlist comes from that file, every other cell from its
# schematic in build/netlist/cells.spice. Returns the drawn cells and their files.
proc parameters::joined_netlist {root target} {
    set channel [open [file join $root signoff minrot.toml]]
    set text [read $channel]
    close $channel
    set drawn [dict create]
    foreach block [lrange [split [regsub -all {\[\[cell\]\]} $text "\x01"] "\x01"] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block "\x02\["] "\x02"] 0]
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> cell]
            && [regexp -line {^extracted\s*=\s*"([^"]+)"} $block -> path]} {
            dict set drawn $cell $path
        }
    }

    set schematic [file join $root build netlist cells.spice]
    if {![file readable $schematic]} {
        error "$schematic is missing; run make netlists"
    }
    set channel [open $schematic]
    set lines [split [read $channel] \n]
    close $channel

    set body ""
    set skip 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell] && [dict exists $drawn $cell]} {
            set skip 1
        }
        if {!$skip} { append body $line \n }
        if {$skip && [regexp -nocase {^\.ends} $line]} { set skip 0 }
    }
    dict for {cell path} $drawn {
        set file [file join $root $path]
        if {![file readable $file]} {
            error "$file is missing; run make extracted"
        }
        set channel [open $file]
        set extracted [read $channel]
        close $channel
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $extracted]} {
            error "$file holds no subcircuit $cell"
        }
        append body "* $cell, extracted, from $path\n" $extracted \n
    }

    set channel [open $target w]
    puts -nonewline $channel $body
    close $channel
    return $drawn
}

# ngspice start-up file with sign-off's settings, so that a run outside
# sign-off parses the decks alike (HSPICE compatibility changes the operating
# point) and reads no user's own file.
proc parameters::startup_file {folder root} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
                             "set ngbehavior=hsa" "setcs sourcepath = ( \$sourcepath '$root' )"] \n]
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
}

# Runs NAME.sp in the folder into NAME.log and returns its CPU seconds. An
# ngspice error, a non-zero exit or a missing CPU record raises an error. The
# start-up file silences ngspice's own progress line, so with progress set the
# CPU time of the running ngspice is shown every minute instead.
proc parameters::watched_run {folder name {progress 0}} {
    file delete -force [file join $folder $name.cpu]
    set log [open [file join $folder $name.log] w]
    set pipe [open "|sh -c {cd '$folder' && exec /usr/bin/time -f 'cpu %U %S' -o $name.cpu ngspice $name.sp < /dev/null} 2>@1"]
    fconfigure $pipe -translation binary -blocking 0
    set parameters::run_text ""
    set parameters::run_done 0
    fileevent $pipe readable [list parameters::collect $pipe $log]
    if {$progress} { after 60000 [list parameters::progress $pipe $name] }
    vwait parameters::run_done
    foreach event [after info] { after cancel $event }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe}]
    close $log
    if {$failed || [regexp -nocase {\nerror|simulation interrupted|timestep too small|doAnalyses} $parameters::run_text]} {
        error "ngspice failed in $name, see [file join $folder $name.log]"
    }

    set channel [open [file join $folder $name.cpu]]
    set timing [read $channel]
    close $channel
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
        error "no CPU time for $name in [file join $folder $name.cpu]"
    }
    return [expr {$user + $system}]
}

proc parameters::collect {pipe log} {
    set chunk [read $pipe]
    puts -nonewline $log $chunk
    append parameters::run_text $chunk
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set parameters::run_done 1
    }
}

proc parameters::progress {pipe name} {
    set ticks 0
    catch {
        foreach parent [pid $pipe] {
            set channel [open /proc/$parent/task/$parent/children]
            set children [read $channel]
            close $channel
            foreach child $children {
                set channel [open /proc/$child/stat]
                set stat [read $channel]
                close $channel
                set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
                set ticks [expr {$ticks + [lindex $fields 11] + [lindex $fields 12]}]
            }
        }
    }
    set clock_ticks 100
    catch { set clock_ticks [exec getconf CLK_TCK] }
    if {$ticks > 0} {
        puts stderr [format "  %s: %.1f CPU minutes" $name [expr {$ticks / 60.0 / $clock_ticks}]]
    }
    after 60000 [list parameters::progress $pipe $name]
}

proc parameters::configure {folder header netlist vdd root} {
    foreach {label path} [list header $header netlist $netlist root $root] {
        if {![file exists $path]} {
            error "parameters: the $label $path does not exist"
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "parameters: supply '$vdd' is not a voltage"
    }
    file mkdir $folder
    set parameters::folder  [file normalize $folder]
    set parameters::header  [file normalize $header]
    set parameters::netlist [file normalize $netlist]
    set parameters::root    [file normalize $root]
    set parameters::vdd     $vdd
    set parameters::cpu     0.0
}

proc parameters::cpu_seconds {} {
    return $parameters::cpu
}

# Runs one deck in the folder and returns its log. Any ngspice error, a
# non-zero exit or a missing CPU record raises an error.
proc parameters::run {name body} {
    variable folder
    if {$folder eq ""} {
        error "parameters: configure was not called"
    }
    set deck [file join $folder $name.sp]
    set lines [list "minrot model bench, $name" ".include $parameters::header" \
                   ".include $parameters::netlist" ".include $parameters::root/spice/coil.spice"]
    set channel [open $deck w]
    puts $channel [join [concat $lines [list $body ".end"]] \n]
    close $channel

    # Outside sign-off the run gets the same start-up settings as inside it.
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        parameters::startup_file $folder $parameters::root
    }

    file delete -force [file join $folder $name.cpu]
    set failed [catch {
        exec sh -c "cd '$folder' && exec /usr/bin/time -f 'cpu %U %S' -o '$name.cpu' ngspice -b '$name.sp' > '$name.log' 2>&1"
    } message]
    set log ""
    if {[file exists [file join $folder $name.log]]} {
        set channel [open [file join $folder $name.log]]
        set log [read $channel]
        close $channel
    }
    set text ""
    if {[file exists [file join $folder $name.cpu]]} {
        set channel [open [file join $folder $name.cpu]]
        set text [read $channel]
        close $channel
    }
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        error "parameters: no CPU time recorded for $name"
    }
    set parameters::cpu [expr {$parameters::cpu + $user + $system}]
    set pattern {(?n)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid|undefined parameter|unable to open}
    if {$failed || [regexp -nocase $pattern $log]} {
        error "parameters: ngspice failed in $name, see [file join $folder $name.log]"
    }
    return $log
}

# Value of every "name = number" line of a log, as a dict.
proc parameters::figures {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc parameters::figure {values name} {
    if {![dict exists $values $name]} {
        error "parameters: the run printed no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "parameters: $name is '$value', not a number"
    }
    return $value
}

proc parameters::table {name columns} {
    measure::read_table [file join $parameters::folder $name.dat] $columns
}

# ---- netlist ports ---------------------------------------------------------------------
# Port list of a cell from its .subckt line and continuations.
proc parameters::ports {cell} {
    set channel [open $parameters::netlist]
    set text [read $channel]
    close $channel
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set ports [regexp -all -inline {\S+} $rest]
            set inside 1
        } elseif {$inside && [regexp {^\+(.*)$} $line -> rest]} {
            lappend ports {*}[regexp -all -inline {\S+} $rest]
        } elseif {$inside} {
            break
        }
    }
    if {![llength $ports]} {
        error "parameters: no subcircuit $cell in $parameters::netlist"
    }
    return [lmap port $ports {if {[string match *=* $port]} break; set port}]
}

# Instance line of a cell, its ports connected by name. Every port must be
# given a net; nets given for ports that the cell lacks are an error unless
# they are listed as optional.
proc parameters::instance {name cell nets {optional {}}} {
    set ports [ports $cell]
    dict for {port net} $nets {
        if {[lsearch -exact $ports $port] < 0 && [lsearch -exact $optional $port] < 0} {
            error "parameters: $cell has no port $port"
        }
    }
    set line $name
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "parameters: port $port of $cell is not connected"
        }
        append line " " [dict get $nets $port]
    }
    return "$line $cell"
}

# Initial state of div4 with its clock low: the Johnson state a = b = 0 with
# the masters open, so that Phi0 rises on the second clock edge. Prefix is
# the hierarchy above xdiv4; phi0 and phi180 are top-level nets.
proc parameters::div4_state {prefix} {
    # flop, its data input, its output and the output's level
    set flops {
        a  bk  a       0
        b  a   b       0
        c  b   an      1
        d  an  bn      1
        p  a   phi0    0
        q  an  phi180  1
    }
    set levels {}
    foreach {flop input output level} $flops { dict set levels $output $level }
    dict set levels bk [expr {1 - [dict get $levels b]}]

    set nodes [dict create ${prefix}xdiv4.clkb 1]
    foreach {flop input output level} $flops {
        set data [dict get $levels $input]
        dict set nodes ${prefix}xdiv4.${flop}m  $data
        dict set nodes ${prefix}xdiv4.${flop}mb [expr {1 - $data}]
        dict set nodes ${prefix}xdiv4.${flop}mf $data
        dict set nodes ${prefix}xdiv4.${flop}s  [expr {1 - $level}]
        dict set nodes ${prefix}xdiv4.${flop}k  [expr {1 - $level}]
        dict set nodes [expr {$output in {phi0 phi180} ? $output : "${prefix}xdiv4.$output"}] $level
    }
    return $nodes
}

# .ic lines that set each node of a dict to its logic level times vdd.
proc parameters::ic_lines {nodes vdd} {
    set lines {}
    set line ".ic"
    dict for {node level} $nodes {
        append line [format " v(%s)=%g" $node [expr {$level * $vdd}]]
        if {[string length $line] > 70} {
            lappend lines $line
            set line ".ic"
        }
    }
    if {$line ne ".ic"} { lappend lines $line }
    return $lines
}

proc parameters::bits {value count} {
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {($value >> $index) & 1}]
    }
    return $levels
}

# ---- waveform measures -------------------------------------------------------------------
# Times at which a waveform crosses zero upward, or in both directions.
proc parameters::crossings {times values {both 0}} {
    if {[llength $times] != [llength $values]} {
        error "parameters: times and values differ in length"
    }
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set up [expr {$previous_value < 0 && $value >= 0}]
            set down [expr {$both && $previous_value >= 0 && $value < 0}]
            if {$up || $down} {
                set fraction [expr {-$previous_value / double($value - $previous_value)}]
                lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Mean frequency from the upward crossings inside [start, stop].
proc parameters::frequency {rising start stop} {
    set inside {}
    foreach time $rising {
        if {$time >= $start && $time <= $stop} { lappend inside $time }
    }
    if {[llength $inside] < 4} {
        error "parameters: [llength $inside] oscillator cycles between [format %.4g $start] and [format %.4g $stop] s, need four or more"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# ---- oscillator decks --------------------------------------------------------------------
# Oscillators with their coils, the clock path as their load and the bias
# cell's current at this corner, one copy for each entry of vctrls, every
# node of copy k suffixed with k. Extra lines add kicks or currents.
#
# vctrl comes through 50 Ohm. Through a resistance like R3 the start-up
# current of the varactors leaves vctrl several millivolts off for tens of
# nanoseconds. A step of vctrl settles slowly as well, because the
# varactors' far plates are biased from the ladder taps through about
# 12 kOhm behind 2.5 pF coupling capacitors: the frequency moves 86 to 91
# percent at once and the rest with a time constant of 170 to 240 ns. Every
# frequency is therefore taken with vctrl held from the start of its own run.
proc parameters::oscillator_deck {name band vctrls stop step extra} {
    set current [bias_current]
    set lines {}
    lappend lines "vsup     vdd      0        {vdd}"
    lappend lines "" "* ---- band bits"
    foreach bit {0 1 2} level [bits $band 3] {
        lappend lines [format "vband%d   bsrc%d    0        %s" $bit $bit [expr {$level ? "{vdd}" : "0"}]]
        lappend lines [format "rband%d   bsrc%d    band%d    1k" $bit $bit $bit]
    }
    set index 0
    set vectors {}
    foreach vctrl $vctrls {
        set k $index
        lappend lines "" "* ---- oscillator $k, coil and clock path load"
        lappend lines "xcoil$k   tankp$k   tankn$k   vdd      0        coil"
        lappend lines [instance xvco$k vco [list tankp tankp$k tankn tankn$k vctrl vctrl$k band0 band0 band1 band1 \
                                                band2 band2 ibias ibias$k vdd vdd vss 0]]
        lappend lines [instance xc2c$k cml2cmos [list inp tankp$k inn tankn$k out clk$k vdd vdd vss 0]]
        lappend lines [instance xbuf$k clkbuf [list in clk$k out clk_out$k div div$k vdd vdd vss 0]]
        lappend lines "* fabric load, and an estimate of the div2 clock input"
        lappend lines "cfabric$k clk_out$k 0       200f"
        lappend lines "cdiv$k    div$k     0       10f"
        lappend lines "* bias cell current at this corner, from its operating point"
        lappend lines [format "ibias%d   vdd      ibias%d   %.6e" $k $k $current]
        lappend lines [format "vtune%d   tune%d    0        %s" $k $k $vctrl]
        lappend lines [format "rtune%d   tune%d    vctrl%d   50" $k $k $k]
        lappend vectors "let vd$k = v(tankp$k) - v(tankn$k)" "let itune$k = i(vtune$k)"
        lappend ics "v(tankp$k)={vdd+0.02} v(tankn$k)={vdd-0.02}"
        incr index
    }
    lappend lines {*}$extra
    lappend lines "" ".ic [join $ics { }]"
    lappend lines ".options method=trap"
    lappend lines ".control"
    lappend lines "tran $step $stop 0 $step"
    lappend lines {*}$vectors
    set columns {}
    for {set k 0} {$k < $index} {incr k} { lappend columns vd$k itune$k tankp$k tankn$k }
    lappend lines "wrdata $name.dat [join [lmap column $columns {
        expr {[string match tank* $column] ? "v($column)" : $column}}] { }]"
    lappend lines "quit" ".endc"
    run $name [join $lines \n]
    return [table $name $columns]
}

# Bias cell's oscillator current at this corner: the bias cell with the pump
# replica, into the oscillator's own mirror with the tank at the supply.
proc parameters::bias_current {} {
    variable bias_cache
    if {[info exists bias_cache] && [dict exists $bias_cache $parameters::folder]} {
        return [dict get $bias_cache $parameters::folder]
    }
    set lines [bias_lines 0.85 4 3]
    lappend lines "vhp      tankp    0        {vdd}"
    lappend lines "vhn      tankn    0        {vdd}"
    lappend lines "vtune    vctrl    0        0.85"
    lappend lines "vbias    ibias    ibiasv   0"
    lappend lines [instance xvco vco {tankp tankp tankn tankn vctrl vctrl band0 0 band1 0 band2 0 ibias ibiasv vdd vdd vss 0}]
    lappend lines ".control" "op" "let bias_current = i(vbias)" "print bias_current" "quit" ".endc"
    set values [figures [run bias_current [join $lines \n]]]
    set current [figure $values bias_current]
    if {$current <= 0} {
        error "parameters: the bias cell gives the oscillator [format %.3g $current] A"
    }
    dict set bias_cache $parameters::folder $current
    return $current
}

# Bias cell and pump with every cell on pump P, UP and DN from parameters
# up and dn, cp held at vcp.
proc parameters::bias_lines {vcp scale preset {selects {}}} {
    set lines {}
    lappend lines "* ---- bias cell and pump, cp held"
    # Newton from zero never converges here, so go straight to gmin stepping.
    lappend lines ".options noopiter"
    set params [list vcp=$vcp up=0 dn=0 upq=0 dnq=0]
    foreach bit {0 1 2} level [bits $scale 3] { lappend params k$bit=$level }
    foreach bit {0 1 2} level [bits $preset 3] { lappend params s$bit=$level }
    lappend lines ".param [join $params { }]"
    lappend lines "vsup     vdd      0        {vdd}"
    lappend lines "vcp      cp       0        {vcp}"
    set nets [dict create ibias ibias ibp ibp ibn ibn vrep vrep cp cp vmid vmid repmid repmid \
                  vcasp vcasp vcasn vcasn vdd vdd vss 0]
    foreach bit {0 1 2} {
        lappend lines [format "vk%d      sk%d      0        {k%d*vdd}" $bit $bit $bit]
        lappend lines [format "rk%d      sk%d      icp_scale%d 1k" $bit $bit $bit]
        lappend lines [format "vs%d      ss%d      0        {s%d*vdd}" $bit $bit $bit]
        lappend lines [format "rs%d      ss%d      preset_sel%d 1k" $bit $bit $bit]
        dict set nets icp_scale$bit icp_scale$bit
        dict set nets preset_sel$bit preset_sel$bit
    }
    lappend lines [instance xb bias $nets {preset_sel2}]

    # pump switch levels through a gate's impedance and the pump's drivers
    set pump [dict create cp cp vrep vrep ibp ibp ibn ibn vcasp vcasp vcasn vcasn repmid repmid vdd vdd vss 0]
    set drivers [dict create vdd vdd vss 0]
    foreach {net level} {upp {up*vdd} upbp {(1-up)*vdd} dnp {dn*vdd} dnbp {(1-dn)*vdd}
                         upq {upq*vdd} upbq {(1-upq)*vdd} dnq {dnq*vdd} dnbq {(1-dnq)*vdd}} {
        lappend lines [format "v%-7s s%-7s 0        {%s}" $net $net $level]
        lappend lines [format "r%-7s s%-7s %-8s 1k" $net $net $net]
        dict set drivers $net $net
        dict set drivers g$net g$net
        dict set pump g$net g$net
    }
    for {set cell 0} {$cell < 16} {incr cell} {
        dict set pump sel$cell [expr {$cell in $selects ? "vdd" : "0"}]
    }
    lappend lines [instance xd pumpdrv $drivers]
    lappend lines [instance xp pump $pump]
    return $lines
}

# ---- oscillator measures -------------------------------------------------------------------
# Frequency at each vctrl point, each in its own run and held from the
# start, over a window after the tank has settled. Extra lines (a DC current
# into the tail node, for example) go into every run.
proc parameters::oscillator_points {band points {extra {}} {tag ""}} {
    variable start_span
    variable measure_span
    set stop [expr {$start_span + $measure_span}]
    set frequencies {}
    set index 0
    foreach point $points {
        set table [oscillator_deck osc_b${band}_$index$tag $band [list $point] $stop $parameters::oscillator_step $extra]
        set rising [crossings [dict get $table time] [dict get $table vd0]]
        lappend frequencies [frequency $rising $start_span $stop]
        incr index
    }
    return $frequencies
}

proc parameters::band_table {bands points} {
    set result {}
    foreach band $bands {
        dict set result $band [oscillator_points $band $points]
    }
    return $result
}

# Frequency change per ampere of tail current: a DC current drawn from the
# tail node against the frequency at the same point without it, which a
# caller that has it can pass in.
proc parameters::tail_sensitivity {band vctrl {plain ""}} {
    variable tail_step_a
    set extra [list "* DC current into the tail node, taken from the pair's share" \
                   [format "itail    0        xvco0.tail %.6e" $tail_step_a]]
    set stepped [lindex [oscillator_points $band [list $vctrl] $extra _tail] 0]
    if {$plain eq ""} {
        set plain [lindex [oscillator_points $band [list $vctrl]] 0]
    }
    return [expr {($stepped - $plain) / -$tail_step_a}]
}

# ---- supply pushing ------------------------------------------------------------------------
# Frequency against supply at one vctrl, from three oscillators in one deck.
# Oscillators 0 and 1 sit on their own supplies a fraction either side of
# vdd, with the varactor ladder inside the cell, the band bits and the tail
# current following each supply, the tail from the bias cell's own current
# at that supply. Their difference is the static pushing. Oscillator 2 starts
# as oscillator 0 and its supply ramps to the high one at step_time, so the
# two differ only after the ramp. Read just after it, that difference is the
# fast pushing: the varactors' far plates follow the tank's common mode
# through their coupling capacitors at once and reach the ladder's share only
# with the tuning's slow time constant. The tail of oscillator 2 stays at the
# low supply's current through the ramp.
#
# Each tank starts from an offset about its own supply, since a start off
# the tank's common mode reaches the far plates and settles only over tens
# of nanoseconds. vctrl is held, as the loop filter holds it against a fast
# supply change.
proc parameters::supply_pushing {band vctrl {fraction 0.05}} {
    set step_time 12e-9
    set static_window {12e-9 22e-9}
    set fast_window [list [expr {$step_time + 1.5e-9}] [expr {$step_time + 5.5e-9}]]
    set low [expr {$parameters::vdd * (1.0 - $fraction)}]
    set high [expr {$parameters::vdd * (1.0 + $fraction)}]
    lassign [supply_bias_currents [list $low $high]] low_current high_current

    set ramp [format "pwl(0 %.6f %.6e %.6f %.6e %.6f)" $low $step_time $low [expr {$step_time + 1e-9}] $high]
    set lines {}
    set ics {}
    foreach k {0 1 2} supply [list $low $high $ramp] start [list $low $high $low] \
        current [list $low_current $high_current $low_current] {
        lappend lines "" "* ---- oscillator $k, coil and clock path load"
        lappend lines "vsup$k    vdd$k     0        $supply"
        set nets [list tankp tankp$k tankn tankn$k vctrl vctrl$k ibias ibias$k vdd vdd$k vss 0]
        foreach bit {0 1 2} level [bits $band 3] {
            lappend lines [format "eband%d%d  bsrc%d%d   0        vdd%d     0        %d" $bit $k $bit $k $k $level]
            lappend lines [format "rband%d%d  bsrc%d%d   band%d%d   1k" $bit $k $bit $k $bit $k]
            lappend nets band$bit band$bit$k
        }
        lappend lines "xcoil$k   tankp$k   tankn$k   vdd$k     0        coil"
        lappend lines [instance xvco$k vco $nets]
        lappend lines [instance xc2c$k cml2cmos [list inp tankp$k inn tankn$k out clk$k vdd vdd$k vss 0]]
        lappend lines [instance xbuf$k clkbuf [list in clk$k out clk_out$k div div$k vdd vdd$k vss 0]]
        lappend lines "cfabric$k clk_out$k 0       200f"
        lappend lines "cdiv$k    div$k     0       10f"
        lappend lines [format "ibias%d   vdd%d     ibias%d   %.6e" $k $k $k $current]
        lappend lines [format "vtune%d   tune%d    0        %s" $k $k $vctrl]
        lappend lines [format "rtune%d   tune%d    vctrl%d   50" $k $k $k]
        lappend ics [format "v(tankp%d)=%.6f v(tankn%d)=%.6f" $k [expr {$start + 0.02}] $k [expr {$start - 0.02}]]
    }
    lappend lines "" ".ic [join $ics { }]"
    lappend lines ".options method=trap"
    lappend lines ".control"
    lappend lines "tran $parameters::oscillator_step [lindex $static_window 1] 0 $parameters::oscillator_step"
    lappend lines "let vd0 = v(tankp0) - v(tankn0)" "let vd1 = v(tankp1) - v(tankn1)" "let vd2 = v(tankp2) - v(tankn2)"
    lappend lines "wrdata supply_pushing.dat vd0 vd1 vd2"
    lappend lines "quit" ".endc"
    run supply_pushing [join $lines \n]
    set result [pushing_figures [table supply_pushing {vd0 vd1 vd2}] [list $low $high] $static_window $fast_window]
    return [dict merge $result [dict create bias_a [list $low_current $high_current]]]
}

# Bias cell's oscillator current at each supply, as bias_current gives it at
# vdd: every level of the deck is written from the vdd parameter, so the
# supply is set as that parameter and the deck reset before each point.
proc parameters::supply_bias_currents {supplies} {
    set lines [bias_lines 0.85 4 3]
    lappend lines "vhp      tankp    0        {vdd}"
    lappend lines "vhn      tankn    0        {vdd}"
    lappend lines "vtune    vctrl    0        0.85"
    lappend lines "vbias    ibias    ibiasv   0"
    lappend lines [instance xvco vco {tankp tankp tankn tankn vctrl vctrl band0 0 band1 0 band2 0 ibias ibiasv vdd vdd vss 0}]
    lappend lines ".control"
    set index 0
    foreach supply $supplies {
        lappend lines [format "alterparam vdd = %.6f" $supply] "reset" "op"
        lappend lines "let supply_current_$index = i(vbias)" "print supply_current_$index"
        incr index
    }
    lappend lines "quit" ".endc"
    set values [figures [run supply_bias [join $lines \n]]]
    set currents {}
    for {set index 0} {$index < [llength $supplies]} {incr index} {
        set current [figure $values supply_current_$index]
        if {$current <= 0} {
            error "parameters: the bias cell gives the oscillator [format %.3g $current] A at [lindex $supplies $index] V"
        }
        lappend currents $current
    }
    return $currents
}

# Static pushing from oscillators 0 and 1 (vd0 on the low supply, vd1 on the
# high one) over the static window, and fast pushing from oscillator 2 (vd2,
# ramped from the low supply to the high one) against oscillator 0 over the
# fast window.
proc parameters::pushing_figures {table supplies static_window fast_window} {
    if {[llength $supplies] != 2} {
        error "parameters: pushing needs two supplies, not [llength $supplies]"
    }
    lassign $supplies low high
    if {$high == $low} {
        error "parameters: pushing needs two different supplies"
    }
    foreach column {vd0 vd1 vd2} {
        if {![dict exists $table $column]} {
            error "parameters: the pushing run has no $column"
        }
        set rising($column) [crossings [dict get $table time] [dict get $table $column]]
    }
    set static {}
    foreach column {vd0 vd1} {
        lappend static [frequency $rising($column) {*}$static_window]
    }
    set fast {}
    foreach column {vd0 vd2} {
        lappend fast [frequency $rising($column) {*}$fast_window]
    }
    set span [expr {$high - $low}]
    return [dict create pushing_hz_per_v [expr {([lindex $static 1] - [lindex $static 0]) / $span}] \
                fast_hz_per_v [expr {([lindex $fast 1] - [lindex $fast 0]) / $span}] \
                supplies_v $supplies frequencies_hz $static]
}

# Small-signal capacitance of the vctrl node from the charge that a 20 mV
# step draws, and the oscillator's response to the step in its two parts.
# Charge is summed over whole periods on each side of the step, so the tank
# ripple on the vctrl current cancels. The step waits 15 ns, because until
# then the varactors draw a start-up current that the baseline would count
# as charge.
#
# With fit set, a twin oscillator with vctrl held runs in the same deck and
# the run goes on for step_span. The twin's frequency still drifts by some
# hundreds of kilohertz after start-up, as much as the slow part of the step,
# so the step is read against it. Without fit the run ends 6 ns after the
# step, which is all that the node capacitance needs. A DC gain given holds
# K_dc in the fit.
proc parameters::vctrl_step {band vctrl {fit 1} {dc_hz_per_v ""}} {
    variable start_span
    variable vctrl_step_v
    variable step_span
    set step_time [expr {$start_span + 8e-9}]
    set stop [expr {$step_time + ($fit ? $step_span : 6e-9)}]
    set wave [format "pwl(0 %.6f %.6e %.6f %.6e %.6f)" $vctrl $step_time $vctrl \
                  [expr {$step_time + 50e-12}] [expr {$vctrl + $vctrl_step_v}]]
    set vctrls [expr {$fit ? [list $wave $vctrl] : [list $wave]}]
    set table [oscillator_deck cvctrl_b$band $band $vctrls $stop $parameters::oscillator_step {}]
    set times [dict get $table time]
    set capacitance [step_capacitance [dict create time $times vd [dict get $table vd0] \
                                           itune [dict get $table itune0]] $step_time $vctrl_step_v 8]
    set stepped [crossings $times [dict get $table vd0]]
    set before [frequency $stepped [expr {$step_time - 4e-9}] [expr {$step_time - 0.1e-9}]]
    set after [frequency $stepped [expr {$step_time + 1e-9}] [expr {$step_time + 5e-9}]]
    set change [expr {$after - $before}]
    if {!$fit} {
        return [dict create capacitance_f $capacitance fast_hz_per_v [expr {$change / $vctrl_step_v}]]
    }

    set twin [crossings $times [dict get $table vd1]]
    set drift [expr {[frequency $twin [expr {$step_time + 1e-9}] [expr {$step_time + 5e-9}]]
                     - [frequency $twin [expr {$step_time - 4e-9}] [expr {$step_time - 0.1e-9}]]}]
    set parts [tuning_fit $stepped $twin $step_time $vctrl_step_v $dc_hz_per_v]
    return [dict merge [dict create capacitance_f $capacitance \
                            fast_hz_per_v [expr {($change - $drift) / $vctrl_step_v}]] $parts]
}

proc parameters::node_capacitance {band vctrl} {
    dict get [vctrl_step $band $vctrl 0] capacitance_f
}

# ---- two-part tuning ------------------------------------------------------------------
# Frequency of each group of cycles of a rising-edge list, at the group's
# mid time.
proc parameters::group_frequencies {rising cycles} {
    set previous {}
    foreach edge $rising {
        if {![string is double -strict $edge]} {
            error "parameters: edge '$edge' is not a time"
        }
        if {$previous ne "" && $edge <= $previous} {
            error "parameters: edges are not in time order near [format %.4g $edge] s"
        }
        set previous $edge
    }
    set result {}
    set count [llength $rising]
    for {set index 0} {$index + $cycles < $count} {incr index $cycles} {
        set first [lindex $rising $index]
        set last [lindex $rising [expr {$index + $cycles}]]
        lappend result [expr {0.5 * ($first + $last)}] [expr {$cycles / ($last - $first)}]
    }
    return $result
}

# Least squares of y = p + q (1 - exp(-t / tau)) for one tau, as p, q and the
# residual's rms. With dc given, p + q is held at dc and only q is fitted.
proc parameters::tuning_solve {times values tau {dc ""}} {
    set n 0
    set su 0.0; set suu 0.0; set sy 0.0; set suy 0.0; set see 0.0; set sde 0.0
    foreach time $times value $values {
        set e [expr {exp(-$time / $tau)}]
        set u [expr {1.0 - $e}]
        incr n
        set su [expr {$su + $u}]
        set suu [expr {$suu + $u * $u}]
        set sy [expr {$sy + $value}]
        set suy [expr {$suy + $u * $value}]
        set see [expr {$see + $e * $e}]
        if {$dc ne ""} { set sde [expr {$sde + ($dc - $value) * $e}] }
    }
    if {$dc ne ""} {
        set q [expr {$sde / $see}]
        set p [expr {$dc - $q}]
    } else {
        set determinant [expr {$n * $suu - $su * $su}]
        if {$determinant <= 0} {
            error "parameters: the step fit is singular"
        }
        set q [expr {($n * $suy - $su * $sy) / $determinant}]
        set p [expr {($sy - $q * $su) / $n}]
    }
    set sum 0.0
    foreach time $times value $values {
        set error [expr {$value - $p - $q * (1.0 - exp(-$time / $tau))}]
        set sum [expr {$sum + $error * $error}]
    }
    return [list $p $q [expr {sqrt($sum / $n)}]]
}

# Fits the step response, read against the held twin, to
# f_before + dV K_dc (a + (1 - a) (1 - exp(-t / tau))) from fit_start after
# the step to the end of the run, and gives dc_hz_per_v, fast_fraction,
# slow_tau_s and the fit's rms in Hz. K_dc is fitted too unless dc is given.
# A slow part that the run cannot resolve (under 1 percent of the gain or
# within five times the fit's rms, or tau at either end of the search) fails.
#
# The slow part's time constant is longer than a run that the CPU budget
# allows, and a free K_dc then trades against it (3 percent of gain against
# a third of tau on a 110 ns record). The held runs' slope at the same vctrl
# is the DC gain, so the bench passes it as dc.
proc parameters::tuning_fit {stepped twin step_time step_v {dc ""} {fit_start 3e-9} {cycles 8}} {
    variable tuning_tau_range
    if {![string is double -strict $step_v] || $step_v == 0} {
        error "parameters: step of '$step_v' V"
    }
    if {$dc ne "" && (![string is double -strict $dc] || $dc <= 0)} {
        error "parameters: DC gain of '$dc' Hz/V"
    }
    set steps [group_frequencies $stepped $cycles]
    set held [group_frequencies $twin $cycles]
    if {[llength $held] < 4} {
        error "parameters: too few edges of the held oscillator"
    }
    set held_times [lmap {time value} $held {set time}]
    set held_values [lmap {time value} $held {set value}]

    set times {}
    set values {}
    foreach {time value} $steps {
        set local [expr {$time - $step_time}]
        if {$local < $fit_start} continue
        if {$time < [lindex $held_times 0] || $time > [lindex $held_times end]} continue
        lappend times $local
        lappend values [expr {($value - [interpolate $held_times $held_values $time]) / $step_v}]
    }
    if {[llength $times] < 12} {
        error "parameters: [llength $times] cycle groups after the vctrl step, need 12 or more"
    }

    # golden section on log tau
    lassign $tuning_tau_range low_factor high_factor
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set low [expr {log($low_factor * $span)}]
    set high [expr {log($high_factor * $span)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [tuning_solve $times $values [expr {exp($c)}] $dc] 2]
    set fd [lindex [tuning_solve $times $values [expr {exp($d)}] $dc] 2]
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [tuning_solve $times $values [expr {exp($c)}] $dc] 2]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [tuning_solve $times $values [expr {exp($d)}] $dc] 2]
        }
    }
    set tau [expr {exp(0.5 * ($a + $b))}]
    lassign [tuning_solve $times $values $tau $dc] fast slow rms
    if {0.5 * ($a + $b) - $low < 0.01 || $high - 0.5 * ($a + $b) < 0.01} {
        error "parameters: the slow tuning time constant [format %.3g $tau] s lies at the end of the search"
    }
    if {$fast <= 0 || $slow < 0.01 * ($fast + $slow) || $slow < 5.0 * $rms} {
        error [format "parameters: no slow tuning part (fast %.4g Hz/V, slow %.4g Hz/V, rms %.3g Hz/V)" \
                   $fast $slow $rms]
    }
    set total [expr {$fast + $slow}]
    return [dict create dc_hz_per_v $total fast_fraction [expr {$fast / $total}] slow_tau_s $tau \
                fit_rms_hz [expr {$rms * abs($step_v)}]]
}

proc parameters::step_capacitance {table step_time step_v periods} {
    set times [dict get $table time]
    set rising [crossings $times [dict get $table vd]]
    set before {}
    set after {}
    foreach time $rising {
        if {$time < $step_time - 0.1e-9} { lappend before $time }
        if {$time >= $step_time - 0.6e-9 && ![llength $after] && $time < $step_time} { lappend after $time }
    }
    if {[llength $before] < $periods + 1 || ![llength $after]} {
        error "parameters: too few oscillator cycles around the vctrl step"
    }
    set index [lsearch -exact $rising [lindex $after 0]]
    if {$index + $periods >= [llength $rising]} {
        error "parameters: too few oscillator cycles after the vctrl step"
    }
    set before_start [lindex $before end-$periods]
    set before_stop [lindex $before end]
    set after_start [lindex $rising $index]
    set after_stop [lindex $rising [expr {$index + $periods}]]
    set currents [dict get $table itune]
    set charge_before [expr {[measure::average $times $currents $before_start $before_stop] * ($before_stop - $before_start)}]
    set charge_after [expr {[measure::average $times $currents $after_start $after_stop] * ($after_stop - $after_start)}]
    set charge [expr {$charge_after - $charge_before * ($after_stop - $after_start) / ($before_stop - $before_start)}]
    # The source current flows out of its positive node while it charges vctrl.
    set capacitance [expr {-$charge / $step_v}]
    if {$capacitance <= 0} {
        error "parameters: the vctrl step drew [format %.3g $charge] C, the wrong sign"
    }
    return $capacitance
}

# ---- lock point -----------------------------------------------------------------------------
# Quadratic through three (vctrl, frequency) points, its value and slope.
proc parameters::quadratic {points frequencies vctrl} {
    if {[llength $points] != 3 || [llength $frequencies] != 3} {
        error "parameters: a quadratic needs three points"
    }
    lassign $points x0 x1 x2
    lassign $frequencies y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "parameters: two vctrl points coincide"
    }
    set l0 [expr {($vctrl - $x1) * ($vctrl - $x2) / (($x0 - $x1) * ($x0 - $x2))}]
    set l1 [expr {($vctrl - $x0) * ($vctrl - $x2) / (($x1 - $x0) * ($x1 - $x2))}]
    set l2 [expr {($vctrl - $x0) * ($vctrl - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    return [expr {$l0 * $y0 + $l1 * $y1 + $l2 * $y2}]
}

proc parameters::quadratic_slope {points frequencies vctrl} {
    set delta 1e-4
    expr {([quadratic $points $frequencies [expr {$vctrl + $delta}]] \
               - [quadratic $points $frequencies [expr {$vctrl - $delta}]]) / (2 * $delta)}
}

# vctrl in [low, high] where the quadratic reaches the target, by bisection.
proc parameters::quadratic_solve {points frequencies target low high} {
    set below [expr {[quadratic $points $frequencies $low] - $target}]
    set above [expr {[quadratic $points $frequencies $high] - $target}]
    if {$below * $above > 0} {
        error "parameters: [format %.4g $target] Hz is not reached between $low and $high V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value [expr {[quadratic $points $frequencies $middle] - $target}]
        if {($value < 0) == ($below < 0)} {
            set low $middle
            set below $value
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Band whose target voltage lies nearest the window's centre, and that voltage.
proc parameters::lock_estimate {table points target centre} {
    set best {}
    dict for {band frequencies} $table {
        if {[llength $frequencies] != [llength $points]} {
            error "parameters: band $band has [llength $frequencies] frequencies for [llength $points] points"
        }
        if {[lindex $frequencies 0] > $target || [lindex $frequencies end] < $target} continue
        set index [expr {[llength $points] > 3 ? [llength $points] / 2 - 1 : 0}]
        set vctrl [quadratic_solve [lrange $points $index [expr {$index + 2}]] \
                       [lrange $frequencies $index [expr {$index + 2}]] $target [lindex $points 0] [lindex $points end]]
        if {$best eq "" || abs($vctrl - $centre) < abs([lindex $best 1] - $centre)} {
            set best [list $band $vctrl]
        }
    }
    if {$best eq ""} {
        error "parameters: no band reaches [format %.4g $target] Hz"
    }
    return $best
}

# ---- impulse sensitivity ---------------------------------------------------------------------
# One transient at the lock point with small charge kicks into tankp, each a
# little later in the cycle than the one before. Returns the kick phases
# (cycle fractions from an upward zero crossing of the tank), the phase
# shift per coulomb of each, the tank voltages at the bias points, and the
# frequency change per ampere of tail current.
proc parameters::isf {band vctrl frequency kicks charge bias_points {plain ""}} {
    variable start_span
    variable kick_width
    variable kick_spacing
    set period [expr {1.0 / $frequency}]
    set peak [expr {2.0 * $charge / $kick_width}]
    set first [expr {$start_span + 2e-9}]
    set wave [list 0 0]
    set times {}
    for {set index 0} {$index < $kicks} {incr index} {
        set time [expr {$first + $index * $kick_spacing + $index * $period / $kicks}]
        lappend times $time
        lappend wave [expr {$time - $kick_width / 2}] 0 $time $peak [expr {$time + $kick_width / 2}] 0
    }
    set stop [expr {[lindex $times end] + $kick_spacing}]
    set extra [list "" "* ---- charge kicks into tankp"]
    lappend extra "ikick    0        tankp0   pwl([join [lmap value $wave {format %.6e $value}] { }])"
    set table [oscillator_deck isf_b$band $band [list $vctrl] $stop $parameters::isf_step $extra]
    set table [dict create time [dict get $table time] vd [dict get $table vd0] \
                   tankp [dict get $table tankp0] tankn [dict get $table tankn0]]

    set all [crossings [dict get $table time] [dict get $table vd] 1]
    set rising [crossings [dict get $table time] [dict get $table vd]]
    set shifts [kick_shifts $all $rising $times $kick_spacing]
    set phases [lmap pair $shifts {lindex $pair 0}]
    set sensitivity [lmap pair $shifts {expr {-2.0 * acos(-1) * [lindex $pair 1] * $frequency / $charge}}]

    set reference {}
    foreach time $rising { if {$time < $first - 2 * $period} { set reference $time } }
    set points [bias_samples $table $reference $period $bias_points]
    set tail [tail_sensitivity $band $vctrl $plain]
    return [dict create phases $phases sensitivity $sensitivity tail_hz_per_a $tail points $points]
}

# Edge shift of each kick: edges in a window before the kick fix a line, and
# the mean departure of the edges after the kick from it is the shift (a
# positive shift delays the oscillator). The phase of each kick is taken from
# the last upward crossing before it.
proc parameters::kick_shifts {edges rising kick_times spacing} {
    set result {}
    foreach kick $kick_times {
        set before {}
        set after {}
        foreach edge $edges {
            if {$edge >= $kick - 1.5e-9 && $edge < $kick - 0.05e-9} { lappend before $edge }
            if {$edge >= $kick + 0.5 * $spacing && $edge < $kick + $spacing - 0.05e-9} { lappend after $edge }
        }
        if {[llength $before] < 3 || [llength $after] < 3} {
            error "parameters: too few tank crossings around the kick at [format %.4g $kick] s"
        }
        set count [llength $before]
        set slope [expr {([lindex $before end] - [lindex $before 0]) / ($count - 1)}]
        set sum 0.0
        for {set index 0} {$index < $count} {incr index} {
            set sum [expr {$sum + [lindex $before $index] - $index * $slope}]
        }
        set intercept [expr {$sum / $count}]
        set start [lsearch -exact $edges [lindex $before 0]]
        set departure 0.0
        foreach edge $after {
            set index [expr {[lsearch -exact $edges $edge] - $start}]
            set departure [expr {$departure + $edge - ($intercept + $index * $slope)}]
        }
        set shift [expr {$departure / [llength $after]}]

        set last {}
        foreach edge $rising { if {$edge <= $kick} { set last $edge } }
        if {$last eq ""} {
            error "parameters: no tank crossing before the kick at [format %.4g $kick] s"
        }
        set phase [expr {($kick - $last) / (2.0 * $slope)}]
        lappend result [list [expr {$phase - floor($phase)}] $shift]
    }
    return [lsort -real -index 0 $result]
}

# Tank voltages at evenly spaced instants of one cycle from an upward crossing.
proc parameters::bias_samples {table reference period count} {
    if {$reference eq ""} {
        error "parameters: no tank crossing to place the bias points"
    }
    set times [dict get $table time]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set instant [expr {$reference + $index * $period / $count}]
        lappend samples [list [expr {double($index) / $count}] \
                             [interpolate $times [dict get $table tankp] $instant] \
                             [interpolate $times [dict get $table tankn] $instant]]
    }
    return $samples
}

proc parameters::interpolate {times values instant} {
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_time <= $instant && $time >= $instant} {
            if {$time == $previous_time} { return $value }
            return [expr {$previous_value + ($value - $previous_value) * ($instant - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "parameters: [format %.4g $instant] s lies outside the waveform"
}

# Periodic linear interpolation of a sampled function of the cycle fraction.
proc parameters::periodic {phases values phase} {
    if {[llength $phases] < 2 || [llength $phases] != [llength $values]} {
        error "parameters: a periodic table needs two or more points"
    }
    set phase [expr {$phase - floor($phase)}]
    set count [llength $phases]
    for {set index 0} {$index < $count} {incr index} {
        set left [lindex $phases $index]
        set right [lindex $phases [expr {($index + 1) % $count}]]
        if {$index == $count - 1} { set right [expr {$right + 1.0}] }
        set shifted $phase
        if {$shifted < [lindex $phases 0]} { set shifted [expr {$shifted + 1.0}] }
        if {$shifted >= $left && $shifted <= $right} {
            set weight [expr {($shifted - $left) / ($right - $left)}]
            return [expr {(1 - $weight) * [lindex $values $index] + $weight * [lindex $values [expr {($index + 1) % $count}]]}]
        }
    }
    error "parameters: phase $phase not covered"
}

# ---- oscillator noise, estimated --------------------------------------------------------------
# ngspice has no periodic noise analysis, so the oscillator's phase noise is
# estimated. At each bias point the tank nodes are held at their voltages of
# that instant and .noise gives the noise of the current into them, weighted
# by the impulse sensitivity of each node (tankn is tankp half a cycle later).
# The mean of that density at the oscillation frequency gives the white part.
# The tail current's low-frequency noise, flicker above all, enters through
# the measured frequency change per ampere of tail current, which is the DC
# value of the tail node's impulse sensitivity.
proc parameters::oscillator_noise {band vctrl frequency isf offsets} {
    set phases [dict get $isf phases]
    set sensitivity [dict get $isf sensitivity]
    set points [dict get $isf points]

    set lines [noise_lines $vctrl $band]
    lappend lines ".control"
    set index 0
    set mean_p 0.0
    set mean_n 0.0
    foreach point $points {
        lassign $point phase tankp tankn
        set gain_p [periodic $phases $sensitivity $phase]
        set gain_n [periodic $phases $sensitivity [expr {$phase + 0.5}]]
        lappend lines "alter vholdp dc = $tankp" "alter vholdn dc = $tankn"
        lappend lines "alter hweightp gain = $gain_p" "alter hweightn gain = $gain_n"
        lappend lines [format "noise v(weighted) vnoise lin 2 %.6e %.6e" $frequency [expr {$frequency * 1.001}]]
        lappend lines "setplot noise[expr {2 * $index + 1}]" "wrdata cyclo_$index.dat onoise_spectrum"
        set mean_p [expr {$mean_p + $tankp / [llength $points]}]
        set mean_n [expr {$mean_n + $tankn / [llength $points]}]
        incr index
    }
    # tail current at the cycle's mean tank voltages
    lappend lines "alter vholdp dc = $mean_p" "alter vholdn dc = $mean_n"
    lappend lines "alter hweightp gain = 1" "alter hweightn gain = 1"
    lappend lines [format "noise v(weighted) vnoise dec 10 %.6e %.6e" [expr {[lindex $offsets 0] / 2}] [expr {[lindex $offsets end] * 2}]]
    lappend lines "setplot noise[expr {2 * $index + 1}]" "wrdata tail_noise.dat onoise_spectrum"
    lappend lines "quit" ".endc"
    run vco_noise [join $lines \n]

    set densities {}
    for {set point 0} {$point < $index} {incr point} {
        set table [table cyclo_$point spectrum]
        lappend densities [expr {[lindex [dict get $table spectrum] 0] ** 2}]
    }
    set table [table tail_noise spectrum]
    return [phase_noise $densities [dict get $table time] [dict get $table spectrum] \
                [dict get $isf tail_hz_per_a] $offsets]
}

# L(f) in dBc/Hz from the ISF-weighted densities at the bias points
# ((rad/s)^2/Hz) and the tail current noise (A/sqrt(Hz)) through the tail
# sensitivity (Hz/A). The first is white phase-rate noise, the second the
# tail current's own low-frequency noise turned into frequency noise.
proc parameters::phase_noise {densities tail_frequencies tail_spectrum tail_hz_per_a offsets} {
    if {![llength $densities]} {
        error "parameters: no bias points for the oscillator noise"
    }
    foreach value [concat $densities $tail_spectrum] {
        if {![string is double -strict $value] || $value < 0} {
            error "parameters: noise density '$value' is not a positive number"
        }
    }
    set white [expr {[tcl::mathop::+ {*}$densities] / double([llength $densities])}]
    set pi [expr {acos(-1)}]
    set result {}
    foreach offset $offsets {
        set tail [expr {[log_interpolate $tail_frequencies $tail_spectrum $offset] ** 2}]
        set rate [expr {$white + (2 * $pi * $tail_hz_per_a) ** 2 * $tail}]
        lappend result [expr {10 * log10($rate / (2 * (2 * $pi * $offset) ** 2))}]
    }
    return $result
}

# Interpolation in log frequency, of the values' logarithm (densities) or of
# the values themselves (dB).
proc parameters::log_interpolate {frequencies values frequency {mode log}} {
    if {![llength $frequencies] || [llength $frequencies] != [llength $values]} {
        error "parameters: the noise table is empty or uneven"
    }
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "parameters: [format %.4g $frequency] Hz lies outside the noise run"
    }
    set previous {}
    foreach point $frequencies value $values {
        if {$frequency == $point} { return $value }
        if {$previous ne "" && $frequency <= $point} {
            set weight [expr {log($frequency / $previous) / log($point / $previous)}]
            if {$mode eq "log"} {
                return [expr {exp((1 - $weight) * log($previous_value) + $weight * log($value))}]
            }
            return [expr {(1 - $weight) * $previous_value + $weight * $value}]
        }
        set previous $point
        set previous_value $value
    }
    error "parameters: [format %.4g $frequency] Hz not found in the noise run"
}

# Oscillator with the tank held, its bias from the bias cell, for .noise.
proc parameters::noise_lines {vctrl band} {
    set lines [bias_lines $vctrl 4 3]
    lappend lines "* ---- oscillator with the tank held at a bias point"
    lappend lines "vholdp   tankp    0        {vdd}"
    lappend lines "vholdn   tankn    0        {vdd}"
    lappend lines "xcoil    tankp    tankn    vdd      0        coil"
    lappend lines "vtune    vctrl    0        $vctrl"
    foreach bit {0 1 2} level [bits $band 3] {
        lappend lines [format "vband%d   band%d    0        %s" $bit $bit [expr {$level ? "{vdd}" : "0"}]]
    }
    lappend lines [instance xvco vco {tankp tankp tankn tankn vctrl vctrl band0 band0 band1 band1 band2 band2 ibias ibias vdd vdd vss 0}]
    lappend lines [instance xc2c cml2cmos {inp tankp inn tankn out clk vdd vdd vss 0}]
    lappend lines [instance xbuf clkbuf {in clk out clk_out div div vdd vdd vss 0}]
    lappend lines "cfabric  clk_out  0        200f"
    lappend lines "cdiv     div      0        10f"
    lappend lines "* weighted sum of the currents into the held nodes"
    lappend lines "hweightp wsum     0        vholdp   1"
    lappend lines "hweightn weighted wsum     vholdn   1"
    lappend lines {*}[noise_input]
    return $lines
}

# .noise needs an input source. This one is left unconnected.
proc parameters::noise_input {} {
    list "vnoise   noisein  0        dc 0 ac 1" "rnoise   noisein  0        1k"
}

# ---- pump and bias ---------------------------------------------------------------------------
# UP and DN currents of all sixteen cells through the bias cell at each
# icp_scale code in scales, and vmid of the preset ladder for every
# preset_sel code that the bias cell has, in one deck.
proc parameters::bias_run {scales vctrl} {
    variable vdd
    set selects [llength [lsearch -all -glob [ports bias] preset_sel*]]
    set lines [bias_lines $vctrl 4 3]
    lappend lines [instance xvco vco {tankp vdd tankn vdd vctrl cp band0 0 band1 0 band2 0 ibias ibias vdd vdd vss 0}]
    lappend lines ".control"
    foreach scale $scales {
        foreach bit {0 1 2} level [bits $scale 3] { lappend lines "alter vk$bit dc = [expr {$level * $vdd}]" }
        foreach {up down} {1 0 0 1} tag {up dn} {
            lappend lines "alter vupp dc = [expr {$up * $vdd}]" "alter vupbp dc = [expr {(1 - $up) * $vdd}]"
            lappend lines "alter vdnp dc = [expr {$down * $vdd}]" "alter vdnbp dc = [expr {(1 - $down) * $vdd}]"
            lappend lines "op" "let ${tag}_$scale = i(vcp)" "print ${tag}_$scale"
        }
    }
    lappend lines "alter vupp dc = 0" "alter vupbp dc = $vdd" "alter vdnp dc = 0" "alter vdnbp dc = $vdd"
    for {set code 0} {$code < (1 << $selects)} {incr code} {
        foreach bit {0 1 2} level [bits $code 3] { lappend lines "alter vs$bit dc = [expr {$level * $vdd}]" }
        lappend lines "op" "let vmid_$code = v(vmid)" "print vmid_$code"
    }
    lappend lines "quit" ".endc"
    return [bias_figures [figures [run bias_$vctrl [join $lines \n]]] $scales [expr {1 << $selects}]]
}

# Pump currents (UP positive into cp, DN negative) and preset levels from
# the printed figures of a bias run.
proc parameters::bias_figures {values scales levels} {
    set currents {}
    foreach scale $scales {
        set up [figure $values up_$scale]
        set down [expr {-[figure $values dn_$scale]}]
        if {$up <= 0 || $down <= 0} {
            error "parameters: pump current of the wrong sign at icp_scale $scale (UP $up A, DN $down A)"
        }
        dict set currents $scale [dict create up_a $up dn_a $down]
    }
    set presets {}
    for {set code 0} {$code < $levels} {incr code} {
        lappend presets [figure $values vmid_$code]
    }
    return [dict create currents $currents presets $presets]
}

proc parameters::pump_current {scale vctrl} {
    dict get [bias_run [list $scale] $vctrl] currents $scale
}

proc parameters::preset_levels {vctrl} {
    dict get [bias_run {} $vctrl] presets
}

# ---- pump gain ---------------------------------------------------------------------------------
# pump_gain code scale vctrl ?capacitance? -> dict gain gain_first slope_a icp_a errors_s charges_c rms_c
#
# Pumps' net charge per reference cycle into the filter against the phase
# error about the place of a code, at an icp_scale and a lock vctrl, over the
# DC current at the same scale and vctrl: the loop's pump gain, settled
# (gain) and in the first cycle after each step of the error (gain_first).
# The PFDs, pump drivers, pump, bias cell and filter are wired as in the
# core, with the vctrl node's capacitance on vctrl, an estimate unless given.
# The reference goes through refbuf (37 ps 20-80 percent rise at tt, 46 ps
# at slow), and Phi0 and Phi180 come from 60 ps source ramps (36 ps).
#
# The charge a cycle settles over tens of nanoseconds after the pumps start
# and after each step, with the filter's R and C2 and the bias cell, so every
# error is held for ten cycles and the first for twenty. The errors step up
# by equal amounts, so the part of each step still unsettled adds about the
# same charge to every point and leaves the slope alone. A maximum step of
# 40 ps gave about 2 fC of noise on a cycle's charge at slow.
namespace eval parameters {
    variable gain_errors     {-40e-12 -20e-12 0.0 20e-12 40e-12}
    variable gain_first      20
    variable gain_cycles     10
    variable gain_period     4e-9
    variable gain_edge       60e-12
    variable gain_phi0_first 1e-9
    variable gain_max_step   20p
    variable gain_refbuf     95e-12
    variable gain_tau_range  {1e-9 2e-6}
}

# Lines of the pump-gain deck: the reference at each error of the list, the
# first held for FIRST cycles and each later one for CYCLES. With a dump
# offset the pumps' dump node is taken from the bias cell's buffer and driven
# by an ideal follower of the bias cell's average of cp plus that offset.
# Returns name, lines, windows (the last cycle of each error), firsts (the
# first cycle after each step), every (each cycle from the last before the
# first step), busy, arm and stop.
proc parameters::pump_gain_deck {code scale vctrl capacitance errors first cycles {dump ""} {tag ""}} {
    variable gain_period
    variable gain_edge
    variable gain_phi0_first
    variable gain_max_step
    variable gain_refbuf
    variable vdd
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "parameters: code '$code' is not 0 to 31"
    }
    if {![string is integer -strict $scale] || $scale < 0 || $scale > 7} {
        error "parameters: icp_scale '$scale' is not 0 to 7"
    }
    set lsb [expr {$gain_period / 32.0}]
    set coarse [expr {$code >= 16}]

    # busy half opens at Phi0 (coarse 0) or Phi180 (coarse 1); arm a nanosecond before
    set busy [expr {$gain_phi0_first + ($coarse ? $gain_period / 2 : $gain_period)}]
    set arm [expr {$busy - 1e-9}]
    set places {}
    set windows {}
    set firsts {}
    set cycle 0
    foreach error $errors {
        if {$cycle} {
            set start [expr {$arm + $cycle * $gain_period}]
            lappend firsts [list $start [expr {$start + $gain_period}]]
        }
        set count [expr {$cycle ? $cycles : $first}]
        for {set index 0} {$index < $count} {incr index} {
            lappend places [expr {$busy + $cycle * $gain_period + ($code % 16) * $lsb + $error}]
            incr cycle
        }
        set start [expr {$arm + ($cycle - 1) * $gain_period}]
        lappend windows [list $start [expr {$start + $gain_period}]]
    }
    set stop [expr {$arm + $cycle * $gain_period + 0.1e-9}]

    # every cycle from the last one before the first step
    set every {}
    for {set index [expr {$first - 1}]} {$index < $cycle} {incr index} {
        set start [expr {$arm + $index * $gain_period}]
        lappend every [list $start [expr {$start + $gain_period}]]
    }

    set reference [list 0 0]
    foreach place $places {
        set rise [expr {$place - $gain_refbuf}]
        lappend reference [expr {$rise - $gain_edge / 2}] 0 [expr {$rise + $gain_edge / 2}] $vdd
        lappend reference [expr {$rise + $gain_period / 2 - $gain_edge / 2}] $vdd \
            [expr {$rise + $gain_period / 2 + $gain_edge / 2}] 0
    }
    set ramp [lmap value $reference {format %.6e $value}]

    set lines {}
    lappend lines "vsup     vdd      0        {vdd}"
    lappend lines "" "* ---- reference, divider outputs and arm through their source impedances"
    lappend lines "vref     refsrc   0        pwl([join $ramp { }])"
    lappend lines "rref     refsrc   ref      50"
    set low [expr {$gain_phi0_first - $gain_edge / 2}]
    set high [expr {$gain_period / 2 - $gain_edge}]
    lappend lines [format "vphi0    p0src    0        pulse(0 {vdd} %.6e %.6e %.6e %.6e %.6e)" \
                       $low $gain_edge $gain_edge $high $gain_period]
    lappend lines [format "vphi180  p1src    0        pulse({vdd} 0 %.6e %.6e %.6e %.6e %.6e)" \
                       $low $gain_edge $gain_edge $high $gain_period]
    lappend lines [format "varm     armsrc   0        pwl(0 0 %.6e 0 %.6e {vdd})" \
                       [expr {$arm - $gain_edge / 2}] [expr {$arm + $gain_edge / 2}]]
    lappend lines "rphi0    p0src    phi0     100"
    lappend lines "rphi180  p1src    phi180   100"
    lappend lines "rarm     armsrc   arm      100"

    lappend lines "" "* ---- logic levels through a gate's impedance"
    set levels [dict create preset 0 preset_sel0 0 preset_sel1 0 preset_sel2 0]
    foreach bit {0 1 2} level [bits $scale 3] { dict set levels icp_scale$bit $level }
    dict for {net level} $levels {
        lappend lines [format "v%-11s s%-11s 0 %s" $net $net [expr {$level ? "{vdd}" : "0"}]]
        lappend lines [format "r%-11s s%-11s %s 1k" $net $net $net]
    }
    lappend lines "" "* ---- cell selects, each from an inverter about the strength of decode's OAI21"
    for {set cell 0} {$cell < 16} {incr cell} {
        set select [expr {$code < 16 ? $cell < $code : $cell >= $code - 16}]
        lappend lines [format "vs%-9s ss%-9s 0 %s" $cell $cell [expr {$select ? "0" : "{vdd}"}]]
        lappend lines [format "xsp%-8s sel%-8s ss%s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26" $cell $cell $cell]
        lappend lines [format "xsn%-8s sel%-8s ss%s 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84" $cell $cell $cell]
    }

    lappend lines "" "* ---- reference path and detectors"
    lappend lines [instance xrefbuf refbuf {ref ref out_p ref_p out_q ref_q out_r ref_r vdd vdd vss 0}]
    lappend lines [instance xpfdp pfd {ref ref_p fb phi0 arm arm up upp upb upbp dn dnp dnb dnbp vdd vdd vss 0}]
    lappend lines [instance xpfdq pfd {ref ref_q fb phi180 arm arm up upq upb upbq dn dnq dnb dnbq vdd vdd vss 0}]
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
    lappend lines [instance xpumpdrv pumpdrv $nets]
    lappend lines "* estimated wire loads, the switch gates outside the drawn pump"
    foreach net $gates { lappend lines [format "cw%-10s %-11s 0 10f" $net $net] }
    set dumped [expr {$dump eq "" ? "vrep" : "vrepd"}]
    set nets [dict create cp cp vrep $dumped ibp ibp ibn ibn vcasp vcasp vcasn vcasn repmid repmid vdd vdd vss 0]
    foreach net $gates { dict set nets $net $net }
    for {set cell 0} {$cell < 16} {incr cell} { dict set nets sel$cell sel$cell }
    lappend lines [instance xpump pump $nets]
    if {$dump ne ""} {
        pumpmeasure::number $dump "a dump node offset"
        lappend lines "* dump node: an ideal follower of the dump buffer's cp average, offset"
        lappend lines "edump    vrepd    vdofs    xbias.cpd 0 1"
        lappend lines [format "vdofs    vdofs    0        %.6e" $dump]
    }
    set nets [dict create ibias ibias ibp ibp ibn ibn vrep vrep cp cp vmid vmid repmid repmid \
                  vcasp vcasp vcasn vcasn vdd vdd vss 0]
    foreach bit {0 1 2} {
        dict set nets icp_scale$bit icp_scale$bit
        dict set nets preset_sel$bit preset_sel$bit
    }
    lappend lines [instance xbias bias $nets]
    lappend lines "* vmeas carries the pumps' charge into the filter"
    lappend lines "vmeas    cp       cpf      0"
    lappend lines [instance xlpf lpf {cp cpf vctrl vctrl vmid vmid preset preset vdd vdd vss 0}]
    lappend lines [format "cvco     vctrl    0        %.6e" $capacitance]
    lappend lines "* stand-in for the oscillator's diode-connected tail reference, estimated"
    lappend lines "xload    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5"

    # The same nodesets as the pump bench, for its bias cell and filter varactor.
    lappend lines "" "* ---- start at the lock voltage"
    lappend lines ".param vcp=$vctrl"
    lappend lines ".ic v(cp)={vcp} v(cpf)={vcp} v(xlpf.c1top)={vcp} v(vctrl)={vcp}"
    lappend lines ".nodeset v(cp)={vcp} v(cpf)={vcp} v(vctrl)={vcp} v(xlpf.c1top)={vcp}"
    lappend lines ".nodeset v(xlpf.xc1b.p2)={vcp} v(xlpf.xr1.rb)={vcp} v(xlpf.xr3.rb)={vcp}"
    lappend lines ".nodeset v(vrep)={vcp} v(repmid)={vcp} v(ibp)=1.07 v(ibn)=0.82 v(ibias)=0.8"
    lappend lines ".options method=trap rshunt=1e12 klu"
    set name pump_gain_c${code}_s$scale
    if {$dump ne ""} { append name [format _d%+.0fmv [expr {$dump * 1e3}]] }
    if {$tag ne ""} { append name _$tag }
    lappend lines ".control"
    lappend lines "save v(ref_p) v(phi0) i(vmeas)"
    lappend lines [format "tran 2p %.6e 0 %s" $stop $gain_max_step]
    lappend lines "wrdata $name.dat v(ref_p) v(phi0) i(vmeas)"
    lappend lines "quit" ".endc"
    return [dict create name $name lines $lines windows $windows firsts $firsts every $every \
                busy $busy arm $arm stop $stop]
}

proc parameters::pump_gain {code scale vctrl {capacitance 1.6e-12}} {
    variable gain_errors
    variable gain_first
    variable gain_cycles
    variable gain_period
    variable gain_tau_range
    variable vdd
    set lsb [expr {$gain_period / 32.0}]
    set deck [pump_gain_deck $code $scale $vctrl $capacitance $gain_errors $gain_first $gain_cycles]
    dict with deck {}
    run $name [join $lines \n]

    set table [table $name {ref_p phi0 charge}]
    set points [gain_points $table $code $windows $vdd]
    set errors [lmap point $points {lindex $point 0}]
    set charges [lmap point $points {lindex $point 1}]
    set current [pump_current $scale $vctrl]
    set icp [expr {0.5 * ([dict get $current up_a] + [dict get $current dn_a])}]
    set result [gain_fit $errors $charges $icp]

    # first cycle after each step against the settled cycle before it
    set first {}
    foreach point [gain_points $table $code $firsts $vdd] error [lrange $errors 0 end-1] charge [lrange $charges 0 end-1] {
        lappend first [expr {-([lindex $point 1] - $charge) / ([lindex $point 0] - $error) / $icp}]
    }
    dict set result gain_first [expr {[tcl::mathop::+ {*}$first] / double([llength $first])}]

    # per-cycle record after the steps and its two-part fit
    set record [gain_points $table $code $every $vdd]
    set place [expr {$busy + ($code % 16) * $lsb - $arm}]
    # The fit is printed and not carried in the model, so a fit that finds no
    # time constant inside its range is reported, not fatal.
    if {[catch {gain_dynamics [lmap point $record {lindex $point 0}] [lmap point $record {lindex $point 1}] \
                    $icp $gain_period $place $gain_tau_range} dynamics]} {
        set dynamics [dict create dynamics_error $dynamics]
    }
    return [dict merge $result $dynamics]
}

# ---- dump node ----------------------------------------------------------------
# Between its pulses each pump steers its current into the dump node vrep,
# which the bias cell's buffer holds at cp averaged over about 2.5 ns. The
# switches' common nodes move between cp and vrep, so every pulse carries
# their charge, and the pumps' charge per cycle depends on vrep - cp. The
# model needs two block figures for it: that charge per volt, and the mean
# delay with which vrep follows cp.
namespace eval parameters {
    variable dump_offset   0.01
    variable dump_cycles   20
    variable dump_average  10
    variable dump_step_v   0.02
    variable dump_settle   100e-9
    variable dump_span     3e-6
}

# dump_charge code scale vctrl ?capacitance? -> dict charge_f
#
# The pumps' charge per cycle per volt of vrep above cp: the pump-gain deck at
# zero error, with the dump node driven by an ideal follower of the dump
# buffer's average of cp (2.5 ns), offset by plus and then minus dump_offset.
# The replica's average (0.5 us) would stay at the start's cp while the pumps'
# charge moves cp, and so would not hold the offset over the run. Each run's
# charge is the mean over the last dump_average of dump_cycles cycles, and
# charge_f is their difference over twice the offset.
proc parameters::dump_charge {code scale vctrl {capacitance 1.6e-12}} {
    variable dump_offset
    variable dump_cycles
    variable dump_average
    variable gain_period
    variable vdd
    set charges {}
    foreach offset [list $dump_offset [expr {-$dump_offset}]] {
        set deck [pump_gain_deck $code $scale $vctrl $capacitance {0.0} $dump_cycles 0 $offset]
        set arm [dict get $deck arm]
        run [dict get $deck name] [join [dict get $deck lines] \n]
        set table [table [dict get $deck name] {ref_p phi0 charge}]
        set windows {}
        for {set index [expr {$dump_cycles - $dump_average}]} {$index < $dump_cycles} {incr index} {
            set start [expr {$arm + $index * $gain_period}]
            lappend windows [list $start [expr {$start + $gain_period}]]
        }
        set points [gain_points $table $code $windows $vdd]
        lappend charges [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double([llength $points])}]
    }
    return [dump_sensitivity $charges $dump_offset]
}

# Charge per volt from the mean charges at +offset and -offset.
proc parameters::dump_sensitivity {charges offset} {
    if {[llength $charges] != 2} {
        error "parameters: [llength $charges] dump node charges, need two"
    }
    foreach value [concat $charges [list $offset]] {
        pumpmeasure::number $value "a dump node charge"
    }
    if {$offset <= 0} {
        error "parameters: a dump node offset of [format %.3g $offset] V"
    }
    lassign $charges high low
    set central [expr {($high - $low) / (2.0 * $offset)}]
    if {$central <= 0} {
        error [format "parameters: the pumps' charge fell by %.4g C/V as the dump node rose" [expr {-$central}]]
    }
    return [dict create charge_f $central]
}

# dump_tracking scale vctrl -> dict delay_s settled_v
#
# Mean delay with which vrep follows a dump_step_v step of cp: the bias cell
# and pump with cp from a source and every pulse off, so that both currents
# go to vrep, and the step after dump_settle.
proc parameters::dump_tracking {scale vctrl} {
    variable dump_step_v
    variable dump_settle
    variable dump_span
    set lines [bias_lines $vctrl $scale 3]
    set index [lsearch -glob $lines {vcp *}]
    if {$index < 0} {
        error "parameters: the bias lines hold no cp source"
    }
    set high [expr {$vctrl + $dump_step_v}]
    lset lines $index [format "vcp      cp       0        pwl(0 %.6f %.6e %.6f %.6e %.6f)" \
                           $vctrl $dump_settle $vctrl [expr {$dump_settle + 10e-12}] $high]
    lappend lines ".control" "save v(cp) v(vrep) i(vcp)"
    lappend lines [format "tran 20p %.6e 0 100p" [expr {$dump_settle + $dump_span}]]
    lappend lines "wrdata dump_tracking_s$scale.dat v(cp) v(vrep) i(vcp)" "quit" ".endc"
    run dump_tracking_s$scale [join $lines \n]
    set table [table dump_tracking_s$scale {cp vrep current}]
    set result [response_delay [dict get $table time] [dict get $table vrep] $dump_settle $dump_step_v]
    dict set result cp_load [cp_load [dict get $table time] [dict get $table current] $dump_settle $dump_step_v]
    return $result
}

# ---- pump step -----------------------------------------------------------------
# With the pulses on, the dump node, the bias cell's loads and cp's own
# capacitance take part of every pulse's charge, and how much depends on
# how cp and the dump node moved over the cycles before. Runs with the
# pulses off (dump_charge, dump_tracking) leave that out, so the model takes
# the pump half's own record: the pump-gain deck, filter and oscillator
# node as in the loop, with the reference stepped once by plus and once by
# minus step_error after step_before cycles, and the charge into the filter
# of every cycle after the step over the two steps' difference.
namespace eval parameters {
    variable step_error  20e-12
    variable step_before 5
    variable step_after  80
}

# pump_step code scale vctrl ?capacitance? -> dict gains pulse_s icp_a
#
# gains holds each cycle's charge into the filter after the step over Icp
# and the step, from the first cycle after it; pulse_s is the reference
# edge's mean place in its cycle's window, which the model needs to turn
# the record into a transfer.
proc parameters::pump_step {code scale vctrl {capacitance 1.6e-12}} {
    variable step_error
    variable step_before
    variable step_after
    variable vdd
    set records {}
    set places {}
    foreach sign {1 -1} {
        set deck [pump_gain_deck $code $scale $vctrl $capacitance \
                      [list 0.0 [expr {$sign * $step_error}]] $step_before $step_after "" \
                      [expr {$sign > 0 ? "step_up" : "step_down"}]]
        set name [dict get $deck name]
        run $name [join [dict get $deck lines] \n]
        set table [table $name {ref_p phi0 charge}]
        # the deck's windows from the last cycle before the step, that one left out
        set windows [lrange [dict get $deck every] 1 end]
        lappend records [gain_points $table $code $windows $vdd]
        lappend places [edge_place [measure::rising_edges [dict get $table time] [dict get $table ref_p] \
                                        [expr {$vdd / 2.0}]] $windows]
    }
    set current [pump_current $scale $vctrl]
    set icp [expr {0.5 * ([dict get $current up_a] + [dict get $current dn_a])}]
    set result [step_gains {*}$records $icp]
    dict set result pulse_s [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
    dict set result icp_a $icp
    return $result
}

# edge_place edges windows -> the mean time of the one edge in each window
# {start stop} after its start
proc parameters::edge_place {edges windows} {
    if {![llength $windows]} {
        error "parameters: no window to place an edge in"
    }
    set places {}
    foreach window $windows {
        lassign $window start stop
        set inside [lmap edge $edges {expr {$edge >= $start && $edge < $stop ? $edge - $start : [continue]}}]
        if {[llength $inside] != 1} {
            error "parameters: [llength $inside] edges in \[[format %.4g $start], [format %.4g $stop]\] s, not one"
        }
        lappend places [lindex $inside 0]
    }
    return [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
}

# step_gains up down icp -> dict gains
#
# up and down are the {error charge} points of the cycles after a step of
# the reference by plus and by minus the same error. Each cycle's gain is
# the charge's change over the error's, over icp: a later reference gives
# less charge, so the gains are positive.
proc parameters::step_gains {up down icp} {
    if {[llength $up] != [llength $down] || [llength $up] < 2} {
        error "parameters: step records of [llength $up] and [llength $down] cycles"
    }
    pumpmeasure::number $icp "the pump current"
    if {$icp <= 0} {
        error "parameters: a pump current of [format %.3g $icp] A"
    }
    set gains {}
    foreach high $up low $down {
        if {[llength $high] != 2 || [llength $low] != 2} {
            error "parameters: a step record's cycle is '$high' and '$low', not an error and a charge"
        }
        foreach value [concat $high $low] { pumpmeasure::number $value "a step record's value" }
        set error [expr {[lindex $high 0] - [lindex $low 0]}]
        if {$error <= 0} {
            error [format "parameters: the two steps' errors differ by %.4g s, not a later reference in the first" $error]
        }
        set gain [expr {-([lindex $high 1] - [lindex $low 1]) / $error / $icp}]
        if {$gain <= 0} {
            error [format "parameters: a step's cycle gives a gain of %.4g, not positive" $gain]
        }
        lappend gains $gain
    }
    return [dict create gains $gains]
}

# ---- loads on cp -------------------------------------------------------------------------
# The bias cell takes cp into two averaging networks, the replica's and the
# dump buffer's, each a capacitor behind a resistor, beside the node's own
# capacitance. The same step of cp that dump_tracking makes, with the pulses
# off, draws their charge: C0 at once and each load's C through its time
# constant. The model carries them beside C2. The dump buffer's average
# takes a few ns and the replica's about 0.5 us, so the fit runs over the
# whole record after the step on a grid that starts at load_grid and grows
# by load_growth of the time since the step, about 100 points a decade.
namespace eval parameters {
    variable load_before  20e-9
    variable load_grid    0.2e-9
    variable load_growth  0.023
    variable load_span    150e-9
    variable load_taus    50
    variable load_tau_low 0.3e-9
    variable load_tau_high 2e-6
    variable load_rms     0.02
}

# cp_load times currents t0 step -> dict capacitance_f load_f tau_s rms_f
#
# times and currents are the cp source's record (ngspice's sign: current into
# the source's positive terminal), the step of step volts at t0. The charge
# per volt after the step, Q(t), is fitted by C0 + C1 (1 - e^-t/tau1) + C2
# (1 - e^-t/tau2) over a grid of time-constant pairs, with every capacitance
# at least zero. A load of zero is left out. The record must hold at least
# load_span after the step and must have settled: Q may move by at most a
# fiftieth of its value over the record's last tenth.
proc parameters::cp_load {times currents t0 step} {
    variable load_before
    variable load_grid
    variable load_growth
    variable load_span
    variable load_taus
    variable load_tau_low
    variable load_tau_high
    variable load_rms
    step_record $times $currents $t0 $step "a cp load record"
    set end [lindex $times end]
    if {$t0 - $load_before < [lindex $times 0] || $t0 + $load_span > $end} {
        error [format "parameters: a cp load step at %.4g s leaves less than %.4g s before it or %.4g s after it" \
                   $t0 $load_before $load_span]
    }
    # current before the step, the sources' quiescent draw
    set sum 0.0
    set count 0
    foreach time $times current $currents {
        if {$time >= $t0 - $load_before && $time < $t0} {
            set sum [expr {$sum + $current}]
            incr count
        }
    }
    if {$count < 2} {
        error "parameters: $count points before the cp load step"
    }
    set base [expr {$sum / $count}]

    # charge per volt drawn since the step
    set charge_times {0.0}
    set charges {0.0}
    set total 0.0
    set last_time ""
    foreach time $times current $currents {
        if {$time < $t0} { continue }
        set drawn [expr {-($current - $base) / $step}]
        if {$last_time ne ""} {
            set total [expr {$total + 0.5 * ($drawn + $last_drawn) * ($time - $last_time)}]
            lappend charge_times [expr {$time - $t0}]
            lappend charges $total
        }
        set last_time $time
        set last_drawn $drawn
    }
    if {$total <= 0} {
        error [format "parameters: the cp step drew %.4g F, not a positive capacitance" $total]
    }
    set tail [interpolate $charge_times $charges [expr {0.9 * ($end - $t0)}]]
    if {abs($total - $tail) > 0.02 * $total} {
        error [format "parameters: the cp load still charged by %.3g of its %.4g F over the record's last tenth" \
                   [expr {($total - $tail) / $total}] $total]
    }

    # on the growing grid to the record's end, against every pair of time constants
    set grid {}
    set values {}
    set last [lindex $charge_times end]
    set time $load_grid
    set index 1
    while {$time <= $last} {
        while {[lindex $charge_times $index] < $time} { incr index }
        set after [lindex $charge_times $index]
        set before [lindex $charge_times [expr {$index - 1}]]
        set weight [expr {$after > $before ? ($time - $before) / ($after - $before) : 1.0}]
        lappend grid $time
        lappend values [expr {[lindex $charges [expr {$index - 1}]] + \
                                  $weight * ([lindex $charges $index] - [lindex $charges [expr {$index - 1}]])}]
        set time [expr {$time + max($load_grid, $load_growth * $time)}]
    }
    set ratio [expr {pow($load_tau_high / $load_tau_low, 1.0 / ($load_taus - 1))}]
    set taus {}
    for {set index 0} {$index < $load_taus} {incr index} {
        lappend taus [expr {$load_tau_low * pow($ratio, $index)}]
    }
    set best ""
    foreach first $taus {
        foreach second $taus {
            if {$second <= $first} { continue }
            set best [load_better $best [load_pair $grid $values $first $second]]
        }
    }
    if {$best eq ""} {
        error "parameters: no pair of time constants fits the cp load with capacitances of zero or more"
    }
    # then an eighth of a grid step about the best pair
    lassign $best - - - coarse_first - coarse_second
    set fine [expr {pow($ratio, 0.125)}]
    for {set i -8} {$i <= 8} {incr i} {
        for {set j -8} {$j <= 8} {incr j} {
            set first [expr {$coarse_first * pow($fine, $i)}]
            set second [expr {$coarse_second * pow($fine, $j)}]
            if {$second <= $first} { continue }
            set best [load_better $best [load_pair $grid $values $first $second]]
        }
    }
    lassign $best rms c0 c1 tau1 c2 tau2
    if {$rms > $load_rms * $total} {
        error [format "parameters: the cp load fit leaves %.4g F rms of %.4g F, more than %.0f percent" \
                   $rms $total [expr {$load_rms * 100}]]
    }
    set loads {}
    set load_taus_out {}
    foreach load [list $c1 $c2] tau [list $tau1 $tau2] {
        if {$load > 0} {
            lappend loads $load
            lappend load_taus_out $tau
        }
    }
    if {![llength $loads]} {
        error "parameters: the cp load fit holds no load behind a resistance"
    }
    return [dict create capacitance_f $c0 load_f $loads tau_s $load_taus_out rms_f $rms]
}

# Least-squares C0, C1, C2 of C0 + C1 (1 - e^-t/tau1) + C2 (1 - e^-t/tau2)
# against values on grid: {rms c0 c1 tau1 c2 tau2}, or {} where a capacitance
# would be negative or the system is singular.
proc parameters::load_pair {grid values tau1 tau2} {
    set a [lmap time $grid {expr {1.0 - exp(-$time / $tau1)}}]
    set b [lmap time $grid {expr {1.0 - exp(-$time / $tau2)}}]
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} sa sb saa sab sbb sq saq sbq
    foreach x $a y $b q $values {
        set sa [expr {$sa + $x}]
        set sb [expr {$sb + $y}]
        set saa [expr {$saa + $x * $x}]
        set sab [expr {$sab + $x * $y}]
        set sbb [expr {$sbb + $y * $y}]
        set sq [expr {$sq + $q}]
        set saq [expr {$saq + $x * $q}]
        set sbq [expr {$sbq + $y * $q}]
    }
    set points [llength $grid]
    set solution [solve3 [list [list $points $sa $sb] [list $sa $saa $sab] [list $sb $sab $sbb]] \
                      [list $sq $saq $sbq]]
    if {$solution eq ""} { return {} }
    lassign $solution c0 c1 c2
    if {$c0 < 0 || $c1 < 0 || $c2 < 0} { return {} }
    set error 0.0
    foreach x $a y $b q $values {
        set error [expr {$error + ($c0 + $c1 * $x + $c2 * $y - $q) ** 2}]
    }
    return [list [expr {sqrt($error / $points)}] $c0 $c1 $tau1 $c2 $tau2]
}

proc parameters::load_better {best candidate} {
    if {$candidate eq ""} { return $best }
    if {$best eq "" || [lindex $candidate 0] < [lindex $best 0]} { return $candidate }
    return $best
}

# A stepped record: times and values of one length, at least 20, every one a
# number, and a step that is not zero.
proc parameters::step_record {times values t0 step record} {
    if {[llength $times] != [llength $values] || [llength $times] < 20} {
        error "parameters: $record of [llength $times] times and [llength $values] values"
    }
    foreach value [concat $times $values [list $t0 $step]] {
        pumpmeasure::number $value "$record point"
    }
    if {$step == 0} {
        error "parameters: $record with a step of zero"
    }
}

# Mean delay of a step response: the area between the settled step and the
# response after the step at t0, over the step's size. The settled level is
# the mean over the record's last tenth, which must lie within a tenth of the
# step size of the level before the step plus the step. Returns delay_s and
# settled_v.
proc parameters::response_delay {times values t0 step} {
    step_record $times $values $t0 $step "a step response"
    set end [lindex $times end]
    if {$t0 <= [lindex $times 0] || $t0 >= $end} {
        error [format "parameters: a step at %.4g s outside the record" $t0]
    }
    set before [interpolate $times $values $t0]
    set tail [expr {$end - 0.1 * ($end - $t0)}]
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $tail} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    set settled [expr {$sum / $count}]
    if {abs($settled - $before - $step) > 0.1 * abs($step)} {
        error [format "parameters: the response settled %.4g V from its start, not near the step of %.4g V" \
                   [expr {$settled - $before}] $step]
    }
    set area 0.0
    set last_time ""
    foreach time $times value $values {
        if {$time < $t0} { continue }
        set gap [expr {($settled - $value) / ($settled - $before)}]
        if {$last_time ne ""} {
            set area [expr {$area + 0.5 * ($gap + $last_gap) * ($time - $last_time)}]
        }
        set last_time $time
        set last_gap $gap
    }
    return [dict create delay_s $area settled_v $settled]
}

# Phase error and net charge of each window {start stop}: the one reference
# edge inside it, less the last Phi0 edge and the code's place, and the
# integral of the current into the filter (positive for UP).
proc parameters::gain_points {table code windows vdd {period 4e-9}} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set reference [measure::rising_edges $times [dict get $table ref_p] $half]
    set phi0 [measure::rising_edges $times [dict get $table phi0] $half]
    set place [expr {$code * $period / 32.0}]
    set points {}
    foreach window $windows {
        lassign $window start stop
        set inside [measure::offsets $reference $phi0 $start $stop]
        if {[llength $inside] != 1} {
            error "parameters: [llength $inside] reference edges after a Phi0 edge in \[[format %.4g $start], [format %.4g $stop]\] s, not one"
        }
        set error [expr {[lindex $inside 0 1] - $place}]
        if {abs($error) > $period / 8} {
            error "parameters: a reference [format %.4g $error] s from the place of code $code"
        }
        lappend points [list $error [pumpmeasure::charge $times [dict get $table charge] $start $stop]]
    }
    return $points
}

# Least-squares line of charge against phase error. A later reference must
# give less charge, so the slope is negative; the gain is its size over the
# DC current. Returns gain, slope_a, icp_a, errors_s, charges_c and the
# residual's rms_c.
proc parameters::gain_fit {errors charges icp} {
    if {[llength $errors] != [llength $charges] || [llength $errors] < 3} {
        error "parameters: [llength $errors] phase errors and [llength $charges] charges, need three or more of each"
    }
    foreach value [concat $errors $charges [list $icp]] {
        pumpmeasure::number $value "a pump gain point"
    }
    if {$icp <= 0} {
        error "parameters: a DC pump current of [format %.3g $icp] A"
    }
    set count [llength $errors]
    set mean_error [expr {[tcl::mathop::+ {*}$errors] / double($count)}]
    set mean_charge [expr {[tcl::mathop::+ {*}$charges] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach error $errors charge $charges {
        set sxx [expr {$sxx + ($error - $mean_error) ** 2}]
        set sxy [expr {$sxy + ($error - $mean_error) * ($charge - $mean_charge)}]
    }
    if {$sxx <= 0} {
        error "parameters: the phase errors are all equal"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error [format "parameters: the charge rose by %.4g C/s as the reference came later" $slope]
    }
    set sum 0.0
    foreach error $errors charge $charges {
        set sum [expr {$sum + ($charge - $mean_charge - $slope * ($error - $mean_error)) ** 2}]
    }
    return [dict create gain [expr {-$slope / $icp}] slope_a $slope icp_a $icp errors_s $errors \
                charges_c $charges rms_c [expr {sqrt($sum / $count)}]]
}

# Two-part fit of the per-cycle record: the pumps' charge per unit of
# error settles as P(s) = g_settled (f + (1 - f) / (1 + s tau)), each cycle's
# pulse feeding the slow part from its place in the cycle on. With a = exp(-T
# / tau) cycle k after a step then gives g_settled (1 - (1 - f) a^(k + 1 -
# place / T)), and the record is the sum of that over every change of the
# error. For each tau the constant, g_settled and g_settled (1 - f) are a
# linear least-squares fit; tau is searched on a log grid, then refined.
# Returns gain_settled, gain_fast (f g_settled), fast_fraction, tau_s,
# gain_first_fit, the residual's dynamic_rms_c and cycle_gains, the mean
# over the steps of each cycle's charge change over error change and current.
proc parameters::gain_dynamics {errors charges icp period place {tau_range {1e-9 200e-9}}} {
    if {[llength $errors] != [llength $charges]} {
        error "parameters: [llength $errors] phase errors and [llength $charges] charges in the pump's record"
    }
    foreach value [concat $errors $charges [list $icp $period $place]] {
        pumpmeasure::number $value "a pump record point"
    }
    if {$icp <= 0} {
        error "parameters: a DC pump current of [format %.3g $icp] A"
    }
    if {$period <= 0 || $place < 0 || $place >= $period} {
        error "parameters: a pulse [format %.3g $place] s into a cycle of [format %.3g $period] s"
    }

    # steps: changes over half the largest one
    set changes {}
    foreach previous [lrange $errors 0 end-1] error [lrange $errors 1 end] {
        lappend changes [expr {$error - $previous}]
    }
    set largest 0.0
    foreach change $changes {
        set largest [expr {max($largest, abs($change))}]
    }
    set steps {}
    set index 1
    foreach change $changes {
        if {$largest > 0 && abs($change) > 0.5 * $largest} { lappend steps $index }
        incr index
    }
    if {[llength $steps] < 2 || [lindex $steps 0] != 1} {
        error "parameters: the pump's record holds [llength $steps] steps of the error, or does not open with one"
    }
    set held [llength $errors]
    foreach start $steps end [concat [lrange $steps 1 end] [list [llength $errors]]] {
        set held [expr {min($held, $end - $start)}]
    }
    if {$held < 4} {
        error "parameters: a step of the pump's record is held for $held cycles, fewer than 4"
    }

    # record over the steps, against the cycle before each
    set cycle_gains {}
    for {set k 0} {$k < $held} {incr k} {
        set sum 0.0
        foreach start $steps {
            set base [expr {$start - 1}]
            set change [expr {[lindex $errors [expr {$start + $k}]] - [lindex $errors $base]}]
            set sum [expr {$sum - ([lindex $charges [expr {$start + $k}]] - [lindex $charges $base]) / $change / $icp}]
        }
        lappend cycle_gains [expr {$sum / [llength $steps]}]
    }

    # search over tau, then golden-section refinement between the neighbours
    lassign $tau_range low high
    set count 96
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [expr {$low * ($high / $low) ** ($index / double($count))}]
    }
    set best 0
    set fits {}
    foreach tau $grid {
        lappend fits [gain_dynamics_at $errors $charges $icp $period $place $tau]
    }
    foreach fit $fits index [lsearch -all $grid *] {
        if {[dict get $fit rms] < [dict get [lindex $fits $best] rms]} { set best $index }
    }
    if {$best == 0 || $best == $count} {
        error [format "parameters: the pump's time constant lies at the end of the range, %.3g s" [lindex $grid $best]]
    }
    set left [expr {log([lindex $grid [expr {$best - 1}]])}]
    set right [expr {log([lindex $grid [expr {$best + 1}]])}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set inner [expr {$right - $ratio * ($right - $left)}]
        set outer [expr {$left + $ratio * ($right - $left)}]
        set inner_rms [dict get [gain_dynamics_at $errors $charges $icp $period $place [expr {exp($inner)}]] rms]
        set outer_rms [dict get [gain_dynamics_at $errors $charges $icp $period $place [expr {exp($outer)}]] rms]
        if {$inner_rms < $outer_rms} { set right $outer } else { set left $inner }
    }
    set tau [expr {exp(0.5 * ($left + $right))}]
    set fit [gain_dynamics_at $errors $charges $icp $period $place $tau]

    set settled [dict get $fit settled]
    if {$settled <= 0} {
        error [format "parameters: the settled charge rose by %.4g C/s as the reference came later" [expr {-$settled * $icp}]]
    }
    set fraction [expr {1.0 - [dict get $fit slow] / $settled}]
    if {$fraction <= 0} {
        error [format "parameters: the pump's fast part of %.4g of the settled gain is not positive" $fraction]
    }
    set lag [expr {exp(-($period - $place) / $tau)}]
    return [dict create gain_settled $settled gain_fast [expr {$fraction * $settled}] fast_fraction $fraction \
                tau_s $tau gain_first_fit [expr {$settled - [dict get $fit slow] * $lag}] \
                dynamic_rms_c [dict get $fit rms] cycle_gains $cycle_gains]
}

# Linear part of the two-part fit at one tau: constant, settled and slow
# (g_settled (1 - f)) by the normal equations, and the residual's rms. The
# columns are scaled to unit size first, since they differ by 1e14.
proc parameters::gain_dynamics_at {errors charges icp period place tau} {
    set decay [expr {exp(-$period / $tau)}]
    set lag [expr {exp(-($period - $place) / $tau)}]
    set base [lindex $errors 0]
    set memory 0.0
    set previous $base
    set rows {}
    foreach error $errors {
        set memory [expr {$decay * $memory + ($error - $previous)}]
        set previous $error
        lappend rows [list 1.0 [expr {-$icp * ($error - $base)}] [expr {$icp * $lag * $memory}]]
    }
    set sizes {0.0 0.0 0.0}
    foreach row $rows {
        set sizes [lmap size $sizes value $row {expr {max($size, abs($value))}}]
    }
    if {[lsearch -exact [lmap size $sizes {expr {$size > 0}}] 0] >= 0} {
        error "parameters: the pump's record does not separate a settled and a slow part"
    }
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right {0.0 0.0 0.0}
    foreach row $rows charge $charges {
        set row [lmap value $row size $sizes {expr {$value / $size}}]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $charge}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set solution [solve3 $normal $right]
    if {$solution eq ""} {
        error "parameters: the pump's record does not separate a settled and a slow part"
    }
    set solution [lmap value $solution size $sizes {expr {$value / $size}}]
    set sum 0.0
    foreach row $rows charge $charges {
        set model 0.0
        foreach x $row value $solution { set model [expr {$model + $x * $value}] }
        set sum [expr {$sum + ($charge - $model) ** 2}]
    }
    lassign $solution constant settled slow
    return [dict create constant $constant settled $settled slow $slow rms [expr {sqrt($sum / [llength $charges])}]]
}

# 3 x 3 linear system by Cramer's rule, or empty when it is near singular
# against the product of its diagonal.
proc parameters::solve3 {matrix right} {
    set determinant [determinant3 $matrix]
    set diagonal [expr {abs([lindex $matrix 0 0] * [lindex $matrix 1 1] * [lindex $matrix 2 2])}]
    if {abs($determinant) <= 1e-12 * $diagonal} {
        return {}
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} { lset replaced $row $column [lindex $right $row] }
        lappend solution [expr {[determinant3 $replaced] / $determinant}]
    }
    return $solution
}

proc parameters::determinant3 {m} {
    lassign $m a b c
    expr {[lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
          - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
          + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}
}

# One-sided current noise density at cp in lock, estimated. At code 8 (eight
# cells on each pump, the most noise) pump P sinks for 1 ns, pump Q sources
# for 1 ns, and each has UP and DN on together for the reset pulse. The mean
# over the reference cycle of the three states' densities is taken, each the
# .noise of cp's current with the switches held.
proc parameters::pump_noise {vctrl scale reset_pulse period offsets} {
    set lines [bias_lines $vctrl $scale 3 {0 1 2 3 4 5 6 7}]
    lappend lines [instance xvco vco {tankp vdd tankn vdd vctrl cp band0 0 band1 0 band2 0 ibias ibias vdd vdd vss 0}]
    lappend lines "hsense   sense    0        vcp      1"
    lappend lines {*}[noise_input]
    lappend lines ".control"
    set states {sink {0 1 0 0} source {0 0 1 0} overlap {1 1 0 0}}
    set index 0
    dict for {state levels} $states {
        foreach name {up dn upq dnq} level $levels { lappend lines "alterparam $name=$level" }
        lappend lines "reset"
        lappend lines [format "noise v(sense) vnoise dec 10 %.6e %.6e" [lindex $offsets 0] [lindex $offsets end]]
        lappend lines "setplot noise[expr {2 * $index + 1}]" "wrdata pump_$state.dat onoise_spectrum"
        incr index
    }
    lappend lines "quit" ".endc"
    run pump_noise [join $lines \n]

    set half [expr {$period / 4.0}]
    set weights [dict create sink [expr {$half / $period}] source [expr {$half / $period}] \
                     overlap [expr {2.0 * $reset_pulse / $period}]]
    set spectra {}
    dict for {state weight} $weights {
        set table [table pump_$state spectrum]
        dict set spectra $state [list [dict get $table time] [dict get $table spectrum]]
    }
    return [duty_average $spectra $weights]
}

# Mean density over the cycle: each state's density (its amplitude spectrum
# squared) weighted by the share of the cycle it lasts.
proc parameters::duty_average {spectra weights} {
    set frequencies {}
    set total {}
    dict for {state weight} $weights {
        if {![dict exists $spectra $state]} {
            error "parameters: no noise spectrum for state $state"
        }
        lassign [dict get $spectra $state] points spectrum
        if {![llength $frequencies]} {
            set frequencies $points
            set total [lrepeat [llength $points] 0.0]
        } elseif {$points ne $frequencies} {
            error "parameters: the state $state has other frequencies"
        }
        set total [lmap sum $total value $spectrum {expr {$sum + $weight * $value ** 2}}]
    }
    return [dict create offsets $frequencies a2_hz $total]
}

# ---- filter ------------------------------------------------------------------------------------
# R, C1, C2 and R3 of the filter cell from one AC run at the lock voltage.
# Copy A drives cp with vctrl held, so the held source carries R3's current.
# The voltage across the resistor (cp less c1top) and the current of the R
# and C1 branch must be in phase, which fixes the capacitance at cp and so
# the branch current. The branch impedance then gives C1, and its real part
# the series resistance, which holds the MOS capacitor's own channel
# resistance as well as R. Copy B drives vctrl with cp held, for the cell's
# own capacitance there.
proc parameters::filter {{vctrl 0.85}} {
    variable filter_hz
    set lines {}
    lappend lines "vsup     vdd      0        {vdd}"
    lappend lines "vcpa     cpa      0        dc $vctrl ac 1"
    lappend lines "vvca     vca      0        dc $vctrl ac 0"
    lappend lines "vmida    mida     0        dc $vctrl"
    lappend lines [instance xa lpf {cp cpa vctrl vca vmid mida preset 0 vdd vdd vss 0}]
    lappend lines "vcpb     cpb      0        dc $vctrl ac 0"
    lappend lines "vvcb     vcb      0        dc $vctrl ac 1"
    lappend lines [instance xb lpf {cp cpb vctrl vcb vmid mida preset 0 vdd vdd vss 0}]
    lappend lines ".control"
    foreach {tag frequency} [list low $filter_hz high 1e8] {
        lappend lines "ac lin 1 $frequency $frequency"
        foreach {name expression} {cp_re {real(i(vcpa))} cp_im {imag(i(vcpa))} r3_re {real(i(vvca))}
                                   r3_im {imag(i(vvca))} c1_re {real(v(xa.c1top))} c1_im {imag(v(xa.c1top))}
                                   vc_re {real(i(vvcb))} vc_im {imag(i(vvcb))}} {
            lappend lines "let ${name}_$tag = $expression" "print ${name}_$tag"
        }
    }
    lappend lines "quit" ".endc"
    set values [figures [run filter [join $lines \n]]]
    set low {}
    set high {}
    foreach name {cp_re cp_im r3_re r3_im c1_re c1_im vc_re vc_im} {
        dict set low $name [figure $values ${name}_low]
        dict set high $name [figure $values ${name}_high]
    }
    return [filter_values $low $high $filter_hz 1e8]
}

# A source's current is positive into its positive node, so the admittance
# at a driven node is minus that current over the 1 V drive.
proc parameters::filter_values {low high low_hz high_hz} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $low_hz}]
    dict with low {
        set r3 [expr {1.0 / $r3_re}]
        set rest_re [expr {-$cp_re - $r3_re}]
        set rest_im [expr {-$cp_im - $r3_im}]
        set drop_re [expr {1.0 - $c1_re}]
        set drop_im [expr {-$c1_im}]
    }
    if {$r3 <= 0 || $drop_re <= 0 || $rest_re <= 0} {
        error "parameters: the filter's R3 or R branch has the wrong sign"
    }
    set conductance [expr {$rest_re / $drop_re}]
    set c2 [expr {($rest_im - $conductance * $drop_im) / $omega}]
    set branch_im [expr {$conductance * $drop_im}]
    set magnitude [expr {$rest_re ** 2 + $branch_im ** 2}]
    set r [expr {$rest_re / $magnitude}]
    set c1 [expr {$magnitude / ($omega * $branch_im)}]
    set c3 [expr {-[dict get $high vc_im] / (2 * $pi * $high_hz)}]
    foreach {name value} [list R $r C1 $c1 C2 $c2 C3 $c3] {
        if {$value <= 0} {
            error "parameters: the filter's $name came out at [format %.3g $value]"
        }
    }
    return [dict create r_ohm $r c1_f $c1 c2_f $c2 r3_ohm $r3 c3_f $c3 resistor_ohm [expr {1.0 / $conductance}]]
}

# ---- phase detector and controller --------------------------------------------------------------
# Whatever the divider's phase, the lagging input of each PFD gives a pulse
# as short as its reset. The reference goes through
# refbuf and Phi0 comes from div2 and div4 on a 2 GHz clock, for the delays
# that the edge jitter estimate needs.
proc parameters::pfd_timing {} {
    set lines {}
    lappend lines "vsup     vdd      0        {vdd}"
    lappend lines "vclk     clksrc   0        pulse(0 {vdd} 0 40p 40p 210p 500p)"
    lappend lines "rclk     clksrc   clk      100"
    lappend lines [instance xdiv2 div2 {clk clk q div2q qb div2qb vdd vdd vss 0}]
    lappend lines [instance xdiv4 div4 {clk div2q phi0 phi0 phi180 phi180 vdd vdd vss 0}]
    lappend lines "* estimated wire loads, as in the core"
    lappend lines "cwdiv2q  div2q    0        8f"
    lappend lines "cwdiv2qb div2qb   0        14f"
    lappend lines "cwphi0   phi0     0        12f"
    lappend lines "cwphi180 phi180   0        12f"
    lappend lines "vref     refsrc   0        pulse(0 {vdd} 0.5n 60p 60p 1.94n 4n)"
    lappend lines "rref     refsrc   ref      50"
    lappend lines [instance xrefbuf refbuf {ref ref out_p ref_p out_q ref_q out_r ref_r vdd vdd vss 0}]
    lappend lines "cwrefp   ref_p    0        9f"
    lappend lines "cwrefq   ref_q    0        9f"
    lappend lines "cwrefr   ref_r    0        9f"
    lappend lines "varm     armsrc   0        {vdd}"
    lappend lines "rarm     armsrc   arm      1k"
    lappend lines [instance xpfdp pfd {ref ref_p fb phi0 arm arm up upp upb upbp dn dnp dnb dnbp vdd vdd vss 0}]
    lappend lines [instance xpfdq pfd {ref ref_q fb phi180 arm arm up upq upb upbq dn dnq dnb dnbq vdd vdd vss 0}]
    lappend lines "* one pump switch pair (20 fF) and one pfdc input (2 fF) on each output, estimated"
    foreach net {upp dnp upq dnq} { lappend lines [format "c%-7s %-8s 0        22f" $net $net] }
    foreach net {upbp dnbp upbq dnbq} { lappend lines [format "c%-7s %-8s 0        20f" $net $net] }
    lappend lines ".options method=trap"
    lappend lines ".control" "tran 2p 16n 0 5p"
    lappend lines "wrdata pfd_timing.dat v(refsrc) v(clksrc) v(div2q) v(phi0) v(phi180) v(upp) v(dnp) v(upq) v(dnq)"
    lappend lines "quit" ".endc"
    run pfd_timing [join $lines \n]
    set table [table pfd_timing {refsrc clksrc div2q phi0 phi180 upp dnp upq dnq}]
    return [pfd_figures $table $parameters::vdd 8e-9]
}

# Shortest UP or DN pulse after start, the reference path delay (source to
# UP of PFD Q) and the feedback path delay (clock source through both
# dividers to DN of PFD P).
proc parameters::pfd_figures {table vdd start} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    foreach net {refsrc clksrc div2q phi0 upp dnp upq dnq} {
        set rise($net) [lmap edge [measure::rising_edges $times [dict get $table $net] $half] {
            if {$edge < $start} continue; set edge}]
        set inverted [lmap value [dict get $table $net] {expr {$vdd - $value}}]
        set fall($net) [measure::rising_edges $times $inverted $half]
    }
    set widths {}
    foreach net {upp dnp upq dnq} {
        foreach edge $rise($net) {
            set end [next_edge $fall($net) $edge]
            if {$end ne ""} { lappend widths [expr {$end - $edge}] }
        }
    }
    if {[llength $widths] < 4} {
        error "parameters: [llength $widths] PFD pulses after [format %.3g $start] s"
    }
    set short [lindex [lsort -real $widths] 0]

    set reference [hop_delays $rise(refsrc) $rise(upq)]
    set feedback [expr {[hop_delays $rise(clksrc) $rise(div2q)] + [hop_delays $rise(div2q) $rise(phi0)] \
                            + [hop_delays $rise(phi0) $rise(dnp)]}]
    return [dict create min_pulse_s $short reference_delay_s $reference feedback_delay_s $feedback]
}

proc parameters::next_edge {edges time} {
    foreach edge $edges { if {$edge > $time} { return $edge } }
    return ""
}

# Mean delay from the latest edge of one signal to each edge of another.
proc parameters::hop_delays {from to} {
    set delays {}
    foreach edge $to {
        set last {}
        foreach cause $from { if {$cause < $edge} { set last $cause } }
        if {$last ne ""} { lappend delays [expr {$edge - $last}] }
    }
    if {![llength $delays]} {
        error "parameters: no edge pairs for a path delay"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
}

# PFDC release after its arming edge, after enable (coarse 0, arming edge
# Phi180) and after a coarse change (coarse 1, arming edge Phi0). The
# monitor is masked (watch low), so only these two releases occur. Phi0 and
# Phi180 come from div4 on the div2 edges, through its phase buffers, as in
# the sign-off pfdc bench (benches/pfdc.sp): its divider state and its
# timeline of enable at 2.2 ns and the coarse step at 7.8 ns, with the
# reference 0.625 ns after Phi0.
proc parameters::pfdc_release {} {
    set lines {}
    lappend lines "vsup     vdd      0        {vdd}"
    lappend lines "vdiv2    div2src  0        pulse(0 {vdd} 0.47n 60p 60p 0.44n 1n)"
    lappend lines "vref     refsrc   0        pulse(0 {vdd} 1.245n 60p 60p 1.94n 4n)"
    lappend lines "venable  ensrc    0        pulse(0 {vdd} 2.17n 60p 60p 1 2)"
    lappend lines "vcoarse  cosrc    0        pulse(0 {vdd} 7.77n 60p 60p 1 2)"
    lappend lines "vwatch   watch    0        0"
    foreach {source net value} {div2src div2 100 refsrc ref 100 ensrc enable 1k cosrc coarse 1k} {
        lappend lines [format "r%-7s %-8s %-8s %s" $net $source $net $value]
    }
    lappend lines [instance xdiv4 div4 {clk div2 phi0 phi0 phi180 phi180 vdd vdd vss 0}]
    lappend lines [instance xpfdp pfd {ref ref fb phi0 arm arm up upp upb upbp dn dnp dnb dnbp vdd vdd vss 0}]
    lappend lines [instance xpfdq pfd {ref ref fb phi180 arm arm up upq upb upbq dn dnq dnb dnbq vdd vdd vss 0}]
    lappend lines [instance xdut pfdc {phi0 phi0 phi180 phi180 div2 div2 coarse coarse enable enable watch watch
        upp upp dnp dnp upq upq dnq dnq arm arm strobe strobe pair_error pair_error vdd vdd vss 0}]
    lappend lines "* loads of the sign-off pfdc bench: wires as in the core, the pump driver"
    lappend lines "* inputs, the retime strobe inverter and one logic input, estimated"
    foreach {net load} {div2 8f phi0 12f phi180 12f ref 18f arm 9f strobe 13f pair_error 5f
        upp 16f upbp 16f dnp 16f dnbp 16f upq 16f upbq 16f dnq 16f dnbq 16f} {
        lappend lines [format "c%-7s %-8s 0        %s" $net $net $load]
    }
    lappend lines ".ic v(xdiv4.a)={vdd} v(xdiv4.b)=0 v(xdiv4.an)=0 v(xdiv4.bn)={vdd} v(phi0)=0 v(phi180)={vdd}"
    lappend lines ".options method=trap"
    lappend lines ".control" "tran 5p 22.5n 0 10p"
    lappend lines "wrdata pfdc_release.dat v(phi0) v(phi180) v(coarse) v(arm)"
    lappend lines "quit" ".endc"
    run pfdc_release [join $lines \n]
    set table [table pfdc_release {phi0 phi180 coarse arm}]
    return [release_figures $table $parameters::vdd]
}

proc parameters::release_figures {table vdd} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    foreach net {phi0 phi180 coarse arm} {
        set rise($net) [measure::rising_edges $times [dict get $table $net] $half]
    }
    set inverted [lmap value [dict get $table arm] {expr {$vdd - $value}}]
    set arm_fall [measure::rising_edges $times $inverted $half]
    if {![llength $rise(arm)] || [llength $rise(coarse)] != 1} {
        error "parameters: arm never rose, or coarse did not step once"
    }
    set coarse [lindex $rise(coarse) 0]

    set first [lindex $rise(arm) 0]
    if {$first > $coarse} {
        error "parameters: the PFDC did not release before the coarse step"
    }
    set enable [expr {$first - [latest $rise(phi180) $first]}]

    set drop [next_edge $arm_fall $coarse]
    if {$drop eq ""} {
        error "parameters: arm did not fall after the coarse step"
    }
    set again [next_edge $rise(arm) $drop]
    if {$again eq ""} {
        error "parameters: the PFDC did not release after the coarse step"
    }
    set step [expr {$again - [latest $rise(phi0) $again]}]
    return [dict create enable_s $enable coarse_s $step release_s [expr {max($enable, $step)}]]
}

proc parameters::latest {edges time} {
    set last {}
    foreach edge $edges { if {$edge < $time} { set last $edge } }
    if {$last eq ""} {
        error "parameters: no arming edge before [format %.4g $time] s"
    }
    return $last
}

# ---- edge jitter, estimated ------------------------------------------------------------------------
# Rate at which jitter variance builds up along a gate path, from refbuf's
# input stage: its pull-up charging refb with refb held at mid-supply gives
# the current I and its white noise S (.noise). An edge that takes t to cross
# gathers a variance of S t / (2 I^2), and the paths' variances add.
proc parameters::jitter_rate {} {
    set lines {}
    lappend lines "vsup     vdd      0        {vdd}"
    lappend lines "vin      ref      0        0"
    lappend lines [instance xrefbuf refbuf {ref ref out_p ref_p out_q ref_q out_r ref_r vdd vdd vss 0}]
    lappend lines "vhold    xrefbuf.refb 0    dc {vdd/2} ac 0"
    lappend lines "hsense   sense    0        vhold    1"
    lappend lines {*}[noise_input]
    lappend lines ".control" "op" "let stage_current = i(vhold)" "print stage_current"
    lappend lines "noise v(sense) vnoise lin 2 1e8 1.001e8" "setplot noise1" "wrdata stage_noise.dat onoise_spectrum"
    lappend lines "quit" ".endc"
    set values [figures [run jitter_rate [join $lines \n]]]
    set density [expr {[lindex [dict get [table stage_noise spectrum] spectrum] 0] ** 2}]
    return [variance_rate $density [figure $values stage_current]]
}

proc parameters::variance_rate {density current} {
    if {$current == 0 || $density < 0} {
        error "parameters: a stage with [format %.3g $current] A and [format %.3g $density] A^2/Hz"
    }
    return [expr {$density / (2.0 * $current ** 2)}]
}

# rms edge jitter of paths with the given delays
proc parameters::edge_jitter {rate delays} {
    set total 0.0
    foreach delay $delays {
        if {$delay <= 0} {
            error "parameters: a path delay of [format %.3g $delay] s"
        }
        set total [expr {$total + $delay}]
    }
    return [expr {sqrt($rate * $total)}]
}
