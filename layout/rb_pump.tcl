# rb_pump layout

if {![info exists env(BUILD)]} {set env(BUILD) build}
set build $env(BUILD)

drc off
snap internal
crashbackups stop
load rb_pump -force
select top cell
units microns

# Set the flying capacitor unit and its pitch
set capside 25.0
set plate [expr {$capside + 1.2}]
set pitch [expr {$plate + 0.6}]

# Place the driver row and two stage rows above it
set driverheight 15.5
set row1 [expr {$driverheight + $pitch / 2.0}]
set row2 [expr {$driverheight + 1.5 * $pitch}]
set top [expr {$driverheight + 2.0 * $pitch}]
set corehalf 9.0

proc fmt {value} {return [format %.3f $value]}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Paint a straight wire between two points, ends included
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
proc gatevia {x y {half 0.18}} {
    square m1 $x $y 0.18
    square m2 $x $y $half
    square via1 $x $y 0.13
}

# Label a net on metal, as a port if asked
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

# Draw a cross-coupled nmos pair, interdigitated A B B A on one diffusion.
# Fingers 0 and 3 are device A (drain at contacts 0 and 4, gate on tb),
# fingers 1 and 2 are device B (drain at contact 2, gate on ta), and contacts 1 and 3
# are the shared source. The ta bar lies below, the tb bar above.
proc pair {x y width} {
    set length 0.45
    device sg13_hv_nmos $x $y w $width l $length nf 4 conn_gates 0 viagate 0 \
        viasrc 100 viadrn 100 topc 1 botc 1
    set p [fingerpitch $length]
    set pad [expr {$width / 2.0 + 0.22}]
    set bar [expr {$pad + 0.16}]
    set ta [expr {$y - $bar}]
    set tb [expr {$y + $bar}]

    # Join gates A to tb and B to ta, and grow the unused pads to the minimum area
    foreach finger {0 1 2 3} toward {1 -1 -1 1} {
        set xg [expr {$x + ($finger - 1.5) * $p}]
        gatevia $xg [expr {$y + $toward * $bar}]
        set yfree [expr {$y - $toward * $pad}]
        rect m1 [expr {$xg - 0.205}] $yfree [expr {$xg + 0.205}] [expr {$yfree - $toward * 0.18}]
    }

    # Join drains A to ta and B to tb
    foreach contact {0 4} {
        set xc [expr {$x + ($contact - 2) * $p}]
        rect m2 [expr {$xc - 0.13}] $y [expr {$xc + 0.13}] $ta
    }
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $tb
    wire m2 [expr {$x - 2 * $p}] $ta [expr {$x + 2 * $p}] $ta 0.36
    wire m2 [expr {$x - 1.5 * $p}] $tb [expr {$x + 1.5 * $p}] $tb 0.36

    # Lift the sources to metal 3
    foreach contact {1 3} {
        set xc [expr {$x + ($contact - 2) * $p}]
        square m2 $xc $y 0.18
        square m3 $xc $y 0.18
        square via2 $xc $y 0.13
    }
    wire m3 [expr {$x - $p}] $y [expr {$x + $p}] $y 0.36
    return [list $ta $tb]
}

