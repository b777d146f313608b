# Record document from a signoff table

proc slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Name the commit, and say whether the simulated files differ from it
proc source_commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        error "the tree is not in git, so the run has no commit to name"
    }
    set changed [exec git status --porcelain -- circuits benches rtl crossings signoff layout]
    if {[string trim $changed] ne ""} {
        return "commit $commit, with uncommitted changes"
    }
    return "commit $commit"
}

# Take signoff's verdict, the last line of its output
proc verdict {log} {
    set lines [lreverse [split [string trim [slurp $log]] "\n"]]
    foreach line $lines {
        if {[regexp {^SIGNOFF \S+} [string trim $line] found]} {
            return [string trim $line]
        }
    }
    error "$log holds no signoff verdict"
}

proc write_doc {template command table values log out source} {
    set rows [string trim [slurp $table]]
    if {![string match "|*" $rows]} {
        error "$table holds no table"
    }
    set figures [string trim [slurp $values]]
    if {![string match "row,*" $figures]} {
        error "$values holds no figures"
    }
    set lines [list [string trimright [slurp $template]] ""]
    lappend lines "Results" "-------" ""
    lappend lines "The tables below are signoff's ``spec/table.md`` and ``spec/values.csv`` from ``$command``" \
        "on $source, as they were written. signoff's verdict was ``[verdict $log]``. This section is" \
        "written by ``$command``." ""
    lappend lines "::" ""
    foreach row [split $rows "\n"] {
        lappend lines "   $row"
    }
    lappend lines "" "Figures of each case" "--------------------" ""
    lappend lines "::" ""
    foreach row [split $figures "\n"] {
        lappend lines "   $row"
    }
    set channel [open $out w]
    puts $channel [join $lines "\n"]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 6} {
        puts stderr "usage: tclsh crossings/write_doc.tcl TEMPLATE COMMAND TABLE VALUES LOG OUT"
        exit 2
    }
    lassign $::argv template command table values log out
    if {[catch {write_doc $template $command $table $values $log $out [source_commit]} message]} {
        puts stderr "write_doc: $message"
        exit 1
    }
    puts "write_doc: wrote $out"
}
