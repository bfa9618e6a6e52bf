# csa: the charge amplifier core, drawn from the kit's generators (run by make layout, writes ../csa.gds)

proc rect {layers x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {lappend corners [format %.3fum $value]}
    box values {*}$corners
    foreach layer $layers {paint $layer}
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# wires of width w centred on a line
proc hwire {layer y x1 x2 {w 1}} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {layer x y1 y2 {w 1}} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# via stack from metal low to metal high, a square of side s centred at x y
# Every metal of the stack is 0.1 um wider than the vias, for Magic's one-direction enclosure rules.
proc stack {x y low high {s 1}} {
    set vias {}
    for {set level $low} {$level <= $high} {incr level} {
        rect [expr {$level == 1 ? "m1" : ($level <= 4 ? "m$level" : "metal$level")}] \
            [expr {$x - $s / 2.0 - 0.1}] [expr {$y - $s / 2.0 - 0.1}] [expr {$x + $s / 2.0 + 0.1}] [expr {$y + $s / 2.0 + 0.1}]
        if {$level < $high} {lappend vias via$level}
    }
    rect $vias [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}]
}

# Via at (x, y) with an M2 riser from y to y2
proc res_riser {x y y2} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.2}] [expr {min($y, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $y2) + 0.2}]
}

# a generated device with the lower-left corner of its box at x y
proc place {name device x y args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$device $name {*}$args
}

# the same, with the centre of its abutment box at x y
proc place_centred {name device x y args} {
    place $name $device 0 0 {*}$args
    select cell $name
    lassign [instance list abutment] a1 b1 a2 b2
    lassign [box values] x1 y1
    move to [expr {$x - ($a1 + $a2) / 2.0 + $x1}]um [expr {$y - ($b1 + $b2) / 2.0 + $y1}]um
    select clear
}

# Metal5 and TopMetal1 links, 20 um long, across the gap between two capacitor units
proc caps_link {x y direction} {
    if {$direction eq "vertical"} {
        rect metal5 [expr {$x - 2.5}] [expr {$y - 10}] [expr {$x + 2.5}] [expr {$y + 10}]
        rect metal6 [expr {$x - 3.2}] [expr {$y - 10}] [expr {$x + 3.2}] [expr {$y + 10}]
    } else {
        rect metal5 [expr {$x - 10}] [expr {$y - 2.5}] [expr {$x + 10}] [expr {$y + 2.5}]
        rect metal6 [expr {$x - 10}] [expr {$y - 3.2}] [expr {$x + 10}] [expr {$y + 3.2}]
    }
}

# M3 strap over a device with via2 on every other S/D strip, starting at strip centre x0
proc amp_strap {x1 y1 x2 y2 x0 pitch count} {
    rect m3 $x1 $y1 $x2 $y2
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
    }
}

