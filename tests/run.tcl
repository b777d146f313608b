# ronboost test runner

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file in its own interpreter
foreach path [lsort [glob -directory $here *.test]] {
    puts "tests: running [file tail $path]"
    set output [exec [info nameofexecutable] $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: [file tail $path] printed no totals"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "tests: [file tail $path] ran no test"
        incr failed
    }
    incr passed $pass
    incr failed $fail
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