# Draw the output paths of a stage on one pmos diffusion, mirrored about the upper rail:
#   ta | ca | ma | ga | rail | gb | mb | cb | tb | cb | mb | gb | rail | ga | ma | ca | ta
# The cross-coupled ca and cb sit A B B A. The ta bar lies above, the tb bar below,
# and the bars of the phase gates ga and gb above ta.
proc outputs {x y width} {
    set length 0.4
    device sg13_hv_pmos $x $y w $width l $length nf 8 conn_gates 0 viagate 0 \
        viasrc 100 viadrn 100 topc 1 botc 1
    set p [fingerpitch $length]
    set pad [expr {$width / 2.0 + 0.22}]
    set ta [expr {$y + $pad + 0.16}]
    set tb [expr {$y - $pad - 0.16}]
    set gb [expr {$y + $pad + 0.75}]
    set ga [expr {$y + $pad + 1.35}]

    # Join gates ca to tb, cb to ta, and each phase gate pair to its bar
    foreach finger {0 1 2 3 4 5 6 7} bar [list $tb $ga $gb $ta $ta $gb $ga $tb] {
        set xg [expr {$x + ($finger - 3.5) * $p}]
        set toward [expr {$bar > $y ? 1 : -1}]
        if {$bar != $ta && $bar != $tb} {
            rect m1 [expr {$xg - 0.13}] [expr {$y + $pad}] [expr {$xg + 0.13}] $bar
        }
        gatevia $xg $bar
        set yfree [expr {$y - $toward * $pad}]
        rect m1 [expr {$xg - 0.205}] $yfree [expr {$xg + 0.205}] [expr {$yfree - $toward * 0.18}]
    }
    wire m2 [expr {$x - 4 * $p}] $ta [expr {$x + 4 * $p}] $ta 0.36
    wire m2 [expr {$x - 3.5 * $p}] $tb [expr {$x + 3.5 * $p}] $tb 0.36
    wire m2 [expr {$x - 1.5 * $p}] $gb [expr {$x + 1.5 * $p}] $gb 0.36
    wire m2 [expr {$x - 2.5 * $p}] $ga [expr {$x + 2.5 * $p}] $ga 0.36

    # Join ta at the ends, tb in the middle, the m nodes and the rail on metal 3
    foreach contact {0 8} {
        set xc [expr {$x + ($contact - 4) * $p}]
        rect m2 [expr {$xc - 0.13}] $y [expr {$xc + 0.13}] $ta
    }
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $tb
    foreach contact {1 7 3 5 2 6} offset {1.0 1.0 -1.0 -1.0 0 0} {
        set xc [expr {$x + ($contact - 4) * $p}]
        square m2 $xc [expr {$y + $offset}] 0.18
        square m3 $xc [expr {$y + $offset}] 0.18
        square via2 $xc [expr {$y + $offset}] 0.13
    }
    wire m3 [expr {$x - 3 * $p}] [expr {$y + 1.0}] [expr {$x + 3 * $p}] [expr {$y + 1.0}] 0.36
    wire m3 [expr {$x - $p}] [expr {$y - 1.0}] [expr {$x + $p}] [expr {$y - 1.0}] 0.36
    wire m3 [expr {$x - 2 * $p}] $y [expr {$x + 2 * $p}] $y 0.36
    return [list $ta $tb $ga $gb]
}

# Draw the clamps of the phase gates to the upper rail. ka drains ga and kb drains gb,
# each gated by the other, so their gates cross over on metal 3 and 4.
proc clamps {cx y ga gb railx} {
    set p 0.84
    foreach side {-1 1} bar [list $ga $gb] gate [list [expr {$y + 1.0}] [expr {$y + 1.6}]] {
        set xk [expr {$cx + $side * 3.2}]
        device sg13_hv_pmos $xk $y w 0.15 l 0.4 nf 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0
        set xd [expr {$xk - $p / 2.0}]
        set xs [expr {$xk + $p / 2.0}]
        set ylow [expr {$y - 1.0}]
        rect m1 [expr {$xd - 0.13}] [expr {$y - 0.1}] [expr {$xd + 0.13}] $ylow
        rect m1 [expr {$xs - 0.13}] [expr {$y - 0.1}] [expr {$xs + 0.13}] $ylow
        stack $xd $ylow 1 2
        wire m2 $xd $ylow $xd $bar 0.26
        stack $xs $ylow 1 3
        set ypad [expr {$y + 0.365}]
        gatevia $xk $ypad 0.2
        set xcross [expr {$cx - $side * 6.5}]
        if {$side < 0} {
            stack $xk $ypad 2 4
            wire m4 $xk $ypad $xk $gate 0.36
            wire m4 $xk $gate $xcross $gate 0.36
        } else {
            stack $xk $ypad 2 3
            wire m3 $xk $ypad $xk $gate 0.36
            wire m3 $xk $gate $xcross $gate 0.36
            stack $xcross $gate 3 4
        }
        wire m4 $xcross $gate $xcross [expr {$side < 0 ? $gb : $ga}] 0.36
    }
    wire m3 [expr {$cx - 3.2 + $p / 2.0}] [expr {$y - 1.0}] $railx [expr {$y - 1.0}] 0.36
    wire m3 [expr {$cx + 3.2 + $p / 2.0}] [expr {$y - 1.0}] [expr {$cx - 3.2 + $p / 2.0}] [expr {$y - 1.0}] 0.36
    stack $railx [expr {$y - 1.0}] 3 4
}

