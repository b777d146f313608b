# rb_pump layout

if {![info exists env(BUILD)]} {set env(BUILD) build}
set build $env(BUILD)

drc off
snap internal
crashbackups stop
load rb_pump -force
select top cell
units microns

# Flying capacitor unit and its pitch
set capside 25.0
set plate [expr {$capside + 1.2}]
set pitch [expr {$plate + 0.6}]

# Driver row and the two stage rows above it
set driverheight 15.5
set row1 [expr {$driverheight + $pitch / 2.0}]
set row2 [expr {$driverheight + 1.5 * $pitch}]
set top [expr {$driverheight + 2.0 * $pitch}]
set corewidth 20.0

proc fmt {value} {return [format %.3f $value]}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Paint a straight wire between two points
proc wire {layer x1 y1 x2 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal level low up to level high at one point
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level < 5} {
            square m$level $x $y [expr {$level == $low ? 0.18 : 0.2}]
            square m[expr {$level + 1}] $x $y [expr {$level == 4 ? 0.5 : 0.2}]
            square via$level $x $y 0.13
        } else {
            square m5 $x $y 0.5
            square m6 $x $y 1.0
            square via5 $x $y 0.31
        }
    }
}

# Via 2 onto the narrow metal 2 of a device contact
proc tie {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    square m3 $x $y 0.15
    square via2 $x $y 0.1
}

# Via 1 onto a gate contact, moved off the pad by 0.16 so it clears the contacts beside it
proc gatevia {x y} {
    square m1 $x $y 0.18
    square m2 $x $y 0.18
    square via1 $x $y 0.13
}

# Label a net on metal; ports are made ports
proc name {net layer x y {port 0}} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $net c $layer
    if {$port} {
        select area label
        port make
    }
    select clear
}

# Place a kit device from its generator, origin at x y
proc device {kind x y args} {
    set cell [magic::gencell_makecell sg13g2::$kind doports 0 {*}$args]
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $cell child 0 0
}

# Contact pitch of a multi-finger device
proc fingerpitch {length} {return [expr {$length + 0.38}]}

# Substrate or well tap under metal 1, with its contact row
proc tap {kind x1 y1 x2 y2} {
    set diffusion [dict get {p hvpsd n hvnsd} $kind]
    set contact [dict get {p hvpsc n hvnsc} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.1}] [expr {$ym - 0.08}] [expr {$x2 - 0.1}] [expr {$ym + 0.08}]
        rect m1 [expr {$x1 + 0.05}] [expr {$ym - 0.18}] [expr {$x2 - 0.05}] [expr {$ym + 0.18}]
    } else {
        rect $contact [expr {$xm - 0.08}] [expr {$y1 + 0.1}] [expr {$xm + 0.08}] [expr {$y2 - 0.1}]
        rect m1 [expr {$xm - 0.18}] [expr {$y1 + 0.05}] [expr {$xm + 0.18}] [expr {$y2 - 0.05}]
    }
}

# Cross-coupled pair, interdigitated A B B A on one diffusion.
# Fingers 0 and 3 are device A (drain at contacts 0 and 4, gate on tb),
# fingers 1 and 2 are device B (drain at contact 2, gate on ta); contacts 1 and 3 are
# the shared source. The ta bar lies on side (-1 below, +1 above), tb on the other.
# Returns the y of the ta bar, the tb bar and the source bar.
proc pair {kind x y width length side} {
    device $kind $x $y w $width l $length nf 4 conn_gates 0 viagate 0 \
        viasrc 100 viadrn 100 topc 1 botc 1
    set p [fingerpitch $length]
    set pad [expr {$width / 2.0 + 0.22}]
    set bar [expr {$pad + 0.16}]
    set ta [expr {$y + $side * $bar}]
    set tb [expr {$y - $side * $bar}]

    # gates: A to the tb bar, B to the ta bar; unused pads grow for area
    foreach finger {0 1 2 3} {
        set xg [expr {$x + ($finger - 1.5) * $p}]
        set toward [expr {$finger == 0 || $finger == 3 ? -$side : $side}]
        set ybar [expr {$y + $toward * $bar}]
        square m1 $xg $ybar 0.18
        square m2 $xg $ybar 0.18
        square via1 $xg $ybar 0.13
        set yfree [expr {$y - $toward * $pad}]
        rect m1 [expr {$xg - 0.205}] $yfree [expr {$xg + 0.205}] [expr {$yfree - $toward * 0.18}]
    }

    # drains: A at both ends to ta, B in the middle to tb
    foreach contact {0 4} {
        set xc [expr {$x + ($contact - 2) * $p}]
        rect m2 [expr {$xc - 0.13}] $y [expr {$xc + 0.13}] $ta
    }
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $tb

    # bars
    wire m2 [expr {$x - 2 * $p}] $ta [expr {$x + 2 * $p}] $ta 0.36
    wire m2 [expr {$x - 1.5 * $p}] $tb [expr {$x + 1.5 * $p}] $tb 0.36

    # sources up to metal 3
    foreach contact {1 3} {
        set xc [expr {$x + ($contact - 2) * $p}]
        square m2 $xc $y 0.18
        square m3 $xc $y 0.18
        square via2 $xc $y 0.13
    }
    wire m3 [expr {$x - $p}] $y [expr {$x + $p}] $y 0.36
    return [list $ta $tb $y]
}

