# ------------------------------------------------------------------------------
# crossings.tcl          block decks at the corner-range crossings
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/crossings.tcl [--corners LIST] [--decks LIST] [--jobs N]
#                                    [--reuse | --table] [--out FILE]
#
# --reuse keeps every run folder that holds a finished run, and --table runs
# nothing and writes the table from the folders as they are.

package require Tcl 8.6

namespace eval crossings {

# ---- crossings ----------------------------------------------------------------
# Each pairs a process with the supply, temperature and passives that pull the
# other way. scripts/corner.tcl reads this table and adds the coil scaling of
# the locked corner on the same process.
variable corners {
    {name ss_cold    process ss  vdd 1.71  temp  -40  res high  cap high}
    {name ff_hot     process ff  vdd 1.71  temp  125  res low   cap low}
    {name ss_lowrc   process ss  vdd 1.71  temp  125  res low   cap low}
    {name ff_highrc  process ff  vdd 1.89  temp  -40  res high  cap high}
}

# tt runs beside them as the reference that "near" limits compare with.
variable reference tt

# ---- decks --------------------------------------------------------------------
variable decks {
    vco          benches/vco.sp
    vco_startup  benches/blocks/vco_startup.sp
    clockpath    benches/blocks/clockpath.sp
    clkdiv4      benches/blocks/clkdiv4.sp
    refbuf       benches/blocks/refbuf.sp
    retime       benches/blocks/retime.sp
    decode       benches/blocks/decode.sp
    pfd          benches/blocks/pfd.sp
    pump         benches/blocks/pump.sp
    lpf          benches/blocks/lpf.sp
    pfdc         benches/blocks/pfdc.sp
    bias         benches/blocks/bias.sp
    presets      benches/blocks/presets.sp
}

# ---- limits -------------------------------------------------------------------
# deck, figure (glob), kind, bounds, source. Kinds: min, max, range, abs (the
# magnitude at most the bound), near (within a fraction of the reference run)
# and ratio (a share of another figure of the same run). A glob that matches no
# figure of a run fails. A PFD output held in reset must stay under a tenth of
# the lowest supply (171 mV).
variable limits {
    vco          fmin_ghz                  max    1.95                {specification row band_low}
    vco          fmax_ghz                  min    2.05                {specification row band_high}
    vco          overlap_mhz               min    10                  {specification row band_overlap}
    vco          oscillation_failures      max    0                   {deck, every run oscillates}
    vco_startup  startup_failures          max    0                   {deck, start-up at the band extremes}
    vco_startup  case*_pass                min    1                   {deck, start-up at the band extremes}
    clockpath    clk_out_period_ps         range  {499.5 500.5}       {deck, 2 GHz in}
    clockpath    phi0_period_ps            range  {3999 4001}         {deck, divide by 8}
    clockpath    phi180_period_ps          range  {3999 4001}         {deck, divide by 8}
    clockpath    phi0_to_phi180_ps         range  {1988 2012}         {architecture section 5, Phi0 to Phi180 within 12 ps}
    clkdiv4      out_period_ns             range  {15.99 16.01}       {deck, divide by 4}
    clkdiv4      phase_*_edge              near   0                   {deck, phase on the same reference edges}
    refbuf       skew_pq_*_ps_*            abs    12                  {architecture section 5, P and Q paths within 0.1 LSB}
    retime       torn_total                max    0                   {project row retime_torn_codes}
    retime       glitches_total            max    0                   {project row retime_glitches}
    decode       pattern_errors            max    0                   {deck, select pattern}
    decode       count_errors              max    0                   {deck, select count}
    decode       steady_glitch_worst_mv    max    180                 {project row decode_steady_swing}
    pfd          held_peak_mv              max    171                 {deck, arm low holds outputs low}
    pump         updn_*_pct                abs    3                   {architecture sections 4 and 5, UP to DN within 3% over the tuning window}
    pfdc         pair_error_code*          max    0.5                 {deck, no flag in normal operation}
    pfdc         pair_error_missing        min    0.5                 {deck, missing pulse flagged and held}
    pfdc         pair_error_after_disable  max    0.5                 {deck, flag cleared by enable}
    pfdc         arm_after_disable         max    0.5                 {deck, PFDs held by enable}
    pfdc         pair_error_watch_low      max    0.5                 {deck, watch low masks the monitor}
    pfdc         arm_min_watch_low         min    0.5                 {deck, watch low masks the monitor}
    pfdc         release_*_ns              range  {0.9 1.1}           {architecture section 1, release after the arming edge}
    bias         icp_r_v                   near   0.08                {architecture section 3, Icp times R within 8%}
    bias         startup_ibias_ua          ratio  {ibias_ua 0.9 1.1}  {deck, bias starts on a supply ramp}
    bias         tail_loop_pm_deg          min    45                  {deck, oscillator tail share stable}
    bias         tail_loop_gain_margin_db  min    10                  {deck, oscillator tail share stable}
    presets      preset_shift_max_mv       max    20                  {design review L6, presets follow the lock voltage over supply within a tenth of the 0.2 V step}
    presets      oscillation_failures      max    0                   {deck, every run oscillates}
}

# ---- options ------------------------------------------------------------------
proc options {arguments} {
    variable corners
    variable reference
    variable decks
    set names [list $reference]
    foreach corner $corners { lappend names [dict get $corner name] }
    set settings [dict create corners $names decks [dict keys $decks] jobs 2 reuse 0 \
                      table 0 out build/crossings/results.md]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --corners - --decks - --jobs - --out {
                if {![llength $arguments]} { error "$option needs a value" }
                set arguments [lassign $arguments value]
                dict set settings [string range $option 2 end] $value
            }
            --reuse { dict set settings reuse 1 }
            --table { dict set settings table 1 }
            default { error "unknown option $option" }
        }
    }
    foreach deck [dict get $settings decks] {
        if {![dict exists $decks $deck]} { error "no deck named $deck" }
    }
    set jobs [dict get $settings jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "--jobs takes a count" }
    return $settings
}