# Draw the holds of the m nodes in a row above the clamps, ha for ma on the left and hb for mb
# on the right. Their drains drop to the m nodes on metal 5, their sources to the clamp rail
# on metal 2, and their gates join the lower rail, carried up from yrail on metal 4.
proc holds {cx y yclamp lowrail yrail} {
    set length 4.0
    set reach [expr {$length / 2.0 + 0.22}]
    set ylow [expr {$y - 1.0}]
    set ygate [expr {$y + 1.2}]
    foreach side {-1 1} {
        set xh [expr {$cx + $side * 2.9}]
        device sg13_hv_pmos $xh $y w 0.15 l $length nf 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0
        set xd [expr {$xh - $side * $reach}]
        set xs [expr {$xh + $side * $reach}]
        rect m1 [expr {$xd - 0.13}] [expr {$y - 0.1}] [expr {$xd + 0.13}] $ylow
        rect m1 [expr {$xs - 0.13}] [expr {$y - 0.1}] [expr {$xs + 0.13}] $ylow
        stack $xs $ylow 1 2
        wire m2 $xs $ylow $xs [expr {$yclamp - 1.0}] 0.26
        stack $xs [expr {$yclamp - 1.0}] 2 3
        stack $xd $ylow 1 5
        set ypad [expr {$y + 0.365}]
        gatevia $xh $ypad 0.2
        stack $xh $ypad 2 3
        wire m3 $xh $ypad $xh $ygate 0.36
    }
    wire m3 [expr {$cx - 2.9 - $reach}] [expr {$yclamp - 1.0}] [expr {$cx + 2.9 + $reach}] [expr {$yclamp - 1.0}] 0.36
    wire m3 $lowrail $ygate [expr {$cx + 2.9}] $ygate 0.36
    stack $lowrail $ygate 3 4
    wire m4 $lowrail $yrail $lowrail $ygate 0.5
    return [list [expr {$cx - 2.9 + $reach}] [expr {$cx + 2.9 - $reach}] $ylow]
}

