# rb_pump layout plot

if {![info exists env(BUILD)]} {set env(BUILD) build}
if {![info exists env(PLOT)]} {set env(PLOT) doc/rb_pump_layout.png}
set build $env(BUILD)
set plot $env(PLOT)
set width 1400
set home [pwd]

# Flatten the written GDS, so the plot shows what signoff checks
drc off
gds readonly true
gds read $build/rb_pump.gds
load rb_pump
flatten rb_pump_flat
load rb_pump_flat
cd $build
save rb_pump_flat
puts "plot: flattened $build/rb_pump.gds"

# Collect the rectangles of each drawn layer
set file [open rb_pump_flat.mag r]
set layer ""
array set rects {}
while {[gets $file line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        lappend rects($layer) [list $x1 $y1 $x2 $y2]
    }
}
close $file

# Layers in drawing order, with colour and opacity; contacts draw as their upper metal
set styles {
    dnwell {200 230 240 1.0} nwell {225 240 200 1.0} pwell {245 235 235 1.0}
    hvndiff {60 170 60 1.0} hvpdiff {170 130 60 1.0} hvpsd {170 130 60 1.0} hvnsd {60 170 60 1.0}
    hvndiffc {60 170 60 1.0} hvpdiffc {170 130 60 1.0} hvpsc {170 130 60 1.0} hvnsc {60 170 60 1.0}
    hvnmos {200 40 40 1.0} hvpmos {200 40 40 1.0} poly {200 40 40 1.0} polycont {200 40 40 1.0}
    metal1 {60 90 220 0.6} via1 {60 90 220 0.6}
    metal2 {200 60 200 0.5} via2 {200 60 200 0.5}
    metal3 {40 170 190 0.5} via3 {40 170 190 0.5}
    metal4 {240 150 40 0.5} via4 {240 150 40 0.5}
    metal5 {150 110 80 0.3} via5 {150 110 80 0.3}
    mimcap {120 120 120 0.3} mimcc {120 120 120 0.3}
    metal6 {90 90 90 0.25}
}

# Scale the bounding box to the plot width
set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
foreach {layer style} $styles {
    if {![info exists rects($layer)]} continue
    foreach rect $rects($layer) {
        lassign $rect x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
        set ymin [expr {min($ymin, $y1)}]; set ymax [expr {max($ymax, $y2)}]
    }
}
set scale [expr {double($width) / ($xmax - $xmin)}]
set height [expr {int(ceil(($ymax - $ymin) * $scale))}]
set pixels [lrepeat [expr {$width * $height}] {255 255 255}]

# Paint each rectangle, blending its colour over what lies below
foreach {layer style} $styles {
    if {![info exists rects($layer)]} continue
    lassign $style red green blue alpha
    foreach rect $rects($layer) {
        lassign $rect x1 y1 x2 y2
        set c1 [expr {int(($x1 - $xmin) * $scale)}]
        set c2 [expr {max($c1 + 1, int(($x2 - $xmin) * $scale))}]
        set r1 [expr {int(($ymax - $y2) * $scale)}]
        set r2 [expr {max($r1 + 1, int(($ymax - $y1) * $scale))}]
        for {set row $r1} {$row < min($r2, $height)} {incr row} {
            set base [expr {$row * $width}]
            for {set column $c1} {$column < min($c2, $width)} {incr column} {
                set index [expr {$base + $column}]
                lassign [lindex $pixels $index] r g b
                lset pixels $index [list \
                    [expr {int($r + $alpha * ($red - $r))}] \
                    [expr {int($g + $alpha * ($green - $g))}] \
                    [expr {int($b + $alpha * ($blue - $b))}]]
            }
        }
    }
}

# Write a PNG: filter byte 0 before each row, one deflated IDAT chunk
proc chunk {kind body} {
    return [binary format I [string length $body]]$kind$body[binary format I [zlib crc32 $kind$body]]
}
set data {}
for {set row 0} {$row < $height} {incr row} {
    append data \x00 [binary format c* [concat {*}[lrange $pixels [expr {$row * $width}] \
        [expr {($row + 1) * $width - 1}]]]]
}
set png \x89PNG\r\n\x1a\n
append png [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
append png [chunk IDAT [zlib compress $data 9]]
append png [chunk IEND ""]
cd $home
set file [open $plot wb]
puts -nonewline $file $png
close $file
puts "plot: wrote $plot ($width x $height)"
quit -noprompt
