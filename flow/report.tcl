# Figures from the stock flow's reports

namespace eval flow {}

# Read a whole file, failing on a missing one
proc flow::text_of {path} {
    if {![file isfile $path]} {
        error "flow: missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return one numeric metric of a flow JSON file
proc flow::metric {path key} {
    set text [flow::text_of $path]
    set pattern "\"[string map {: \\: . \\.} $key]\"\\s*:\\s*(\[^,\}\\s\]+)"
    set matches [regexp -all -inline $pattern $text]
    if {[llength $matches] == 0} {
        error "flow: metric $key not found in $path"
    }

    # Take the last value, as a JSON reader does, because a stage may write its metric twice.
    set value [lindex $matches end]
    if {![string is double -strict $value]} {
        error "flow: metric $key in $path is not a number: $value"
    }
    return $value
}

# Return the setup and hold slack of one corner from the corner slack report
proc flow::corner_slack {path corner} {
    set slack [dict create]
    foreach line [split [flow::text_of $path] "\n"] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (setup|hold) (\S+)$} [string trim $line] -> name check value]
                || ![string is double -strict $value]} {
            error "flow: unreadable line in $path: $line"
        }
        if {$name eq $corner} {
            dict set slack $check $value
        }
    }
    foreach check {setup hold} {
        if {![dict exists $slack $check]} {
            error "flow: no $check slack for corner $corner in $path"
        }
    }
    return [list [dict get $slack setup] [dict get $slack hold]]
}

# Pick the worst of a corner's slacks
proc flow::worst {slacks} {
    if {[llength $slacks] == 0} {
        error "flow: no slack to judge"
    }
    return [tcl::mathfunc::min {*}$slacks]
}