# Draw one stage: the nmos pair in an isolated p-well, the output paths and clamps in the
# n-well around it, and the two phase capacitors beside them
proc stage {cx yc nwidth pwidth shifter nets lowrail highrail} {
    global corehalf
    lassign $nets ta tb ma mb ga gb
    set yn [expr {$yc - 8.0}]
    set yp [expr {$yn + $nwidth / 2.0 + 1.9 + $pwidth / 2.0}]
    set pn [fingerpitch 0.45]
    set pp [fingerpitch 0.4]

    # Isolate the p-well: nBuLay 1.4 around the pair and its tap
    set nhalf [expr {2 * $pn + 0.15}]
    set tapx2 [expr {$cx - $nhalf - 0.4}]
    set tapx1 [expr {$tapx2 - 0.6}]
    set x1 [expr {$tapx1 - 1.4}]
    set x2 [expr {$cx + $nhalf + 1.4}]
    set y1 [expr {$yn - $nwidth / 2.0 - 1.4}]
    set y2 [expr {$yn + $nwidth / 2.0 + 1.4}]
    rect pwell [expr {$x1 + 0.7}] [expr {$y1 + 0.7}] [expr {$x2 - 0.7}] [expr {$y2 - 0.7}]

    # Place the devices
    lassign [pair $cx $yn $nwidth] nta ntb
    lassign [outputs $cx $yp $pwidth] pta ptb pga pgb
    set yk [expr {$pga + 1.6}]
    clamps $cx $yk $pga $pgb $highrail
    set yh [expr {$yk + 3.5}]
    lassign [holds $cx $yh $yk $lowrail $yn] xha xhb yhd
    wire m5 $xha $yhd $xha [expr {$yp + 1.0}] 0.5
    stack $xha [expr {$yp + 1.0}] 3 5
    wire m5 $xhb $yhd $xhb [expr {$yp - 1.0}] 0.5
    stack $xhb [expr {$yp - 1.0}] 3 5

    # Ring the nBuLay edge with n-well, widened above for the pmos.
    # The nBuLay runs on under the pmos, where the kit's deck would make it from the wide n-well anyway.
    set phalf [expr {4 * $pp + 0.15}]
    set ntapx2 [expr {$cx - $phalf - 0.4}]
    set wx1 [expr {min($x1, $ntapx2 - 1.6) - 1.0}]
    set wx2 [expr {max($x2 + 1.0, $cx + $phalf + 2.0, $cx + 6.4)}]
    set ptop [expr {$yh + 1.4}]
    rect nwell $wx1 [expr {$y1 - 1.0}] [expr {$x1 + 0.7}] $y2
    rect nwell [expr {$x2 - 0.7}] [expr {$y1 - 1.0}] $wx2 $y2
    rect nwell $wx1 [expr {$y1 - 1.0}] $wx2 [expr {$y1 + 0.7}]
    rect nwell $wx1 [expr {$y2 - 0.7}] $wx2 $ptop
    rect dnwell [expr {$wx1 + 1.0}] $y1 [expr {$wx2 - 1.0}] [expr {$ptop - 1.0}]

    # Tap the wells to the stage rails
    tap p $tapx1 [expr {$yn - $nwidth / 4.0}] $tapx2 [expr {$yn + $nwidth / 4.0}]
    stack [expr {$tapx1 + 0.3}] $yn 1 3
    tap n [expr {$ntapx2 - 0.6}] [expr {$yp - 0.5}] $ntapx2 [expr {$yp + 0.5}]
    set ntapx [expr {$ntapx2 - 0.3}]
    stack $ntapx $yp 1 3

    # Join tb in the middle and lead it out to the right
    wire m2 $cx $ntb $cx $ptb 0.26
    wire m2 $cx $ntb [expr {$cx + 5.5}] $ntb 0.36
    stack [expr {$cx + 5.5}] $ntb 2 6

    # Join ta on a metal 4 trunk and lead it out to the left
    wire m2 [expr {$cx - 5.5}] $nta $cx $nta 0.36
    wire m2 [expr {$cx - 5.5}] $pta $cx $pta 0.36
    stack [expr {$cx - 5.5}] $nta 2 6
    stack [expr {$cx - 5.5}] $pta 2 4
    wire m4 [expr {$cx - 5.5}] $nta [expr {$cx - 5.5}] $pta 0.36

    # Lead the phase gates out to their capacitors, one on each side
    set yks [expr {$yc + 13.1 - ($shifter + 1.2) / 2.0}]
    set xks [expr {$corehalf + 0.6 + ($shifter + 1.2) / 2.0}]
    foreach side {-1 1} bar [list $pga $pgb] {
        set xg [expr {$cx + $side * 6.5}]
        wire m2 $cx $bar $xg $bar 0.36
        stack $xg $bar 2 6
        wire m6 $xg $bar $xg $yks 2.0
        wire m6 $xg $yks [expr {$cx + $side * $xks}] $yks 2.0
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $shifter l $shifter doports 0]
        box values [fmt [expr {$cx + $side * $xks}]]um [fmt $yks]um [fmt [expr {$cx + $side * $xks}]]um [fmt $yks]um
        getcell $cell child 0 0
    }

    # Join the sources to the rails
    wire m3 $lowrail $yn $cx $yn 0.36
    stack $lowrail $yn 3 4
    wire m3 $highrail $yp $cx $yp 0.36
    if {$highrail > $cx} {wire m3 $ntapx $yp $cx $yp 0.36}
    stack $highrail $yp 3 4

    # Label the inner nets
    name $ta m4 [expr {$cx - 5.5}] [expr {($nta + $pta) / 2.0}]
    name $tb m2 $cx [expr {($ntb + $ptb) / 2.0}]
    name $ma m3 $cx [expr {$yp + 1.0}]
    name $mb m3 $cx [expr {$yp - 1.0}]
    name $ga m2 [expr {$cx - 6.0}] $pga
    name $gb m2 [expr {$cx + 6.0}] $pgb
    return [list $nta $ntb]
}

