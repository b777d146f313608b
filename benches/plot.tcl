# ronboost power-up plot

# Check the arguments
if {[llength $::argv] != 2} {
    puts stderr "usage: tclsh benches/plot.tcl WAVES.DAT OUTPUT.PNG"
    exit 2
}
lassign $::argv waves output
if {![file readable $waves]} {
    puts stderr "plot: $waves is missing; run the powerup bench first"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot: gnuplot is not installed (apt-get install gnuplot-nox)"
    exit 1
}

# Find the columns by name
set channel [open $waves r]
set names [string tolower [gets $channel]]
close $channel
foreach name {time v(vout) v(pgood)} {
    if {[lsearch -exact $names $name] < 0} {
        puts stderr "plot: $waves has no column $name"
        exit 1
    }
}
set time [expr {[lsearch -exact $names time] + 1}]
set vout [expr {[lsearch -exact $names v(vout)] + 1}]
set pgood [expr {[lsearch -exact $names v(pgood)] + 1}]

# Write and run the gnuplot script
set script [file rootname $output].gp
set channel [open $script w]
puts $channel "set terminal pngcairo size 720,420 font ',10'"
puts $channel "set output '$output'"
puts $channel "set xlabel 'time (us)'"
puts $channel "set ylabel 'V'"
puts $channel "set grid"
puts $channel "set key bottom right"
puts $channel "set title 'ronboost power-up, typical corner'"
puts $channel "plot '$waves' every ::1 using (\$$time*1e6):$vout with lines lw 2 title 'vout', \\"
puts $channel "     '' every ::1 using (\$$time*1e6):$pgood with lines lw 2 title 'pgood'"
close $channel
puts "plot: writing $output"
exec gnuplot $script