# One pump stage: nmos pair in an isolated p-well, pmos pair in the n-well around it.
# Returns the y of the ta and tb connection points.
proc stage {cx yc nwidth pwidth ta tb low high lowrail highrail} {
    set nlength 0.45
    set plength 0.4
    set yn [expr {$yc - 3.0}]
    set yp [expr {$yn + $nwidth / 2.0 + 1.9 + $pwidth / 2.0}]
    set pn [fingerpitch $nlength]
    set pp [fingerpitch $plength]

    # isolated p-well: diffusion of the pair and its tap, nBuLay 1.3 around it
    set nhalf [expr {2 * $pn + 0.15}]
    set tapx2 [expr {$cx - $nhalf - 0.4}]
    set tapx1 [expr {$tapx2 - 0.6}]
    set x1 [expr {$tapx1 - 1.4}]
    set x2 [expr {$cx + $nhalf + 1.4}]
    set y1 [expr {$yn - $nwidth / 2.0 - 1.4}]
    set y2 [expr {$yn + $nwidth / 2.0 + 1.4}]
    rect pwell [expr {$x1 + 0.7}] [expr {$y1 + 0.7}] [expr {$x2 - 0.7}] [expr {$y2 - 0.7}]

    # n-well ring over the nBuLay edge, widened above it for the pmos pair.
    # The nBuLay runs on under the pmos, where the kit's deck would make it from the wide n-well anyway.
    set ptop [expr {$yp + $pwidth / 2.0 + 1.0}]
    rect dnwell $x1 $y1 $x2 [expr {$ptop - 1.0}]
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x1 + 0.7}] $y2
    rect nwell [expr {$x2 - 0.7}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] $y2
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y1 + 0.7}]
    rect nwell [expr {$x1 - 1.0}] [expr {$y2 - 0.7}] [expr {$x2 + 1.0}] $ptop

    # pairs
    lassign [pair sg13_hv_nmos $cx $yn [expr {$nwidth / 2.0}] $nlength -1] nta ntb nsource
    lassign [pair sg13_hv_pmos $cx $yp [expr {$pwidth / 2.0}] $plength 1] pta ptb psource

    # well taps to the stage rails
    tap p $tapx1 [expr {$yn - $nwidth / 4.0}] $tapx2 [expr {$yn + $nwidth / 4.0}]
    set ptapx [expr {($tapx1 + $tapx2) / 2.0}]
    stack $ptapx $yn 1 3
    set phalf [expr {2 * $pp + 0.15}]
    set ntapx2 [expr {$cx - $phalf - 0.4}]
    tap n [expr {$ntapx2 - 0.6}] [expr {$yp - $pwidth / 4.0}] $ntapx2 [expr {$yp + $pwidth / 4.0}]
    set ntapx [expr {$ntapx2 - 0.3}]
    stack $ntapx $yp 1 3

    # tb: nmos and pmos bars joined in the middle, out to the right
    wire m2 $cx $ntb $cx $ptb 0.26
    wire m2 $cx $ntb [expr {$cx + 5.5}] $ntb 0.36
    stack [expr {$cx + 5.5}] $ntb 2 6

    # ta: a metal 4 trunk on the left joins both bars, out to the left
    wire m2 [expr {$cx - 5.5}] $nta $cx $nta 0.36
    wire m2 [expr {$cx - 5.5}] $pta $cx $pta 0.36
    stack [expr {$cx - 5.5}] $nta 2 6
    stack [expr {$cx - 5.5}] $pta 2 4
    wire m4 [expr {$cx - 5.5}] $nta [expr {$cx - 5.5}] $pta 0.36

    # sources to the rails
    wire m3 $lowrail $yn $cx $yn 0.36
    stack $lowrail $yn 3 4
    wire m3 $highrail $yp $cx $yp 0.36
    if {$highrail > $cx} {wire m3 $ntapx $yp $cx $yp 0.36}
    stack $highrail $yp 3 4

    name $ta m4 [expr {$cx - 5.5}] [expr {($nta + $pta) / 2.0}]
    name $tb m2 $cx [expr {($ntb + $ptb) / 2.0}]
    return [list $nta $ntb $yn $yp]
}