# ---- figures of one run ---------------------------------------------------------
# run_block.tcl prints "name = value" lines. A name printed more than once
# (a measure inside a loop) keeps its last value and its count.
proc read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "figure $name has no number: $value"
        }
        set count [expr {[dict exists $figures $name] ? [lindex [dict get $figures $name] 1] + 1 : 1}]
        dict set figures $name [list $value $count]
    }
    return $figures
}

# ---- judging ---------------------------------------------------------------------
proc finite {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

# One check of one value. A nan or inf fails every limit. The reference is the
# same figure of the reference run for "near", and the other figure of the same
# run for "ratio".
proc judge {kind bounds value {reference ""}} {
    if {![finite $value]} { return 0 }
    switch -- $kind {
        min   { return [expr {$value >= $bounds}] }
        max   { return [expr {$value <= $bounds}] }
        abs   { return [expr {abs($value) <= $bounds}] }
        range {
            lassign $bounds low high
            return [expr {$value >= $low && $value <= $high}]
        }
        near {
            if {![finite $reference]} { return 0 }
            return [expr {abs($value - $reference) <= $bounds * abs($reference)}]
        }
        ratio {
            lassign $bounds other low high
            if {![finite $reference] || $reference == 0} { return 0 }
            set share [expr {$value / $reference}]
            return [expr {$share >= $low && $share <= $high}]
        }
    }
    error "unknown limit kind $kind"
}

proc limit_text {kind bounds} {
    variable reference
    switch -- $kind {
        min   { return "at least $bounds" }
        max   { return "at most $bounds" }
        abs   { return "within +/-$bounds" }
        range { return "[lindex $bounds 0] to [lindex $bounds 1]" }
        near  {
            if {$bounds == 0} { return "as at $reference" }
            return "within [expr {round($bounds * 100)}]% of $reference"
        }
        ratio {
            lassign $bounds other low high
            return "$low to $high of $other"
        }
    }
    error "unknown limit kind $kind"
}

# Checks of one run: a list of {figure limit pass}. A failed run fails as a
# whole, and a limit whose figures are missing fails under its glob.
proc check_run {deck figures status reference_figures} {
    variable limits
    set checks {}
    if {$status ne "ok"} { lappend checks [list (run) "deck runs" 0] }
    foreach {limit_deck pattern kind bounds source} $limits {
        if {$limit_deck ne $deck} continue
        set text [limit_text $kind $bounds]
        set found 0
        foreach name [lsort -dictionary [dict keys $figures]] {
            if {![string match $pattern $name]} continue
            incr found
            set value [lindex [dict get $figures $name] 0]
            set reference ""
            if {$kind eq "ratio"} {
                set other [lindex $bounds 0]
                if {[dict exists $figures $other]} {
                    set reference [lindex [dict get $figures $other] 0]
                }
            } elseif {[dict exists $reference_figures $name]} {
                set reference [lindex [dict get $reference_figures $name] 0]
            }
            lappend checks [list $name $text [judge $kind $bounds $value $reference]]
        }
        if {!$found} { lappend checks [list $pattern "$text (missing)" 0] }
    }
    return $checks
}

proc limit_of {deck name} {
    variable limits
    foreach {limit_deck pattern kind bounds source} $limits {
        if {$limit_deck eq $deck && [string match $pattern $name]} {
            return [list [limit_text $kind $bounds] $source]
        }
    }
    return {}
}

# ---- runs ---------------------------------------------------------------------------
proc folder_of {root deck corner} {
    file join $root build work crossings $deck-$corner
}

proc start_run {root deck corner} {
    variable decks
    variable running
    set folder [folder_of $root $deck $corner]
    file delete -force $folder
    file mkdir $folder
    set command [list tclsh [file join $root scripts run_block.tcl] \
                     [file join $root [dict get $decks $deck]] $corner $folder]
    set netlist unknown
    catch {
        set netlist [string range [exec md5sum [file join $root build netlist cells.spice]] 0 7]
    }
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $deck $corner $folder [clock milliseconds] "" $netlist]
    fileevent $channel readable [list [namespace current]::collect $channel]
    puts "start  $deck at $corner"
}