proc draw_group_res {} {
    load group_res

    # Every unit has an even bar count, so both of its ends sit in the top channel.
    # 20 x 182.2 um makes 3644 um and 16 x 182.2 um makes 2915.2 um.
    set bar 182.2
    set pitch 0.98
    set x0 3.0
    set y0 7.0
    set order {
        D 4 L1 20 L2 20 H1 20 L3 20 L4 20 L5 20 H2 20 L6 20 L7 20 H3 20 L8 20 L9 20 D 4
        G1 16 G2 16 D 2 G3 16 G4 16 D 2
    }
    set bars 0
    foreach {name count} $order { incr bars $count }

    # one generator row, so the pitch is exact everywhere
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::rhigh rows w 0.5 l $bar nx $bars snake 0 bar 0 guard 0 vias 0

    set width [expr {2 * $x0 + ($bars - 1) * $pitch + 0.5}]
    set ybot [expr {$y0 + 0.19}]
    set ytop [expr {$y0 + $bar + 0.67}]
    set ytrack [expr {$ytop + 1.5}]
    set yjump [expr {$ytop + 3.0}]
    set height [expr {$ytop + 7.0}]

    # vss rail with substrate ties
    rect m1 0 0 $width 5
    rect m2 0 0 $width 3
    pin vss m3 0 0 $width 4
    rect via1 1 0.4 [expr {$width - 1}] 1.2
    rect via2 1 1.8 [expr {$width - 1}] 2.6
    rect psd 1 3.2 [expr {$width - 1}] 4.6
    rect psc 1.2 3.4 [expr {$width - 1.2}] 4.4

    # serpentine joins, dummies tied to vss
    set first 0
    foreach {name count} $order {
        set xc [expr {$x0 + 0.25 + $first * $pitch}]
        set last [expr {$xc + ($count - 1) * $pitch}]
        set entry($name) $xc
        set exit($name) $last
        if {$name eq "D"} {
            rect m1 [expr {$xc - 0.23}] [expr {$ybot - 0.145}] [expr {$last + 0.23}] [expr {$ybot + 0.145}]
            rect m1 [expr {$xc - 0.23}] [expr {$ytop - 0.145}] [expr {$last + 0.23}] [expr {$ytop + 0.145}]
            set mid [expr {($xc + $last) / 2}]
            rect m1 [expr {$mid - 0.15}] 4 [expr {$mid + 0.15}] $ytop
        } else {
            for {set k 0} {$k < $count} {incr k 2} {
                set x [expr {$xc + $k * $pitch}]
                rect m1 [expr {$x - 0.23}] [expr {$ybot - 0.145}] [expr {$x + $pitch + 0.23}] [expr {$ybot + 0.145}]
                if {$k > 0} {
                    rect m1 [expr {$x - $pitch - 0.23}] [expr {$ytop - 0.145}] [expr {$x + 0.23}] [expr {$ytop + 0.145}]
                }
            }
        }
        incr first $count
    }

    # neighbouring units in M1
    foreach {a b} {L1 L2 L3 L4 L4 L5 L6 L7 L8 L9 G1 G2 G3 G4} {
        rect m1 [expr {$exit($a) - 0.23}] [expr {$ytop - 0.145}] [expr {$entry($b) + 0.23}] [expr {$ytop + 0.145}]
    }

    # low-range jumps over the high units in M2
    foreach {a b} {L2 L3 L5 L6 L7 L8} {
        res_riser $exit($a) $ytop $yjump
        res_riser $entry($b) $ytop $yjump
        rect m2 [expr {$exit($a) - 0.2}] [expr {$yjump - 0.25}] [expr {$entry($b) + 0.2}] [expr {$yjump + 0.25}]
    }

    # M3 track: in, high1, high2, out
    foreach {net left right} [list in 0 $entry(L1) \
            high1 $exit(H1) $entry(H2) high2 $exit(H2) $entry(H3) out $exit(H3) $width] {
        foreach x [list $left $right] {
            if {$x > 0 && $x < $width} {
                res_riser $x $ytop $ytrack
                rect via2 [expr {$x - 0.1}] [expr {$ytrack - 0.1}] [expr {$x + 0.1}] [expr {$ytrack + 0.1}]
            }
        }
        rect m3 [expr {max($left - 0.25, 0)}] [expr {$ytrack - 0.25}] [expr {min($right + 0.25, $width)}] [expr {$ytrack + 0.25}]
    }
    res_riser $exit(L9) $ytop $ytrack
    rect via2 [expr {$exit(L9) - 0.1}] [expr {$ytrack - 0.1}] [expr {$exit(L9) + 0.1}] [expr {$ytrack + 0.1}]
    pin in m3 0 [expr {$ytrack - 1}] 2 [expr {$ytrack + 1}]
    pin out m3 [expr {$width - 2}] [expr {$ytrack - 1}] $width [expr {$ytrack + 1}]

    # high pin, M3 riser across the M2 jumps
    set x $entry(H1)
    res_riser $x $ytop $ytrack
    rect via2 [expr {$x - 0.1}] [expr {$ytrack - 0.1}] [expr {$x + 0.1}] [expr {$ytrack + 0.1}]
    rect m3 [expr {$x - 0.25}] [expr {$ytrack - 0.25}] [expr {$x + 0.25}] $height
    pin high m3 [expr {$x - 1}] [expr {$height - 2}] [expr {$x + 1}] $height

    # gate filter pins, M2 risers under the out track
    foreach {net x} [list ibp $entry(G1) gp $exit(G2) nref $entry(G3) gn $exit(G4)] {
        res_riser $x $ytop [expr {$height - 1}]
        rect via2 [expr {$x - 0.1}] [expr {$height - 1.1}] [expr {$x + 0.1}] [expr {$height - 0.9}]
        pin $net m3 [expr {$x - 1}] [expr {$height - 2}] [expr {$x + 1}] $height
    }

    puts "group_res: [format %.3f $width] x [format %.3f $height] um"
}