# Plate driver: a small and a large inverter from in to out, on the driver row.
# Side +1 puts the large inverter to the right of the small one, -1 to the left.
# Returns the x of the output's plate connection.
proc driver {x side input middle output nsmall psmall nlarge plarge} {
    set yn 4.0
    set ydrain 6.3
    set ygate 7.1
    set pbottom 8.6
    set nlength 0.45
    set plength 0.4
    set pn [fingerpitch $nlength]
    set pp [fingerpitch $plength]
    set x2 [expr {$x + $side * 6.0}]

    # small inverter, single fingers
    device sg13_hv_nmos $x $yn w $nsmall l $nlength nf 1 viagate 0 viasrc 0 viadrn 100 topc 1 botc 0
    set ysmall [expr {$pbottom + $psmall / 2.0 - 0.095}]
    device sg13_hv_pmos $x $ysmall w $psmall l $plength nf 1 viagate 0 viasrc 0 viadrn 100 topc 0 botc 1
    set ngate [expr {$yn - 0.095 + $nsmall / 2.0 + 0.38}]
    set pgate [expr {$pbottom - 0.38}]
    gatevia $x $ngate
    gatevia $x $pgate
    rect m2 [expr {$x - 0.13}] $ngate [expr {$x + 0.13}] $pgate
    set dn [expr {$x - $pn / 2.0}]
    set dp [expr {$x - $pp / 2.0}]
    tie $dn $yn
    tie $dp $ysmall
    rect m2 [expr {$dn - 0.1}] [expr {$yn - $nsmall / 2.0 - 0.4}] [expr {$dn + 0.1}] $yn
    wire m3 $dn $yn $dn $ysmall 0.26
    wire m1 [expr {$x + $pn / 2.0}] [expr {$yn - 0.095}] [expr {$x + $pn / 2.0}] 1.0 0.26
    wire m1 [expr {$x + $pp / 2.0}] $ysmall [expr {$x + $pp / 2.0}] 13.8 0.26

    # input from the bottom edge
    set xin [expr {$x - $side * 1.5}]
    wire m2 $x $ygate $xin $ygate 0.36
    stack $xin $ygate 2 3
    wire m3 $xin $ygate $xin 0.0 0.36
    name $input m3 $xin 0.2 1

    # small output over metal 4 to the large gate
    set xhop [expr {$x + $side * 1.5}]
    set xland [expr {$x2 - $pp}]
    wire m3 $dn $ygate $xhop $ygate 0.36
    stack $xhop $ygate 3 4
    wire m4 $xhop $ygate $xland $ygate 0.36
    stack $xland $ygate 2 4
    name $middle m3 $dn $ygate

    # large inverter, two nmos and four pmos fingers
    device sg13_hv_nmos $x2 $yn w [expr {$nlarge / 2.0}] l $nlength nf 2 conn_gates 1 viagate 0 \
        viasrc 0 viadrn 100 topc 1 botc 0
    set ylarge [expr {$pbottom + $plarge / 8.0 - 0.095}]
    device sg13_hv_pmos $x2 $ylarge w [expr {$plarge / 4.0}] l $plength nf 4 conn_gates 1 viagate 0 \
        viasrc 0 viadrn 100 topc 0 botc 1
    set ngate [expr {$yn - 0.095 + $nlarge / 4.0 + 0.38}]
    gatevia $xland $ngate
    gatevia $xland $pgate
    rect m2 [expr {$xland - 0.13}] $ngate [expr {$xland + 0.13}] $pgate
    foreach offset [list -$pn $pn] {
        tie [expr {$x2 + $offset}] $yn
        wire m3 [expr {$x2 + $offset}] $yn [expr {$x2 + $offset}] $ydrain 0.26
    }
    foreach offset [list [expr {-2 * $pp}] 0 [expr {2 * $pp}]] {
        tie [expr {$x2 + $offset}] $ylarge
        wire m3 [expr {$x2 + $offset}] $ylarge [expr {$x2 + $offset}] $ydrain 0.26
    }
    wire m1 $x2 [expr {$yn - 0.095}] $x2 1.0 0.26
    foreach offset [list -$pp $pp] {
        wire m1 [expr {$x2 + $offset}] $ylarge [expr {$x2 + $offset}] 13.8 0.26
    }

    # output up to the bottom plates
    set xout [expr {$x2 + $side * 2.5}]
    wire m3 [expr {$x2 - $side * 2 * $pp}] $ydrain $xout $ydrain 0.36
    wire m3 $xout $ydrain $xout 12.0 0.36
    stack $xout 12.0 3 5
    name $output m3 $xout $ydrain
    return $xout
}