# Draw an inverter of single fingers on the driver row, gate at x.
# The drains leave through metal 1 stubs beyond the diffusion, so a narrow device needs no via on it.
proc inverter {x nwidth nlength pwidth plength} {
    set yn 4.0
    set ydrain 6.3
    set pbottom 8.6
    set pn [fingerpitch $nlength]
    set pp [fingerpitch $plength]
    device sg13_hv_nmos $x $yn w $nwidth l $nlength nf 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0
    set yp [expr {$pbottom + $pwidth / 2.0 - 0.095}]
    device sg13_hv_pmos $x $yp w $pwidth l $plength nf 1 viagate 0 viasrc 0 viadrn 0 topc 0 botc 1

    # Join the gates
    set ngate [expr {$yn - 0.095 + $nwidth / 2.0 + 0.52}]
    set pgate [expr {$pbottom - 0.38}]
    gatevia $x $ngate 0.2
    gatevia $x $pgate 0.2
    set half [expr {($nlength - 0.04) / 2.0}]
    rect m1 [expr {$x - $half}] [expr {$ngate - 0.38}] [expr {$x + $half}] $ngate
    rect m2 [expr {$x - 0.13}] $ngate [expr {$x + 0.13}] $pgate

    # Join the drains on metal 3
    set dn [expr {$x - $pn / 2.0}]
    set dp [expr {$x - $pp / 2.0}]
    set nstub [expr {$yn - 0.095 - $nwidth / 2.0 - 0.6}]
    set pstub [expr {$pbottom + $pwidth + 0.6}]
    rect m1 [expr {$dn - 0.13}] [expr {$yn - 0.095}] [expr {$dn + 0.13}] $nstub
    rect m1 [expr {$dp - 0.13}] [expr {$yp + 0.095}] [expr {$dp + 0.13}] $pstub
    stack $dn $nstub 1 3
    stack $dp $pstub 1 3
    wire m3 $dn $nstub $dn $ydrain 0.26
    wire m3 $dp $pstub $dp $ydrain 0.26
    wire m3 $dn $ydrain $dp $ydrain 0.26

    # Join the sources to the rails
    set sn [expr {$x + $pn / 2.0}]
    set sp [expr {$x + $pp / 2.0}]
    rect m1 [expr {$sn - 0.13}] 1.0 [expr {$sn + 0.13}] [expr {$yn - 0.095}]
    rect m1 [expr {$sp - 0.13}] [expr {$yp + 0.095}] [expr {$sp + 0.13}] 13.8
    return [list $dn $dp]
}

# Bring an inverter's input up from the bottom edge on metal 3
proc input {x offset net} {
    set ygate 7.1
    set xin [expr {$x + $offset}]
    wire m2 $x $ygate $xin $ygate 0.36
    stack $xin $ygate 2 3
    wire m3 $xin $ygate $xin 0.0 0.36
    name $net m3 $xin 0.2 1
}

# Take an inverter's output up to metal 5 at x
proc output {dp x net} {
    set ydrain 6.3
    wire m3 $dp $ydrain $x $ydrain 0.26
    wire m3 $x $ydrain $x 12.0 0.36
    stack $x 12.0 3 5
    name $net m3 $x $ydrain
}

# Draw the drivers of one side: the plate phase into the flying capacitors,
# the switch phase into the phase capacitors. Side +1 has the core to the right.
proc drivers {xa xs side nets sizes} {
    lassign $nets plate middle bottom switch switchbar
    lassign $sizes nweak pweak
    set ygate 7.1

    # Drive the plates through the weak inverter
    set x1 [expr {$xa - $side * 10.0}]
    set x2 [expr {$xa - $side * 5.0}]
    set dp1 [lindex [inverter $x1 0.6 0.45 1.2 0.4] 1]
    input $x1 [expr {-$side * 1.5}] $plate
    set dp2 [lindex [inverter $x2 $nweak 0.5 $pweak 0.4] 1]
    set xhop [expr {$x1 + $side * 1.5}]
    set xland [expr {$x2 + 0.8}]
    wire m3 $dp1 $ygate $xhop $ygate 0.26
    stack $xhop $ygate 3 4
    wire m4 $xhop $ygate $xland $ygate 0.36
    wire m2 $x2 $ygate $xland $ygate 0.36
    stack $xland $ygate 2 4
    name $middle m3 $dp1 $ygate
    output $dp2 [expr {$x2 + $side * 2.0}] $bottom

    # Invert the switch phase under the phase capacitors
    set x3 [expr {$xs - $side * 1.5}]
    set dp3 [lindex [inverter $x3 0.6 0.45 1.2 0.4] 1]
    input $x3 [expr {-$side * 1.5}] $switch
    output $dp3 [expr {$x3 + $side * 2.0}] $switchbar
    return [list [expr {$x2 + $side * 2.0}] [expr {$x3 + $side * 2.0}]]
}

# Place a row of flying capacitor units outward from x, plates joined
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