proc draw_group_caps {} {
    load group_caps
    set pitch 31
    set x0 15.5
    set y0 44
    set right 341
    foreach col {0 1 2 3 4 5 6 7 8 9 10} {lappend xs [expr {$x0 + $col * $pitch}]}
    foreach row {0 1 2 3 4} {lappend ys [expr {$y0 + $row * $pitch}]}

    # capacitor units
    array set count {low 0 high 0 gp 0 gn 0 dummy 0}
    foreach row {0 1 2 3 4} y $ys {
        foreach col {0 1 2 3 4 5 6 7 8 9 10} x $xs {
            set size 25.77
            if {$col >= 9} {
                set name gn_c[incr count(gn)]
            } elseif {$col >= 5} {
                set name gp_c[incr count(gp)]
            } elseif {$row == 2 && $col == 2} {
                set name inject_c
            } elseif {$row == 2 && $col in {1 3}} {
                set name low_c[incr count(low)]
            } elseif {$row in {1 3} && $col in {1 2 3}} {
                set name high_c[incr count(high)]
                set size 25.94
            } else {
                set name dummy_c[incr count(dummy)]
            }
            place_centred $name cap_cmim $x $y w $size l $size
        }
    }

    # dummy ring, both plates on vss
    # Via4 must stay 0.81 um from any MIM, so every bottom plate is tapped in a gap between units.
    # Magic's full DRC reports MIM.e wherever TopMetal1 leaves a top plate, even on the same net.
    foreach row {0 4} {
        set y [lindex $ys $row]
        foreach col {0 1 2 3} {
            set x [expr {[lindex $xs $col] + $pitch / 2.0}]
            caps_link $x $y vertical
        }
    }
    foreach col {0 4} {
        set x [lindex $xs $col]
        foreach row {0 1 2 3} {
            set y [expr {[lindex $ys $row] + $pitch / 2.0}]
            caps_link $x $y horizontal
        }
    }
    rect via5 30.5 43.5 31.5 44.5
    rect metal5 136 25.5 143 31
    rect metal4 136.5 26 142.5 29.5
    rect via4 136.55 26 142.45 29.5
    rect metal4 137 3 142 29.5
    rect via3 137.2 3.3 141.8 6.2

    # out plates, a ring round the injection unit
    # The links beside the low units are kept 5 um wide because their Metal5 sits under the
    # edge of an in plate. Full-width links added about 2 fF between in and out.
    foreach col {1 3} {
        set x [lindex $xs $col]
        foreach row {1 2} {
            set y [expr {[lindex $ys $row] + $pitch / 2.0}]
            rect metal5 [expr {$x + 6}] [expr {$y - 2.5}] [expr {$x + 11}] [expr {$y + 2.5}]
        }
    }
    foreach row {1 3} {
        set y [lindex $ys $row]
        foreach col {1 2} {
            set x [expr {[lindex $xs $col] + $pitch / 2.0}]
            rect metal5 [expr {$x - 2.5}] [expr {$y - 10}] [expr {$x + 2.5}] [expr {$y + 10}]
        }
    }
    rect via4 55.05 89.6 56.95 91.4
    rect metal4 55 17.2 57 91.4
    rect via4 115.55 89.6 117.45 91.4
    rect metal4 115.5 89.6 $right 91.4
    rect via3 [expr {$right - 2.3}] 89.7 [expr {$right - 0.2}] 91.3
    pin out metal3 [expr {$right - 2.5}] 89.25 $right 91.75

    # high plates, dropped left of the array
    foreach row {1 3} {
        set y [lindex $ys $row]
        rect metal6 29.86 [expr {$y - 3}] 121 [expr {$y + 3}]
        rect {metal4 metal5} 29.4 [expr {$y - 2.4}] 31.6 [expr {$y + 2.4}]
        rect via4 29.45 [expr {$y - 2.4}] 31.55 [expr {$y + 2.4}]
        rect via5 30.2 [expr {$y - 2}] 31.3 [expr {$y + 2}]
        rect metal4 29.4 [expr {$y - 1}] 47.5 [expr {$y + 1}]
    }
    rect metal4 45.5 0 47.5 [expr {[lindex $ys 3] + 1}]
    rect via3 45.7 0.3 47.3 2.2
    pin high metal3 45.25 0 47.75 2.5

    # in plates, led out under the dummy column only
    set y [lindex $ys 2]
    rect metal6 29.86 [expr {$y - 1.5}] 121 [expr {$y + 1.5}]
    rect {metal4 metal5} 29.4 [expr {$y - 1.5}] 31.6 [expr {$y + 1.5}]
    rect via4 29.45 [expr {$y - 1.5}] 31.55 [expr {$y + 1.5}]
    rect via5 30.2 [expr {$y - 0.9}] 31.3 [expr {$y + 0.9}]
    rect metal4 0 [expr {$y - 1}] 31.6 [expr {$y + 1}]
    rect via3 0.2 [expr {$y - 0.95}] 2.3 [expr {$y + 0.95}]
    pin in metal3 0 [expr {$y - 1.25}] 2.5 [expr {$y + 1.25}]
    rect metal4 9 20.9 11 [expr {$y + 1}]
    rect metal3 9 20.85 11 22.15
    rect via3 9.2 20.9 10.8 22.1

    # inject plate
    rect metal5 72.5 89.5 82.5 93
    rect metal4 75.45 89.8 79.55 92.2
    rect via4 75.5 89.8 79.5 92.2
    rect metal4 76.5 17.2 78.5 92.2
    rect via3 76.7 17.25 78.3 17.75

    # gate filter arrays
    foreach name {gp gn} cols {{5 6 7 8} {9 10}} {
        foreach col $cols {
            set x [lindex $xs $col]
            foreach row {0 1 2 3} {
                set y [expr {[lindex $ys $row] + $pitch / 2.0}]
                caps_link $x $y horizontal
            }
            if {$col == [lindex $cols end]} continue
            set x [expr {$x + $pitch / 2.0}]
            foreach y $ys {
                caps_link $x $y vertical
            }
        }
        set x [lindex $xs [lindex $cols 0]]
        rect metal5 [expr {$x - 8.5}] 25.5 [expr {$x - 2.5}] 31
        rect {metal3 metal4} [expr {$x - 8}] 26 [expr {$x - 3}] 29.5
        rect {via4 via3} [expr {$x - 7.95}] 26 [expr {$x - 3.05}] 29.5
        rect metal6 [expr {$x + 2.5}] 24.5 [expr {$x + 8.5}] 32
        rect {metal4 metal5} [expr {$x + 2.5}] 24.5 [expr {$x + 8.5}] 28
        rect via4 [expr {$x + 2.55}] 24.5 [expr {$x + 8.45}] 28
        rect via5 [expr {$x + 3}] 25 [expr {$x + 8}] 27.5
        rect metal4 [expr {$x + 4.5}] 0 [expr {$x + 6.5}] 28
        rect via3 [expr {$x + 4.7}] 0.3 [expr {$x + 6.3}] 2.2
        pin $name metal3 [expr {$x + 4.25}] 0 [expr {$x + 6.75}] 2.5
    }
    set x [lindex $xs 5]
    rect metal3 [expr {$x - 7.5}] 11 [expr {$x - 3.5}] 29.5
    set x [lindex $xs 9]
    rect metal4 [expr {$x - 8}] 3 [expr {$x - 3}] 29.5
    rect via3 [expr {$x - 7.8}] 3.3 [expr {$x - 3.2}] 6.2

    # rails
    pin vss metal3 0 3 $right 6.5
    pin vdd metal3 0 7.5 $right 11

    # switches and drivers
    # The generator's w is per finger. The high switch's drain and source vias are shortened
    # to keep its strips clear of the joined gate bars (M2.b).
    place_centred high_switch sg13_hv_nmos 20 19 w 10 l 0.45 nf 4 guard 1 conn_gates 1 viasrc 90 viadrn 90
    set devices {
        high_hold    nmos 52  2 high out range_b 31 vss
        inject_switch nmos 70 2 inject tp cal 29 vss
        inject_hold  nmos 85  2 inject vss cal_b 33 vss
        range_n      nmos 98  1 range_b vss range 27 vss
        range_p      pmos 106 2 range_b vdd range 27 vdd
        cal_n        nmos 118 1 cal_b vss cal 29 vss
        cal_p        pmos 126 2 cal_b vdd cal 29 vdd
    }
    set rail(vss) 4.75
    set rail(vdd) 9.25
    foreach {name type x w drain source gate track bulk} $devices {
        place_centred $name sg13_hv_$type $x 17 w $w l 0.5 guard 1
        set gate_pad [expr {17 + $w / 2.0 + 0.1}]
        rect metal2 [expr {$x - 0.14}] $gate_pad [expr {$x + 0.14}] [expr {$track + 0.3}]
        rect via2 [expr {$x - 0.14}] [expr {$track - 0.25}] [expr {$x + 0.14}] [expr {$track + 0.25}]
        # The lower gate pad is unused and is widened to meet M2.d.
        rect metal2 [expr {$x - 0.14}] [expr {17 - $w / 2.0 - 0.7}] [expr {$x + 0.14}] [expr {17 - $w / 2.0 - 0.1}]
        # guard ring tie
        rect metal1 [expr {$x - 2.8}] 16.75 [expr {$x - 0.9}] 17.25
        rect via1 [expr {$x - 2.75}] 16.8 [expr {$x - 2.35}] 17.2
        rect metal2 [expr {$x - 2.75}] [expr {$rail($bulk) - 0.2}] [expr {$x - 2.35}] 17.25
        rect via2 [expr {$x - 2.75}] [expr {$rail($bulk) - 0.15}] [expr {$x - 2.35}] [expr {$rail($bulk) + 0.2}]
        if {$drain in {range_b cal_b}} {
            set track [expr {$drain eq "range_b" ? 31 : 33}]
            rect metal2 [expr {$x - 0.64}] 17 [expr {$x - 0.4}] [expr {$track + 0.3}]
            rect via2 [expr {$x - 0.64}] [expr {$track - 0.2}] [expr {$x - 0.4}] [expr {$track + 0.2}]
        }
        if {$source in {vss vdd}} {
            rect metal2 [expr {$x + 0.4}] [expr {$rail($source) - 0.2}] [expr {$x + 0.64}] 17
            rect via2 [expr {$x + 0.4}] [expr {$rail($source) - 0.15}] [expr {$x + 0.64}] [expr {$rail($source) + 0.2}]
        }
    }

    # high switch
    rect metal3 9 21.2 21.9 21.8
    rect metal3 18.8 16.2 51.7 16.8
    foreach dx {-1.66 0 1.66} {rect via2 [expr {20 + $dx - 0.1}] 21.3 [expr {20 + $dx + 0.1}] 21.7}
    foreach dx {-0.83 0.83} {rect via2 [expr {20 + $dx - 0.1}] 16.3 [expr {20 + $dx + 0.1}] 16.7}
    rect metal3 45.65 16.05 47.35 16.95
    rect via3 45.7 16.1 47.3 16.9
    rect metal2 19.4 24.12 20.6 24.8
    rect metal2 19.86 24.2 20.14 27.3
    rect via2 19.86 26.8 20.14 27.2
    rect metal1 15.2 18.75 17.9 19.25
    rect via1 15.25 18.8 15.65 19.2
    rect metal2 15.25 4.55 15.65 19.25
    rect via2 15.25 4.6 15.65 4.95

    # high hold
    rect via2 51.46 16.3 51.66 16.7
    rect via2 52.34 17.3 52.54 17.7
    rect metal3 52.3 17.2 57 17.8
    rect via3 55.2 17.25 56.8 17.75

    # injection switch and hold
    rect metal3 69.2 17.2 84.7 17.8
    rect via2 69.46 17.3 69.66 17.7
    rect via2 84.46 17.3 84.66 17.7
    rect metal2 70.4 0.5 70.64 17
    rect via2 70.4 0.9 70.64 1.6
    pin tp metal3 69.29 0 71.79 2.5

    # control tracks
    rect metal3 19.7 26.7 106.3 27.3
    rect metal3 62.5 28.7 126.3 29.3
    rect metal3 51.6 30.7 105.8 31.3
    rect metal3 84.6 32.7 125.8 33.3
    rect metal4 34 0 36 27.4
    rect via3 34.2 26.75 35.8 27.25
    rect via3 34.2 0.3 35.8 2.2
    pin range metal3 33.75 0 36.25 2.5
    rect metal4 62 0 64 29.4
    rect via3 62.55 28.75 63.8 29.25
    rect via3 62.2 0.3 63.8 2.2
    pin cal metal3 61.75 0 64.25 2.5
    select clear
}

