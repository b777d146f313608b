# Figures printed by the controller benches

namespace eval controller {}

# Return the one count printed as "NAME = N" in a simulation's output
proc controller::figure {text name} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "controller: $name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "controller: $name is not a count: $value"
    }
    return [scan $value %d]
}