proc collect {channel} {
    variable running
    variable finished
    set entry [dict get $running $channel]
    lset entry 4 "[lindex $entry 4][read $channel]"
    dict set running $channel $entry
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} { set status failed }
    lassign $entry deck corner folder started output netlist
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel_out [open [file join $folder figures.txt] w]
    puts -nonewline $channel_out $output
    close $channel_out
    set channel_out [open [file join $folder status] w]
    puts $channel_out [list status $status seconds $seconds netlist $netlist]
    close $channel_out
    dict unset running $channel
    puts [format "%-6s %s at %s, %.0f s" $status $deck $corner $seconds]
    set finished 1
}

# Every (deck, corner) pair, at most jobs at once. A finished folder is kept with
# --reuse.
proc run_all {root settings} {
    variable running
    variable finished
    set running [dict create]
    set queue {}
    foreach deck [dict get $settings decks] {
        foreach corner [dict get $settings corners] {
            set folder [folder_of $root $deck $corner]
            if {[dict get $settings reuse] && [file exists [file join $folder status]]} continue
            lappend queue [list $deck $corner]
        }
    }
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < [dict get $settings jobs]} {
            set queue [lassign $queue job]
            start_run $root {*}$job
        }
        set finished 0
        vwait [namespace current]::finished
    }
}