# Draw one slice: drivers, two stages and their capacitors, mirrored about the core
proc slice {x0 count names sizes} {
    global corehalf plate pitch row1 row2 top
    lassign $names p1 p2 s1 s2 k1n k1 k2n k2 s1n s2n t1 t2 mid
    lassign $sizes nweak pweak nstage pstage shifter
    set span [expr {$count * $pitch - 0.6}]
    set side [expr {$shifter + 1.2 + 1.6}]
    set xa [expr {$x0 + $span}]
    set cx [expr {$xa + $side + $corehalf}]
    set xb [expr {$cx + $corehalf + $side}]
    set xsa [expr {$cx - $corehalf - 0.6 - ($shifter + 1.2) / 2.0}]
    set xsb [expr {$cx + $corehalf + 0.6 + ($shifter + 1.2) / 2.0}]

    # Place the drivers under their capacitors
    lassign [drivers $xa $xsa 1 [list $p1 $k1n $k1 $s1 $s1n] [list $nweak $pweak]] outa shifta
    lassign [drivers $xb $xsb -1 [list $p2 $k2n $k2 $s2 $s2n] [list $nweak $pweak]] outb shiftb

    # Stack the stages on the supply trunks
    set vddrail [expr {$cx - 8.5}]
    set midrail [expr {$cx - 7.5}]
    set voutrail [expr {$cx + 8.0}]
    set nets1 [list ${t1}a ${t1}b m[string range $t1 1 end]a m[string range $t1 1 end]b \
        g[string range $t1 1 end]a g[string range $t1 1 end]b]
    set nets2 [list ${t2}a ${t2}b m[string range $t2 1 end]a m[string range $t2 1 end]b \
        g[string range $t2 1 end]a g[string range $t2 1 end]b]
    lassign [stage $cx $row1 $nstage $pstage $shifter $nets1 $vddrail $midrail] ta1 tb1
    lassign [stage $cx $row2 $nstage $pstage $shifter $nets2 $midrail $voutrail] ta2 tb2
    stack $vddrail 13.8 1 4
    wire m4 $vddrail 13.8 $vddrail [expr {$row1 - 8.0}] 0.5
    wire m4 $midrail [expr {$row1 - 8.0 + 2.0}] $midrail [expr {$row2 - 8.0}] 0.5
    wire m4 $voutrail [expr {$row2 - 4.0}] $voutrail [expr {$top + 1.25}] 0.5
    name $mid m4 $midrail [expr {($row1 + $row2) / 2.0}]

    # Place the flying capacitors, a on the left and b on the right
    foreach row [list $row1 $row2] ta [list $ta1 $ta2] tb [list $tb1 $tb2] {
        set left [capacitors $xa $row -1 $count]
        set right [capacitors $xb $row 1 $count]
        wire m6 [expr {$cx - 5.5}] $ta [lindex $left 0] $ta 2.0
        wire m6 [expr {$cx + 5.5}] $tb [lindex $right 0] $tb 2.0
    }

    # Join the bottom plates of both rows and feed them from the drivers
    foreach x [list $xa $xb] direction {-1 1} {
        for {set unit 0} {$unit < $count} {incr unit} {
            set xc [expr {$x + $direction * ($plate / 2.0 + $unit * $pitch)}]
            wire m5 $xc $row1 $xc $row2 2.0
        }
    }
    set yks2 [expr {$row2 + 13.1 - ($shifter + 1.2) / 2.0}]
    foreach out [list $outa $outb] shift [list $shifta $shiftb] {
        wire m5 $out 12.0 $out [expr {$row1 - $plate / 2.0 + 1.0}] 2.0
        wire m5 $shift 12.0 $shift $yks2 1.0
    }
    return [expr {$xb + $span}]
}

# Draw the slices side by side
set left 1.0
set right [slice $left 2 {p1r p2r s1r s2r kr1n kr1 kr2n kr2 s1rn s2rn tr1 tr2 midr} {0.3 0.7 1.5 5 8}]
set right [slice [expr {$right + 4.0}] 3 {p1b p2b s1b s2b kb1n kb1 kb2n kb2 s1bn s2bn tb1 tb2 midb} {0.45 1.05 2.25 7.5 10}]
set width [expr {$right + 1.0}]

# Run the supply rails of the driver row over their taps
rect nwell 0 7.9 $width 14.8
rect m1 0 0.5 $width 1.5
tap p 1.0 0.7 [expr {$width - 1.0}] 1.3
rect m1 0 13.3 $width 14.3
tap n 1.0 13.5 [expr {$width - 1.0}] 14.1
wire m4 0 [expr {$top + 1.25}] $width [expr {$top + 1.25}] 1.5

# Label the ports
name vss m1 0.5 1.0 1
name vdd m1 0.5 13.8 1
name vout m4 0.5 [expr {$top + 1.25}] 1

# Write the GDS
select top cell
puts "rb_pump: [fmt $width] x [fmt [expr {$top + 2.0}]] um"
file mkdir $build
cd $build
gds write rb_pump.gds
puts "rb_pump: wrote $build/rb_pump.gds"
quit -noprompt