# A row of flying capacitor units from x outward in direction side, top plates joined
proc capacitors {x y side count} {
    global capside plate pitch
    set xs {}
    for {set unit 0} {$unit < $count} {incr unit} {
        set xc [expr {$x + $side * ($plate / 2.0 + $unit * $pitch)}]
        lappend xs $xc
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $capside l $capside doports 0]
        box values [fmt $xc]um [fmt $y]um [fmt $xc]um [fmt $y]um
        getcell $cell child 0 0
    }
    for {set unit 1} {$unit < $count} {incr unit} {
        set xa [lindex $xs [expr {$unit - 1}]]
        set xb [lindex $xs $unit]
        wire m6 $xa $y $xb $y 2.0
        wire m5 $xa $y $xb $y 2.0
    }
    return $xs
}

# One slice: drivers, two stages and their capacitors, mirrored about the core column
proc slice {x0 count names sizes} {
    global corewidth plate pitch row1 row2 top driverheight
    lassign $names p1 p2 k1n k1 k2n k2 t1a t1b t2a t2b mid
    lassign $sizes nsmall psmall nlarge plarge nstage pstage
    set span [expr {$count * $pitch - 0.6}]
    set xa [expr {$x0 + $span}]
    set cx [expr {$xa + $corewidth / 2.0}]
    set xb [expr {$xa + $corewidth}]

    # plate drivers under their capacitors
    set outa [driver [expr {$xa - 12.0}] 1 $p1 $k1n $k1 $nsmall $psmall $nlarge $plarge]
    set outb [driver [expr {$xb + 12.0}] -1 $p2 $k2n $k2 $nsmall $psmall $nlarge $plarge]

    # stages
    set vddrail [expr {$cx - 8.5}]
    set midrail [expr {$cx - 7.5}]
    set voutrail [expr {$cx + 8.0}]
    lassign [stage $cx $row1 $nstage $pstage $t1a $t1b vdd $mid $vddrail $midrail] ta1 tb1 yn1 yp1
    lassign [stage $cx $row2 $nstage $pstage $t2a $t2b $mid vout $midrail $voutrail] ta2 tb2 yn2 yp2
    stack $vddrail 13.8 1 4
    wire m4 $vddrail 13.8 $vddrail $yn1 0.5
    wire m4 $midrail $yp1 $midrail $yn2 0.5
    wire m4 $voutrail $yp2 $voutrail [expr {$top + 1.25}] 0.5
    name $mid m4 $midrail [expr {($yp1 + $yn2) / 2.0}]

    # capacitors, a on the left and b on the right
    foreach row [list $row1 $row2] ta [list $ta1 $ta2] tb [list $tb1 $tb2] {
        set left [capacitors $xa $row -1 $count]
        set right [capacitors $xb $row 1 $count]
        wire m6 [expr {$cx - 5.5}] $ta [lindex $left 0] $ta 2.0
        wire m6 [expr {$cx + 5.5}] $tb [lindex $right 0] $tb 2.0
    }

    # bottom plates of both rows joined, and fed from the drivers
    foreach xs [list [capacitors_x $xa -1 $count] [capacitors_x $xb 1 $count]] {
        foreach xc $xs {
            wire m5 $xc $row1 $xc $row2 2.0
        }
    }
    wire m5 $outa 12.0 $outa [expr {$row1 - $plate / 2.0 + 1.0}] 2.0
    wire m5 $outb 12.0 $outb [expr {$row1 - $plate / 2.0 + 1.0}] 2.0
    return [expr {$xb + $span}]
}

proc capacitors_x {x side count} {
    global plate pitch
    set xs {}
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend xs [expr {$x + $side * ($plate / 2.0 + $unit * $pitch)}]
    }
    return $xs
}

# Slices side by side
set left 1.0
set right [slice $left 2 {p1r p2r kr1n kr1 kr2n kr2 tr1a tr1b tr2a tr2b midr} {0.6 1.2 4 8 2 4}]
set right [slice [expr {$right + 4.0}] 3 {p1b p2b kb1n kb1 kb2n kb2 tb1a tb1b tb2a tb2b midb} {0.6 1.2 6 12 3 6}]
set width [expr {$right + 1.0}]

# Supply rails of the driver row, with their taps
rect nwell 0 7.9 $width 14.8
rect m1 0 0.5 $width 1.5
tap p 1.0 0.7 [expr {$width - 1.0}] 1.3
rect m1 0 13.3 $width 14.3
tap n 1.0 13.5 [expr {$width - 1.0}] 14.1
wire m4 0 [expr {$top + 1.25}] $width [expr {$top + 1.25}] 1.5

# Ports
name vss m1 0.5 1.0 1
name vdd m1 0.5 13.8 1
name vout m4 0.5 [expr {$top + 1.25}] 1

# Outputs
select top cell
puts "rb_pump: [fmt $width] x [fmt [expr {$top + 2.0}]] um"
file mkdir $build
cd $build
save rb_pump
gds write rb_pump.gds
puts "rb_pump: wrote $build/rb_pump.gds"
quit -noprompt