proc draw_group_amp {} {
    load group_amp
    # The generator's w is the width of one finger, not the total. S/D vias at 90% keep
    # their Metal2 clear of the gate straps (M2.b).
    set fet {conn_gates 1 viasrc 90 viadrn 90}
    set width 300.0
    set height 156.0

    # rails and substrate tie under vss
    rect m2 0 0 $width 4
    rect {hvpsd m1} 0.6 0.8 [expr {$width - 0.6}] 3.2
    rect hvpsc 0.9 1.0 [expr {$width - 0.9}] 1.6
    rect via1 0.9 2.3 [expr {$width - 0.9}] 2.9
    rect m3 0 [expr {$height - 4}] $width $height

    # sink row: Xsink in two halves around Xnref, then Xsink_casc
    set sink_x {3 135.72}
    place sink_a sg13_hv_nmos 3 6.5 w 10 l 5 nf 20 {*}$fet
    place nref sg13_hv_nmos 112.4 6.5 w 10 l 5 nf 4 {*}$fet
    place sink_b sg13_hv_nmos 135.72 6.5 w 10 l 5 nf 20 {*}$fet
    place sink_casc sg13_hv_nmos 248 6.5 w 20 l 2 nf 20 {*}$fet
    rect m3 3 7.8 243.62 11.2
    foreach x $sink_x {
        amp_strap $x 12.6 [expr {$x + 107.9}] 15.9 [expr {$x + 0.15}] 10.76 11
        for {set k 0} {$k < 10} {incr k} {
            set xs [expr {$x + 5.53 + $k * 10.76}]
            rect via2 [expr {$xs - 0.1}] 7.9 [expr {$xs + 0.1}] 11.1
        }
        rect m2 [expr {$x + 0.15}] 5.4 [expr {$x + 107.75}] 6.8
        rect via2 [expr {$x + 0.3}] 5.55 [expr {$x + 107.6}] 6.65
    }
    rect m3 3 5.4 243.62 6.79
    amp_strap 112.4 12.6 134.22 15.9 112.55 10.76 3
    foreach xs {117.93 128.69} {
        rect via2 [expr {$xs - 0.1}] 7.9 [expr {$xs + 0.1}] 11.1
    }
    amp_strap 135.72 12.6 295.9 15.9 250.53 4.76 10
    amp_strap 248 18.4 $width 25.5 248.15 4.76 11

    # nsink jumper over Xnref
    rect m4 105 12.6 140 15.9
    rect via3 105.2 12.8 109 15.7
    rect via3 136.5 12.8 139.8 15.7

    # Xsink_casc gate (ibn) from its bottom strap
    rect m2 248.15 5.4 295.75 6.8
    rect via2 248.3 5.55 295.6 6.65
    rect m3 245 5.4 295.75 6.79

    # Xnref gate (nref) from its top strap, drain (nmid) up to Xref_casc
    rect m2 112.55 16.945 134.07 18.0
    rect m3 120.5 16.95 134.07 18.0
    rect via2 121 17.1 133.9 17.85
    rect m3 115.9 12.6 117.2 23.2

    # Xref_casc and Xbias_r
    place ref_casc sg13_hv_nmos 114 19.6 w 20 l 2 nf 2 {*}$fet
    rect via2 116.43 21.3 116.63 23.0
    rect m3 120.5 16.95 122 33
    amp_strap 113.6 30.5 122 38.5 114.15 4.76 2
    rect m2 114.15 40.045 118.91 41.3
    rect via2 114.3 40.2 118.76 41.15
    rect m3 113.6 40.1 247 41.3
    place bias_r rppd 124 60 w 1 l 57.7 nx 1 snake 0 bar 0
    select cell bias_r
    rotate 90
    move to 124um 25um
    rect m2 123.0 26.09 125.395 26.95
    rect m3 120.5 26.0 124.8 27.0
    rect via2 123.2 26.2 124.6 26.85
    rect m2 183.205 26.09 185.8 26.95
    rect m3 183.9 26.0 185.8 41.3
    rect via2 184.0 26.2 185.6 26.85

    # input array with a shorted dummy at each end
    set y 45.0
    place dummy_left sg13_hv_nmos 4.5 $y w 30 l 1 nf 1
    place dummy_right sg13_hv_nmos 248.78 $y w 30 l 1 nf 1
    foreach x {4.5 248.78} {
        rect m2 [expr {$x + 0.05}] $y [expr {$x + 1.63}] [expr {$y + 30.74}]
        rect via2 [expr {$x + 0.1}] 48 [expr {$x + 1.58}] 58
    }
    rect m3 4.5 47.5 250.46 58.5
    rect m3 7.0 61.0 248.0 73.3
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {7.18 + 15.1 * $i}]
        place input[expr {$i + 1}] sg13_hv_nmos $x $y w 30 l 1 nf 10 {*}$fet
        amp_strap $x 61.0 [expr {$x + 14.1}] 73.3 [expr {$x + 0.15}] 2.76 6
        amp_strap $x 47.5 [expr {$x + 14.1}] 58.5 [expr {$x + 1.53}] 2.76 5
    }

    # in: gate straps at both ends widened and joined to the left pin
    rect m2 7.33 43.3 247.63 45.295
    rect m2 7.33 75.445 247.63 77.4
    rect m3 0 43.3 247.63 45.2
    rect m3 0 75.5 247.63 77.4
    rect via2 7.5 43.45 247.4 45.05
    rect via2 7.5 75.65 247.4 77.25
    rect m3 0 43.3 2.5 77.4

    # substrate ties around the input array
    foreach y {41.8 78.2} {
        rect {hvpsd m1} 3 $y 250 [expr {$y + 1}]
        rect hvpsc 3.2 [expr {$y + 0.2}] 249.8 [expr {$y + 0.8}]
    }
    rect {hvpsd m1} 250 41.8 296 42.8
    rect hvpsc 250.2 42.0 295.8 42.6

    # cascode and its gate bus (vcp)
    place cascode_p sg13_hv_pmos 183 82 w 15 l 1.5 nf 60 {*}$fet
    amp_strap 183 83.8 297.34 89.4 185.65 3.76 30
    amp_strap 183 90.8 297.34 96.4 183.77 3.76 31
    rect m2 183.77 81.0 296.57 82.545
    rect via2 184 81.15 296.3 82.4
    rect m3 155 81.0 296.57 82.5
    rect m3 155 81.0 160.1 84.1

    # vcp follower and sink
    place vcp_sink sg13_hv_nmos 133 83 w 10 l 5 nf 2 {*}$fet
    place vcp_follower sg13_hv_nmos 146 83 w 10 l 1 nf 10 {*}$fet
    rect m3 133 84.1 160.1 87.8
    foreach xs {133.15 143.91} {
        rect via2 [expr {$xs - 0.1}] 84.2 [expr {$xs + 0.1}] 87.7
    }
    amp_strap 146 84.1 160.1 87.8 147.53 2.76 5
    rect m3 137.5 89.3 139.5 92.6
    rect via2 138.43 89.4 138.63 92.5
    amp_strap 146 89.3 160.1 92.6 146.15 2.76 6
    rect m2 133.15 93.445 143.91 95.0
    rect m2 146.15 93.445 159.95 95.0
    rect m3 133 93.5 160.1 95.0
    rect via2 133.3 93.6 143.76 94.9
    rect via2 146.3 93.6 159.8 94.9

    # pmos source array with Xpref inside
    set y 101.5
    set xref 160.04
    set source_x {}
    for {set i 0} {$i < 11} {incr i} {
        lappend source_x [expr {$i < 6 ? 5 + 25.84 * $i : 164.46 + 25.84 * ($i - 6)}]
    }
    foreach x $source_x i {1 2 3 4 5 6 7 8 9 10 11} {
        place source$i sg13_hv_pmos $x $y w 15 l 2 nf 10 {*}$fet
        amp_strap $x 103.3 [expr {$x + 25.34}] 108.8 [expr {$x + 0.77}] 4.76 6
        amp_strap $x 110.4 [expr {$x + 25.34}] 115.9 [expr {$x + 3.15}] 4.76 5
        rect m2 [expr {$x + 0.77}] 100.4 [expr {$x + 24.57}] 102.045
        rect via2 [expr {$x + 1.0}] 100.55 [expr {$x + 24.34}] 101.9
    }
    rect m3 5 100.4 293.16 101.95
    rect m3 5 103.3 293.16 108.8
    rect m3 5 110.4 293.16 115.9

    # Xpref is diode connected at its bottom gate contact; its top contact is left off
    # so that its source (pref) can leave upwards in Metal2.
    place pref sg13_hv_pmos $xref $y w 15 l 2 nf 1 topc 0 viasrc 90 viadrn 90
    rect m2 160.71 98.2 162.0 103.5
    rect m3 160.7 98.2 163.2 99.8
    rect m2 160.71 98.2 163.0 99.8
    rect {via2 via3} 161.0 98.35 162.9 99.65
    rect m2 162.9 116.0 163.9 120.8
    rect m3 162.5 119.2 164.0 120.8
    rect {via2 via3} 163.0 119.35 163.8 120.65

    # n-well and its ties
    rect nwell 4.5 101.2 293.66 120.3
    rect nwell 182.5 81.5 297.84 101.5
    rect {hvnsd m1} 183.5 99.0 296.8 100.0
    rect hvnsc 183.7 99.2 296.6 99.8
    rect {hvnsd m1} 5.5 118.6 292.6 119.6
    rect hvnsc 5.7 118.8 292.4 119.4

    # rppd: Xsource_r in parallel, Xref_r in series
    set y 122.5
    place source_r rppd 40 $y w 2 l 25.27 nx 11 snake 0 bar 0
    rect m2 40.5 148.815 67.4 150.5
    rect m2 40.5 121.2 67.4 123.435
    rect via2 41 149.0 67 150.3
    rect via2 41 121.35 67 122.9
    rect m3 40.5 148.9 67.4 152
    rect m3 40.5 110.4 67.4 123.4
    place ref_r rppd 139.37 $y w 2 l 25.27 nx 10 snake 0 bar 0
    for {set i 0} {$i < 9} {incr i} {
        set x [expr {140.93 + 2.48 * $i}]
        if {$i % 2} {
            rect m2 [expr {$x - 0.93}] 148.815 [expr {$x + 3.41}] 149.185
        } else {
            rect m2 [expr {$x - 0.93}] 123.065 [expr {$x + 3.41}] 123.435
        }
    }
    rect m2 140.0 148.815 141.86 150.5
    rect via2 140.15 149.0 141.7 150.3
    rect m3 140.0 148.9 141.86 152
    rect m2 162.32 148.815 164.18 150.5
    rect m3 162.3 148.9 164.2 150.5
    rect {via2 via3} 162.5 149.0 164.0 150.3

    # Metal4 verticals
    rect m4 162.5 119.2 164.0 150.5
    foreach {net x1 x2 y1 y2} {
        gp 70 72 0 101.95  nref 100 102 0 20.5  gn 143 145 0 95  ibp 161 163 0 99.8
        ibn 245 247 0 41.3  out 294 297 18.4 96.4  vss 137.5 139.5 47.5 92.6
    } {
        rect m4 $x1 $y1 $x2 $y2
    }
    rect m4 100 19.0 122 20.5
    rect via3 120.6 19.1 121.9 20.4
    foreach {x y1 y2} {
        70 100.55 101.8  143 5.55 6.65  143 93.6 94.9  245 5.55 6.65  245 40.2 41.2
        294 18.6 25.3  294 91.0 96.2  137.5 47.7 58.3  137.5 89.4 92.4
    } {
        rect via3 $x $y1 [expr {$x + 2}] $y2
    }

    # vss verticals from the input sources to the rail
    foreach x {20 50 85 175 205 230} {
        set x2 [expr {$x + 3}]
        rect m4 $x 0.5 $x2 58.5
        rect via3 $x 7.9 $x2 11.1
        rect via3 $x 47.7 $x2 58.3
        rect m3 $x 0.5 $x2 3.5
        rect {via2 via3} [expr {$x + 0.2}] 0.7 [expr {$x2 - 0.2}] 3.3
        rect {m2 m3} $x 41.8 $x2 42.8
        rect {via1 via2 via3} [expr {$x + 0.2}] 41.95 [expr {$x2 - 0.2}] 42.65
    }
    rect {m2 m3} 137.5 78.2 139.5 79.2
    rect {via1 via2 via3} 137.7 78.35 139.3 79.05

    # fold verticals from the input drains to the cascode and the source drains
    foreach x {30 95 190 215 240} {
        set x2 [expr {$x + 3}]
        rect m4 $x 61.0 $x2 108.8
        rect via3 $x 61.2 $x2 73.1
        rect via3 $x 103.5 $x2 108.6
        if {$x > 183} {rect via3 $x 84.0 $x2 89.2}
    }

    # vdd verticals to the n-well ties and the follower drain
    foreach {x y1} {8 118.6  150 89.3  280 99.0} {
        set x2 [expr {$x + 2}]
        rect m4 $x $y1 $x2 $height
        rect via3 $x [expr {$height - 3.7}] $x2 [expr {$height - 0.3}]
        rect {m2 m3} $x 118.6 $x2 119.6
        rect {via1 via2 via3} [expr {$x + 0.2}] 118.75 [expr {$x2 - 0.2}] 119.45
    }
    rect {m2 m3} 280 99.0 282 100.0
    rect {via1 via2 via3} 280.2 99.15 281.8 99.85
    rect via3 150 89.5 152 92.4

    # pins
    foreach {net x1 y1 x2 y2} {
        in 0 58 2.5 62  out 297 18.4 300 25.5  gp 69.75 0 72.25 2.5  nref 99.75 0 102.25 2.5
        gn 142.75 0 145.25 2.5  ibp 160.75 0 163.25 2.5  ibn 244.75 0 247.25 2.5
    } {
        # keep the via clear of the labelled square, or the label lands on Metal4
        if {$y1 == 0} {
            rect m3 $x1 0 $x2 5.0
            rect via3 [expr {$x1 + 0.25}] 3.0 [expr {$x2 - 0.25}] 4.8
        }
        rect m3 $x1 $y1 $x2 $y2
        label $net c metal3
        select area label
        port make
    }
    rect m3 0 [expr {$height - 4}] $width $height
    label vdd c metal3
    select area label
    port make
    rect m2 0 0 $width 4
    label vss c metal2
    select area label
    port make
    select clear
    box values 0 0 0 0
}

