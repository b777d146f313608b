# ronboost power-up plot

# Check the arguments
# Each waves file is a powerup run, and its corner is the name of its folder.
if {[llength $::argv] < 2} {
    puts stderr "usage: tclsh benches/plot.tcl OUTPUT.PNG WAVES.DAT \[WAVES.DAT ...\]"
    exit 2
}
set output [lindex $::argv 0]
set runs [lrange $::argv 1 end]
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot: gnuplot is not installed (apt-get install gnuplot-nox)"
    exit 1
}

# Find the columns of each run by name
set curves {}
foreach waves $runs {
    if {![file readable $waves]} {
        puts stderr "plot: $waves is missing; run the powerup bench first"
        exit 1
    }
    set channel [open $waves r]
    set names [string tolower [gets $channel]]
    close $channel
    foreach name {time v(vout) v(pgood)} {
        if {[lsearch -exact $names $name] < 0} {
            puts stderr "plot: $waves has no column $name"
            exit 1
        }
    }
    set corner [file tail [file dirname [file normalize $waves]]]
    lappend curves $waves $corner \
        [expr {[lsearch -exact $names time] + 1}] \
        [expr {[lsearch -exact $names v(vout)] + 1}] \
        [expr {[lsearch -exact $names v(pgood)] + 1}]
}

# Write and run the gnuplot script
set script [file rootname $output].gp
set channel [open $script w]
puts $channel "set terminal pngcairo size 800,420 font ',10'"
puts $channel "set output '$output'"
puts $channel "set xlabel 'time (us)'"
puts $channel "set ylabel 'V'"
puts $channel "set grid"
puts $channel "set key outside right top"
if {[llength $runs] == 1} {
    puts $channel "set title 'ronboost power-up, $corner corner'"
} else {
    puts $channel "set title 'ronboost power-up'"
}
set plots {}
set color 1
foreach {waves corner time vout pgood} $curves {
    lappend plots "'$waves' every ::1 using (\$$time*1e6):$vout with lines lw 2 lc $color title 'vout, $corner'"
    lappend plots "'$waves' every ::1 using (\$$time*1e6):$pgood with lines lw 1 dt 2 lc $color title 'pgood, $corner'"
    incr color
}
puts $channel "plot [join $plots ", \\\n     "]"
close $channel
puts "plot: writing $output"
exec gnuplot $script
