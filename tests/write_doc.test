# Tests of the record document writer

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
source [file join $here .. crossings write_doc.tcl]
set cases [file join $here cases record]
set folder [makeDirectory write_doc_out]

test write-doc-table {the template, the verdict and every table row come out unchanged} -body {
    set out [file join $folder doc.rst]
    write_doc [file join $cases template.rst.in] "make crossings" [file join $cases table.md] \
        [file join $cases values.csv] [file join $cases run_log.txt] $out "commit abc1234"
    set text [slurp $out]
    list [string match "Cases\n=====\n\nText of the template.*" $text] \
        [string match "*``SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec``*" $text] \
        [string match "*on commit abc1234*" $text] \
        [string match "*\n   | target_high | at most 3 | 2.826 | V | slow_cold_bcs | 2.563 | 2.826 | met |*" $text] \
        [string match "*\n   target_high,slow_cold_bcs,2.825583,V,schematic*" $text]
} -result {1 1 1 1 1}

test write-doc-garbled-values {a figures file that is not signoff's fails} -body {
    write_doc [file join $cases template.rst.in] "make crossings" [file join $cases table.md] \
        [file join $cases garbled.md] [file join $cases run_log.txt] [file join $folder values.rst] "commit abc1234"
} -returnCodes error -match glob -result {*holds no figures}

test write-doc-missing-table {a missing table fails} -body {
    write_doc [file join $cases template.rst.in] "make crossings" [file join $cases none.md] \
        [file join $cases values.csv] [file join $cases run_log.txt] [file join $folder missing.rst] "commit abc1234"
} -returnCodes error -match glob -result {*none.md is missing}

test write-doc-garbled-table {a file that holds no table fails} -body {
    write_doc [file join $cases template.rst.in] "make crossings" [file join $cases garbled.md] \
        [file join $cases values.csv] [file join $cases run_log.txt] [file join $folder garbled.rst] "commit abc1234"
} -returnCodes error -match glob -result {*holds no table}

test write-doc-no-verdict {a log without signoff's verdict fails} -body {
    write_doc [file join $cases template.rst.in] "make crossings" [file join $cases table.md] \
        [file join $cases values.csv] [file join $cases table.md] [file join $folder verdict.rst] "commit abc1234"
} -returnCodes error -match glob -result {*holds no signoff verdict}

cleanupTests