# The first line of run.log that shows an ngspice error, or "". An error can
# follow a progress line on the same line, where run_block.tcl does not look.
# A clamped function argument is passed over, as run_block.tcl does.
proc log_error {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} { return "no run.log" }
    set channel [open $path]
    set log [read $channel]
    close $channel
    set log [regsub -all -line {^.*Error: [-+0-9.e, ]+ out of range for \S+\s*$} $log {}]
    foreach pattern {{(^|[^a-z_])error:} {simulation interrupted} {timestep too small}
                     {too (few|many) parameters}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $log line]} { return [string trim $line] }
    }
    return ""
}

proc load_run {root deck corner} {
    set folder [folder_of $root $deck $corner]
    set result [dict create status missing seconds "" netlist unknown reason "" figures [dict create]]
    if {![file exists [file join $folder status]]} { return $result }
    set channel [open [file join $folder status]]
    set status [read $channel]
    close $channel
    set channel [open [file join $folder figures.txt]]
    set text [read $channel]
    close $channel
    dict set result status [dict get $status status]
    dict set result seconds [dict get $status seconds]
    if {[dict exists $status netlist]} { dict set result netlist [dict get $status netlist] }
    if {[dict get $result status] ne "ok"} {
        dict set result reason "run_block.tcl exited with an error"
    }
    set error [log_error $folder]
    if {$error ne ""} {
        dict set result status failed
        dict set result reason $error
    }
    if {[catch {read_figures $text} figures]} {
        dict set result status failed
        dict set result reason $figures
    } else {
        dict set result figures $figures
    }
    return $result
}

# ---- table --------------------------------------------------------------------------
proc number {value} {
    if {$value == 0} { return 0 }
    format %.4g $value
}

proc crossing_rows {} {
    variable corners
    set rows {}
    foreach corner $corners {
        lappend rows "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] |\
            [dict get $corner temp] | [dict get $corner res] | [dict get $corner cap] |"
    }
    return $rows
}

