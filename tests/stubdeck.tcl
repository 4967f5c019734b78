# ------------------------------------------------------------------------------
# stubdeck.tcl           a bench's own measurement run on written inputs
# ------------------------------------------------------------------------------
#
# The known-answer tests of the deck measurements take a section of a bench
# by its comment markers, put it into a stub deck beside written inputs, run
# ngspice and read back the printed figures.

namespace eval stubdeck {}

# Whole text of FILE.
proc stubdeck::text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Text of FILE from the line that starts with FIRST up to the line that starts
# with LAST, which is left out. A missing marker is an error.
proc stubdeck::section {file first last} {
    set text [stubdeck::text $file]
    set from [string first $first $text]
    set to [string first $last $text]
    if {$from < 0 || $to < $from} {
        error "no section from \"$first\" to \"$last\" in [file tail $file]"
    }
    return [string range $text $from [expr {$to - 1}]]
}

# Writes LINES as FOLDER/NAME.sp, runs it in ngspice and returns a dict of the
# printed "name = value" figures whose value is a number, nan or inf, and
# errors, the count of lines that start with "error" in any case.
proc stubdeck::run {folder name lines} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out [join $lines \n]
    close $out
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create errors 0]
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*error} $line]} { dict incr figures errors }
        if {[regexp -nocase {^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?|-?nan|-?inf)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}