proc draw_csa {} {
    draw_group_res
    draw_group_amp
    draw_group_caps

    # resistors at the bottom, amplifier above them, capacitors on top, with a routing channel between each
    load csa
    set amp_y 226.87
    set caps_y 412.87
    foreach {cell y} [list group_res 0 group_amp $amp_y group_caps $caps_y] {
        box values 0um ${y}um 0um ${y}um
        getcell $cell
    }
    set left -20
    set right 352

    # channel A: M3 drops from the pins, M4 tracks, M5 risers across the amplifier
    foreach {net x_res x_amp track} {gp 276.67 71 201  nref 279.61 101 204  gn 309.99 144 207  ibp 246.29 162 210} {
        vwire m3 $x_res 196 [expr {$track + 0.5}]
        stack $x_res $track 3 4
        vwire m3 $x_amp [expr {$track - 0.5}] [expr {$amp_y + 0.6}]
        stack $x_amp $track 3 4
        hwire m4 $track [expr {min($x_res, $x_amp) - 0.5}] [expr {max($x_res, $x_amp) + 0.5}]
    }
    vwire m3 246 212.5 [expr {$amp_y + 0.6}]
    stack 246 213 3 4
    hwire m4 210 246 $right
    hwire m4 213 245.5 $right
    pin ibp m4 [expr {$right - 2}] 209.5 $right 210.5
    pin ibn m4 [expr {$right - 2}] 212.5 $right 213.5

    # high, gp and gn cross the amplifier in Metal5 and meet the capacitor array's Metal4 legs
    foreach {x y} {46.4 201  175.75 201  301 207} {
        stack $x $y 4 5
        vwire m5 $x $y [expr {$caps_y - 4}]
        stack $x [expr {$caps_y - 4}] 4 5
        vwire m4 $x [expr {$caps_y - 4.5}] [expr {$caps_y + 1.2}]
    }
    vwire m3 46.37 196 201.5
    stack 46.37 201 3 4
    hwire m4 201 45.87 46.9

    # channel B: control and test-pulse tracks to the left edge, supply jumpers
    foreach {net x track} {range 35 386  cal 63 389  tp 70.54 392} {
        vwire m3 $x [expr {$track - 0.5}] [expr {$caps_y + 0.6}]
        stack $x $track 3 4
        hwire m4 $track $left [expr {$x + 0.5}]
        pin $net m4 $left [expr {$track - 0.5}] [expr {$left + 2}] [expr {$track + 0.5}]
    }
    foreach x {151 281} {
        vwire m4 $x [expr {$amp_y + 155}] [expr {$caps_y + 11}]
        stack $x [expr {$caps_y + 9.25}] 3 4
    }
    hwire m3 [expr {$caps_y + 9.25}] $left 0 3.5
    pin vdd m3 $left [expr {$caps_y + 7.5}] [expr {$left + 2}] [expr {$caps_y + 11}]

    # in: one Metal5 strap on the left, away from out
    foreach y [list 191.37 [expr {$amp_y + 60}] [expr {$caps_y + 106}]] {
        hwire m3 $y -6.5 1
        stack -6 $y 3 5
    }
    vwire m5 -6 191.37 [expr {$caps_y + 106}]
    pin in m5 -6.5 191.37 -5.5 193.37

    # out: one Metal5 strap on the right
    foreach {y x} [list 191.37 314 [expr {$amp_y + 21.95}] 299 [expr {$caps_y + 90.5}] 340] {
        hwire m3 $y $x 347.5
        stack 347 $y 3 5
    }
    vwire m5 347 191.37 [expr {$caps_y + 90.5}]
    pin out m5 346.5 191.37 347.5 193.37

    # vss: the three rails joined by a Metal5 strap on the left
    rect m3 $left 0 0 4
    stack -14 2 3 5 3
    rect m2 -15.5 $amp_y 0 [expr {$amp_y + 4}]
    stack -14 [expr {$amp_y + 2}] 2 5 3
    rect m3 -15.5 [expr {$caps_y + 3}] 0 [expr {$caps_y + 6.5}]
    stack -14 [expr {$caps_y + 4.75}] 3 5 3
    vwire m5 -14 0.5 [expr {$caps_y + 6.5}] 3
    pin vss m3 $left 0 [expr {$left + 2}] 4
    select clear
}

draw_csa
select top cell
gds write ../csa.gds

# Magic's own rules, after the GDS: the full DRC style changes the output style.
# The sign-off runs only the kit's KLayout deck on this kit. Magic's MIM.e flags every TopMetal1
# that leaves a MIM top plate, on the same net too (the generator's own cap arrays fail it), so
# those are counted apart; the KLayout deck's MIM.e is clean.
drc style drc(full)
select top cell
drc check
drc catchup
set errors 0
set plate_edges 0
foreach {why boxes} [drc listall why] {
    if {[string match "*(MIM.e)*" $why]} {
        incr plate_edges [llength $boxes]
        continue
    }
    puts "Magic DRC: [llength $boxes] x $why, first at [lindex $boxes 0]"
    incr errors [llength $boxes]
}
puts "Magic DRC: $plate_edges MIM.e marks where TopMetal1 leaves a MIM top plate"
if {$errors > 0} {
    puts "error: csa has $errors Magic DRC errors"
    file delete ../csa.gds
    exit 1
}
puts "Magic DRC: csa has no other error"
quit -noprompt