proc write_table {root settings} {
    variable decks
    variable reference
    set names [dict get $settings corners]
    set runs [dict create]
    set failures 0
    foreach deck [dict get $settings decks] {
        foreach corner $names {
            dict set runs $deck $corner [load_run $root $deck $corner]
        }
    }

    set commit unknown
    catch { set commit [exec git -C $root rev-parse --short HEAD] }
    set tree ""
    catch {
        if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
            set tree ", with uncommitted changes"
        }
    }

    set lines [list "# Block decks at the corner crossings" ""]
    lappend lines "Generated by scripts/crossings.tcl (make crossings) on\
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M}], commit $commit$tree.\
        Every figure comes from the schematics (xschem netlists with junction areas and\
        labelled wire-load estimates), one design deck a block, run by scripts/run_block.tcl\
        in build/work/crossings/DECK-CORNER." ""
    lappend lines "## 1. Crossings" ""
    lappend lines "The crossings below pair each process with the supply, temperature and\
        passives that pull the other way. The coil follows the process as in the locked\
        corners, and $reference is run beside them as the reference." ""
    lappend lines "| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |"
    lappend lines "|---|---|---|---|---|---|"
    lappend lines {*}[crossing_rows] ""

    set summary [list "## 2. Summary" "" \
        "Each cell below gives pass or the number of failed checks, and the run's wall time." ""]
    lappend summary "| Block | [join $names { | }] |"
    lappend summary "|---|[string repeat ---| [llength $names]]"
    set detail [list "## 3. Figures" "" \
        "Each block's figures follow in the order the deck prints them. A failed check is\
        marked FAIL, and a limit's source is given once under its table." ""]

    set netlists [dict create]
    foreach deck [dict get $settings decks] {
        set cells {}
        set all_names {}
        set failed_names [dict create]
        set extra [dict create]
        set reference_figures [dict create]
        if {[dict exists $runs $deck $reference] && [dict get $runs $deck $reference status] eq "ok"} {
            set reference_figures [dict get $runs $deck $reference figures]
        }
        foreach corner $names {
            set run [dict get $runs $deck $corner]
            if {[dict get $run status] eq "missing"} {
                lappend cells "**no run**"
                incr failures
                continue
            }
            set checks [check_run $deck [dict get $run figures] [dict get $run status] $reference_figures]
            set failed 0
            foreach check $checks {
                lassign $check name text pass
                if {$pass} continue
                incr failed
                dict set failed_names $corner $name 1
                if {![dict exists [dict get $run figures] $name]} {
                    dict lappend extra [list $name $text] $corner
                }
            }
            incr failures $failed
            set time [format "%.0f s" [dict get $run seconds]]
            lappend cells [expr {$failed ? "**fail ($failed)**, $time" : "pass, $time"}]
            foreach name [dict keys [dict get $run figures]] {
                if {$name ni $all_names} { lappend all_names $name }
            }
        }
        lappend summary "| $deck | [join $cells { | }] |"
        foreach corner $names {
            set run [dict get $runs $deck $corner]
            if {[dict get $run status] ne "missing"} {
                dict lappend netlists [dict get $run netlist] "$deck at $corner"
            }
        }

        lappend detail "### $deck" "" "The figures of [dict get $decks $deck] are listed below." ""
        lappend detail "| Figure | Limit | [join $names { | }] |"
        lappend detail "|---|---|[string repeat ---| [llength $names]]"
        set sources {}
        foreach name $all_names {
            set limit [limit_of $deck $name]
            set text ""
            if {[llength $limit]} {
                lassign $limit text source
                if {$source ni $sources} { lappend sources $source }
            }
            set row "| $name | $text |"
            foreach corner $names {
                set figures [dict get $runs $deck $corner figures]
                if {![dict exists $figures $name]} {
                    append row " |"
                    continue
                }
                lassign [dict get $figures $name] value count
                set shown [number $value]
                if {$count > 1} { append shown " (last of $count)" }
                if {[dict exists $failed_names $corner $name]} { set shown "**$shown FAIL**" }
                append row " $shown |"
            }
            lappend detail $row
        }
        dict for {key failing} $extra {
            lassign $key name text
            set row "| $name | $text |"
            foreach corner $names {
                append row [expr {$corner in $failing ? " **FAIL** |" : " |"}]
            }
            lappend detail $row
        }
        if {[llength $sources]} {
            lappend detail "" "Limits from: [join $sources {; }]."
        }
        foreach corner $names {
            set reason [dict get $runs $deck $corner reason]
            if {$reason ne ""} {
                lappend detail "" "The run at $corner failed: `$reason`"
            }
        }
        lappend detail ""
    }

    lappend summary ""
    if {[dict keys $netlists] eq "unknown"} {
        lappend summary "The version of build/netlist/cells.spice that the runs read was not recorded."
    } elseif {[dict size $netlists] == 1} {
        lappend summary "Every run read build/netlist/cells.spice with the MD5 prefix\
            [lindex [dict keys $netlists] 0]."
    } else {
        lappend summary "The runs read build/netlist/cells.spice in\
            [dict size $netlists] versions, named by their MD5 prefix below." ""
        lappend summary "| Netlist | Runs |" "|---|---|"
        dict for {checksum list} $netlists {
            set shown [expr {$checksum eq "unknown" ? "not recorded" : $checksum}]
            lappend summary "| $shown | [join $list {, }] |"
        }
    }

    set out [file join $root [dict get $settings out]]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join [concat $lines $summary [list ""] $detail] \n]
    close $channel
    return $failures
}

# ---- main -----------------------------------------------------------------------------
proc main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {options $arguments} settings]} {
        puts stderr "crossings.tcl: $settings"
        exit 2
    }
    if {![dict get $settings table]} { run_all $root $settings }
    set failures [write_table $root $settings]
    puts "crossings: $failures failed checks, table in [dict get $settings out]"
    exit [expr {$failures > 0}]
}

}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    crossings::main $argv
}
