# lusca_core layout

# Paint a rectangle, each coordinate an expression in the caller's variables
proc rect {layer x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {
        set $name [uplevel 1 [list expr [set $name]]]
    }
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a rectangle in quadrant coordinates (origin, x sign, y sign)
proc qrect {transform layer x1 y1 x2 y2} {
    lassign $transform qx qy sx sy
    rect $layer [expr {$qx + $sx * $x1}] [expr {$qy + $sy * $y1}] \
        [expr {$qx + $sx * $x2}] [expr {$qy + $sy * $y2}]
}

# Paint a square cut of 0.4 um at a centre
proc cut {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Drop a via1 box with its metal1 and metal2 pads
proc via_box {x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {
        set $name [uplevel 1 [list expr [set $name]]]
    }
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.07}] [expr {$x2 + 0.05}] [expr {$y2 + 0.07}]
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.07}] [expr {$x2 + 0.05}] [expr {$y2 + 0.07}]
    rect via1 $x1 $y1 $x2 $y2
}

# Drop a via1 at a centre onto a metal2 bus
proc via1 {x y} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.26}] [expr {$x + 0.23}] [expr {$y + 0.26}]
    cut via1 $x $y
}

# Draw a tap ring with its contacts clear of the corners
proc ring {x1 y1 x2 y2 width diff cont} {
    set inset [expr {($width - 0.17) / 2.0}]
    rect $diff $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $diff $x1 [expr {$y2 - $width}] $x2 $y2
    rect $diff $x1 $y1 [expr {$x1 + $width}] $y2
    rect $diff [expr {$x2 - $width}] $y1 $x2 $y2
    set l1 [expr {$x1 + $inset}]
    set b1 [expr {$y1 + $inset}]
    set r1 [expr {$x2 - $inset}]
    set t1 [expr {$y2 - $inset}]
    rect locali $l1 $b1 $r1 [expr {$b1 + 0.17}]
    rect locali $l1 [expr {$t1 - 0.17}] $r1 $t1
    rect locali $l1 $b1 [expr {$l1 + 0.17}] $t1
    rect locali [expr {$r1 - 0.17}] $b1 $r1 $t1
    set clear 0.45
    rect $cont [expr {$l1 + $clear}] $b1 [expr {$r1 - $clear}] [expr {$b1 + 0.17}]
    rect $cont [expr {$l1 + $clear}] [expr {$t1 - 0.17}] [expr {$r1 - $clear}] $t1
    rect $cont $l1 [expr {$b1 + $clear}] [expr {$l1 + 0.17}] [expr {$t1 - $clear}]
    rect $cont [expr {$r1 - 0.17}] [expr {$b1 + $clear}] $r1 [expr {$t1 - $clear}]
}

# Place a generated device by its origin
# The generator aligns the lower-left corner of the new cell with the box, so each
# style passes the offset of that corner from the device origin.
proc place {device name x y llx lly args} {
    set p [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $args {dict set p $key $value}
    set corner [list [format %.3fum [expr {$x + $llx}]] [format %.3fum [expr {$y + $lly}]]]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$p
}

# Place a single-finger NMOS by its gate centre, gate contact up, or down when flipped
proc place_gate {device name w l cx cy flip} {
    set llx [expr {-($l / 2.0 + 0.29)}]
    set lly [expr {$flip ? -($w / 2.0 + 0.44) : -($w / 2.0 + 0.13)}]
    place $device $name $cx $cy $llx $lly w $w l $l nf 1 guard 0 topc 1 botc 0
    if {$flip} {
        select cell $name
        upsidedown
        select clear
    }
}

# Label a port on a rectangle and remember it for the level above
proc pin {cell net layer x1 y1 x2 y2 {number ""}} {
    foreach name {x1 y1 x2 y2} {
        set $name [uplevel 1 [list expr [set $name]]]
    }
    set ::pins($cell,$net) [list $layer $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make {*}$number
}

proc lusca_core_loop {} {
    # Open the cell
    cellname create lusca_core_loop
    load lusca_core_loop
    box 0um 0um 0um 0um

    # Set the row centre, row axis and deep n-well centre
    # The deep n-well's own n-well ends 6.3 um above the row's diffusion, clear of the
    # well-proximity reach that the kit's models leave out.
    set xc 25.8
    set yr 5.5
    set yc [expr {$yr + 14.1}]
    set top [expr {$yc + 9.09}]

    # Place the substrate row, D M1 M3 M5 M5 M3 M1 D
    set row {
        XDUMMY_LEFT -19.63 1 VSS
        XM1_1 -15.45 5 D1
        XM3_1 -9.27 5 D3
        XM5_1 -3.09 5 Y
        XM5_2 3.09 5 Y
        XM3_2 9.27 5 D3
        XM1_2 15.45 5 D1
        XDUMMY_RIGHT 19.63 1 VSS
    }
    foreach {name offset length net} $row {
        place_gate nfet_01v8_lvt $name 2.5 $length [expr {$xc + $offset}] $yr 0
    }

    # Ring the row with substrate taps
    ring [expr {$xc - 20.93}] [expr {$yr - 1.76}] [expr {$xc + 20.93}] [expr {$yr + 2.12}] \
        0.17 psubdiff psubdiffcont

    # Tie the row dummies to the ring
    rect locali {$xc-20.93} {$yr-1.76} {$xc-18.87} {$yr+1.64}
    rect locali {$xc+18.87} {$yr-1.76} {$xc+20.93} {$yr+1.64}

    # Drop every row source onto the strap and bring the drains down to their buses
    # Each source also keeps a stub to the tap ring, which ties the body.
    set tracks {D1 -4.7 D3 -4.0 Y -3.3}
    foreach {name offset length net} $row {
        if {$net eq "VSS"} continue
        set cx [expr {$xc + $offset}]
        set side [expr {$offset < 0 ? 1 : -1}]
        set source [expr {$cx - $side * 2.645}]
        set drain [expr {$cx + $side * 2.645}]
        rect locali {$source-0.085} {$yr-1.76} {$source+0.085} {$yr-1.25}
        rect metal1 {$source-0.115} {$yr-2.2} {$source+0.115} {$yr-1.25}
        via_box {$source-0.13} {$yr-2.13} {$source+0.13} {$yr-1.87}
        set ty [expr {$yr + [dict get $tracks $net]}]
        rect metal1 {$drain-0.115} {$ty} {$drain+0.115} {$yr-1.25}
        via_box {$drain-0.13} {$ty+0.07} {$drain+0.13} {$ty+0.33}
    }

    # Run the source strap under the row
    rect metal2 {$xc-21.6} {$yr-2.5} {$xc+21.6} {$yr-1.5}

    # Tie both strap ends to VSS through the metal3 return
    rect metal3 {0} {$yr-2.5} {$xc+21.6} {$yr-1.5}
    cut via2 [expr {$xc - 21.2}] [expr {$yr - 2.0}]
    cut via2 [expr {$xc + 21.2}] [expr {$yr - 2.0}]

    # Join the M3 and M5 gates into the X bar
    rect metal1 {$xc-11.75} {$yr+1.41} {$xc+11.75} {$yr+1.64}
    rect metal1 {$xc-1.2} {$yr+1.41} {$xc-0.8} {$yr+1.81}
    via_box {$xc-1.13} {$yr+1.48} {$xc-0.87} {$yr+1.74}

    # Raise the M1 gates to the B line
    foreach offset {-15.45 15.45} {
        rect metal1 {$xc+$offset-0.2} {$yr+1.41} {$xc+$offset+0.2} {$yr+3.5}
    }

    # Place the natives beside the row
    # Each ring sits 0.38 um from the diffusion, because Magic regrows the thick-oxide
    # marker from the diffusion and bridges only gaps under 0.69 um into one marker.
    set x1 [expr {$xc - 23.36}]
    set xn [expr {$xc + 24.5}]
    set yn [expr {$yr + 0.3}]
    place_gate nfet_05v0_nvt XN1 4 0.9 $x1 $yn 0
    place_gate nfet_05v0_nvt XN3 4 0.9 [expr {$xn - 1.14}] $yn 0
    place_gate nfet_05v0_nvt XN5 4 0.9 [expr {$xn + 1.14}] $yn 0
    ring [expr {$x1 - 1.41}] [expr {$yn - 2.67}] [expr {$x1 + 1.41}] [expr {$yn + 3.11}] \
        0.29 mvpsubdiff mvpsubdiffcont
    ring [expr {$xn - 2.55}] [expr {$yn - 2.67}] [expr {$xn + 2.55}] [expr {$yn + 3.11}] \
        0.29 mvpsubdiff mvpsubdiffcont

    # Bridge the native rings to the row ring
    rect locali {$x1+1.2} {$yr-1.0} {$xc-20.8} {$yr-0.6}
    rect locali {$xc+20.8} {$yr-1.0} {$xn-2.3} {$yr-0.6}

    # Wire XN1 as the B diode on D1
    set ty [expr {$yr + [dict get $tracks D1]}]
    rect metal1 {$x1+0.43} {$yn+1.9} {$x1+0.71} {$yn+2.39}
    rect metal1 {$x1-0.2} {$yn+2.16} {$x1+0.2} {$yr+3.5}
    rect metal1 {$x1-0.71} {$ty} {$x1-0.48} {$yn-2.0}
    via_box {$x1-0.725} {$ty+0.07} {$x1-0.465} {$ty+0.33}

    # Wire XN3 as the X diode on D3 and XN5 from Y to SUM
    set x3 [expr {$xn - 1.14}]
    set x5 [expr {$xn + 1.14}]
    rect metal1 {$x3-0.43} {$yn+2.16} {$x5+0.43} {$yn+2.39}
    rect metal1 {$x3+0.43} {$yn+1.9} {$x3+0.71} {$yn+2.39}
    rect metal1 {$xn-0.2} {$yn+2.16} {$xn+0.2} {$yn+2.56}
    via_box {$xn-0.13} {$yr+2.5} {$xn+0.13} {$yr+2.76}
    foreach {x net} [list $x3 D3 $x5 Y] {
        set ty [expr {$yr + [dict get $tracks $net]}]
        rect metal1 {$x-0.71} {$ty} {$x-0.48} {$yn-2.0}
        via_box {$x-0.725} {$ty+0.07} {$x-0.465} {$ty+0.33}
    }
    rect metal1 {$x5+0.48} {$yr-4.9} {$x5+0.71} {$yn-2.0}
    rect metal1 {$x5+0.48} {$yr-4.9} {$xc+28.0} {$yr-4.5}

    # Run the D1, D3 and Y buses under the strap
    foreach {net x1bus x2bus} [list D1 [expr {$x1 - 0.8}] [expr {$xc + 12.95}] \
                                   D3 [expr {$xc - 6.9}] [expr {$x3 - 0.4}] \
                                   Y [expr {$xc - 0.7}] [expr {$x5 - 0.4}]] {
        set ty [expr {$yr + [dict get $tracks $net]}]
        rect metal2 $x1bus $ty $x2bus [expr {$ty + 0.4}]
    }

    # Run the B line and the X line above the row
    rect metal1 {$x1-0.2} {$yr+3.1} {$xc+15.65} {$yr+3.5}
    rect metal2 {0} {$yr+2.35} {$xn+0.2} {$yr+2.85}
    rect metal2 {$xc-1.4} {$yr+1.41} {$xc-0.6} {$yc+0.3}

    # Draw the deep n-well, its n-well ring and the four p-wells
    rect nwell {$xc-13.39} {$yc-6.51} {$xc+13.39} {$yc+6.51}
    foreach {sx sy} {-1 -1 1 -1 -1 1 1 1} {
        set ax [expr {$xc + $sx * 0.6}]
        set bx [expr {$xc + $sx * 11.96}]
        set ay [expr {$yc + $sy * 0.6}]
        set by [expr {$yc + $sy * 5.08}]
        box [format %.3fum [expr {min($ax, $bx)}]] [format %.3fum [expr {min($ay, $by)}]] \
            [format %.3fum [expr {max($ax, $bx)}]] [format %.3fum [expr {max($ay, $by)}]]
        erase nwell
    }
    rect dnwell {$xc-12.99} {$yc-6.11} {$xc+12.99} {$yc+6.11}
    ring [expr {$xc - 12.79}] [expr {$yc - 5.91}] [expr {$xc + 12.79}] [expr {$yc + 5.91}] \
        0.17 nsubdiff nsubdiffcont

    # Place M2a M4a over M4b M2b, each with end dummies and its own tap ring
    # The dummies are 1 um long to keep the M4 p-wells, whose junction loads X, small.
    set quadrants [list \
        XM2_1 [expr {$xc - 6.28}] [expr {$yc + 3.02}] 1 -1 \
        XM4_1 [expr {$xc + 6.28}] [expr {$yc + 3.02}] -1 -1 \
        XM4_2 [expr {$xc - 6.28}] [expr {$yc - 3.02}] 1 1 \
        XM2_2 [expr {$xc + 6.28}] [expr {$yc - 3.02}] -1 1]
    foreach {name qx qy sx sy} $quadrants {
        set flip [expr {$sy < 0}]
        set transform [list $qx $qy $sx $sy]
        place_gate nfet_01v8_lvt $name 2.5 5 $qx $qy $flip
        place_gate nfet_01v8_lvt ${name}_DUMMY_INNER 2.5 1 [expr {$qx + $sx * 4.08}] $qy $flip
        place_gate nfet_01v8_lvt ${name}_DUMMY_OUTER 2.5 1 [expr {$qx - $sx * 4.08}] $qy $flip
        set ax [expr {$qx - 5.38}]
        set ay [expr {$sy > 0 ? $qy - 1.76 : $qy - 2.12}]
        ring $ax $ay [expr {$ax + 10.76}] [expr {$ay + 3.88}] 0.17 psubdiff psubdiffcont

        # Tie source and dummies to the tap ring
        foreach layer {locali metal1} {
            qrect $transform $layer 2.53 -1.25 5.48 1.25
            qrect $transform $layer 3.32 -1.25 4.84 1.64
        }
        qrect $transform locali -5.38 -1.25 -3.32 1.64

        # Bring the gate to the A bus
        qrect $transform metal1 -0.3 1.41 0.3 3.22

        # Bring the drain out past the n-well ring
        set drain [expr {$qx - $sx * 2.645}]
        if {$sy > 0} {
            rect metal1 {$drain-0.115} {$yc-6.11} {$drain+0.115} {$qy-1.25}
        } elseif {$sx > 0} {
            rect metal1 {$drain-0.115} {$qy+1.25} {$drain+0.115} {$yc+7.29}
        } else {
            rect metal1 {$drain-0.115} {$qy+1.25} {$drain+0.115} {$yc+6.65}
        }
    }

    # Run the A bus between the p-well rows
    rect metal1 {$xc-6.58} {$yc-0.2} {$xc+14.4} {$yc+0.2}

    # Land X on both M4 wells
    via_box {$xc-1.13} {$yc-3.62} {$xc-0.87} {$yc-2.22}
    rect metal2 {$xc-1.4} {$yc-0.3} {$xc+1.4} {$yc+0.3}
    rect metal2 {$xc+0.6} {$yc-0.3} {$xc+1.4} {$yc+3.82}
    via_box {$xc+0.87} {$yc+2.22} {$xc+1.13} {$yc+3.62}

    # Land B on both M2 wells from the B line
    foreach {x y1 y2} [list [expr {$xc + 2.0}] [expr {$yc - 4.02}] [expr {$yc - 2.62}] \
                           [expr {$xc - 2.0}] [expr {$yc + 2.62}] [expr {$yc + 4.02}]] {
        rect metal2 {$x-0.2} {$yr+3.1} {$x+0.2} {$y2+0.07}
        via_box {$x-0.13} {$yr+3.17} {$x+0.13} {$yr+3.43}
        via_box {$x-0.13} {$y1} {$x+0.13} {$y2}
    }

    # Route SUM from M4b round the left side to the top track
    rect metal1 {$xc-14.4} {$yc-6.11} {$xc-8.81} {$yc-5.71}
    rect metal1 {$xc-14.4} {$yc-6.11} {$xc-14.0} {$yc+8.09}
    rect metal1 {$xc-14.4} {$yc+7.69} {$xc+28.0} {$yc+8.09}
    rect metal1 {$xc+27.6} {$yr-4.9} {$xc+28.0} {$yc+8.09}

    # Hop the M4a drain over the D2 track
    rect metal1 {$xc+8.745} {$yc+6.25} {$xc+9.105} {$yc+6.65}
    via_box {$xc+8.795} {$yc+6.32} {$xc+9.055} {$yc+6.58}
    rect metal2 {$xc+8.745} {$yc+6.25} {$xc+9.105} {$yc+8.09}
    via_box {$xc+8.795} {$yc+7.76} {$xc+9.055} {$yc+8.02}

    # Route D2 from M2a over the top and down the right side to M2b
    rect metal1 {$xc-9.04} {$yc+6.89} {$xc+15.6} {$yc+7.29}
    via_box {$xc+15.27} {$yc+6.96} {$xc+15.53} {$yc+7.22}
    rect metal2 {$xc+15.2} {$yc-6.11} {$xc+15.6} {$yc+7.29}
    rect metal1 {$xc+8.81} {$yc-6.11} {$xc+15.6} {$yc-5.71}
    via_box {$xc+15.27} {$yc-6.04} {$xc+15.53} {$yc-5.78}

    # Place XN2 and XN6 in one thick-oxide ring right of the deep n-well
    set xg [expr {$xc + 21.0}]
    set yg $yc
    set x2 [expr {$xg - 1.14}]
    set x6 [expr {$xg + 1.14}]
    place_gate nfet_03v3_nvt XN2 2 0.9 $x2 $yg 0
    place_gate nfet_03v3_nvt XN6 2 0.9 $x6 $yg 0
    ring [expr {$xg - 2.55}] [expr {$yg - 1.67}] [expr {$xg + 2.55}] [expr {$yg + 2.11}] \
        0.29 mvpsubdiff mvpsubdiffcont

    # Tie that ring down to the XN3 and XN5 ring
    rect locali {$xc+22.8} {$yr+3.2} {$xc+23.2} {$yg-1.5}

    # Wire XN6 as the G2 diode on SUM and XN2 from D2 to A
    rect metal1 {$x2-0.43} {$yg+1.16} {$x6+0.43} {$yg+1.39}
    rect metal1 {$x6-0.71} {$yg+0.9} {$x6-0.43} {$yg+1.39}
    rect metal1 {$xg-0.2} {$yg+1.16} {$xg+0.2} {$yg+1.56}
    via_box {$xg-0.13} {$yg+1.23} {$xg+0.13} {$yg+1.49}
    rect metal1 {$x2-0.71} {$yg-1.9} {$x2-0.48} {$yg-1.0}
    via_box {$x2-0.725} {$yg-1.83} {$x2-0.465} {$yg-1.57}
    rect metal2 {$xc+15.2} {$yg-1.9} {$x2-0.415} {$yg-1.5}
    rect metal1 {$x2+0.48} {$yg-2.6} {$x2+0.71} {$yg-1.0}
    rect metal1 {$xc+14.0} {$yg-2.6} {$x2+0.71} {$yg-2.2}
    rect metal1 {$x6+0.48} {$yg-2.6} {$x6+0.71} {$yg-1.0}
    rect metal1 {$x6+0.48} {$yg-2.6} {$xc+28.0} {$yg-2.2}

    # Take A up from XN2 and the A bus
    rect metal2 {$xc+14.0} {$yg-2.6} {$xc+14.4} {$top}
    via_box {$xc+14.07} {$yg-2.53} {$xc+14.33} {$yg-2.27}
    via_box {$xc+14.07} {$yc-0.13} {$xc+14.33} {$yc+0.13}

    # Tie the n-well ring to VDD
    rect viali {$xc-4.3} {$yc+5.74} {$xc-3.7} {$yc+5.91}
    rect metal1 {$xc-4.5} {$yc+5.64} {$xc-3.5} {$yc+6.24}
    via_box {$xc-4.3} {$yc+5.89} {$xc-3.7} {$yc+6.15}

    # Tie the row ring to VSS beside the strap
    rect locali {$xc-21.2} {$yr-0.8} {$xc-20.76} {$yr-0.2}
    rect viali {$xc-21.12} {$yr-0.7} {$xc-20.84} {$yr-0.3}
    via_box {$xc-21.11} {$yr-0.63} {$xc-20.85} {$yr-0.37}
    rect metal2 {0} {$yr-0.7} {$xc-20.75} {$yr-0.3}
    rect metal2 {0} {$yr-0.9} {1.2} {$yr-0.1}
    rect metal3 {0} {$yr-2.5} {1.2} {$yr}
    cut via2 0.6 [expr {$yr - 0.5}]

    # Draw the pins
    via_box {$xc-12.63} {$yc+7.76} {$xc-12.37} {$yc+8.02}
    pin lusca_core_loop SUM metal2 {$xc-13.0} {$yc+7.69} {$xc-12.0} {$top}
    pin lusca_core_loop VDD metal2 {$xc-4.5} {$yc+5.64} {$xc-3.5} {$top}
    pin lusca_core_loop A metal2 {$xc+13.7} {$yc+8.29} {$xc+14.7} {$top}
    pin lusca_core_loop G2 metal2 {$xg-0.5} {$yg+1.16} {$xg+0.5} {$top}
    pin lusca_core_loop X metal2 {0} {$yr+2.1} {1.0} {$yr+3.1}
    pin lusca_core_loop VSS metal3 {0} {$yr-2.5} {1.2} {$yr}
    select clear
}

proc lusca_core_mirror {} {
    # Open the cell
    drc off
    cellname create lusca_core_mirror
    load lusca_core_mirror
    box 0um 0um 0um 0um

    # Set the floor plan
    # The n-tap columns after fingers 1, 4 and 7 keep every p-diff within 15 um of a tap.
    set pitch 5.94
    set x0 7.6
    set tapColumns {1 4 7}
    set shift 0.0
    for {set i 0} {$i < 10} {incr i} {
        lappend column [expr {$x0 + $i * $pitch + $shift}]
        if {$i in $tapColumns} {set shift [expr {$shift + 0.59}]}
    }
    set x1 [lindex $column 1]
    set x8 [lindex $column 8]
    set x9 [lindex $column 9]
    set yCascode 10.3
    set yLower 24.4
    set yUpper 40.4
    set track [dict create VDD 0.3 IBCL 1.4 S0L 2.5 SFL 3.6]
    foreach {name offset} {SK2R 3.34 SK1R 4.44 IBCR 5.54 NBR 6.64 VSS 7.74} {
        dict set track $name [expr {$x9 + $offset}]
    }
    set trackNet [dict create VDD VDD IBCL IBC S0L S0 SFL SF \
        SK2R SK2 SK1R SK1 IBCR IBC NBR NB]
    set upperBus [dict create S0 36.5 SF 38.5 SK1 40.5 SK2 42.5]
    set lowerBus [dict create VDD 18.4 S0 20.4 SF 22.4 SK1 24.4 SK2 26.4 NB 28.6]
    set cascodeBus [dict create VDD 6.2 S0 7.6 SF 9.0 SK1 10.4 SK2 11.8]
    set outputBus [dict create IBC 1.0 G2 1.0 SUM 2.2 A 3.4]

    # List the rows, end dummies included
    set upperRow {XDU_0 XP0_1 XPF_1 XPK1_1 XPK2_1 XPK2_2 XPK1_2 XPF_2 XP0_2 XDU_9}
    set lowerRow {XDL_0 XPK2_3 XPK1_3 XPF_3 XP0_3 XP0_4 XPF_4 XPK1_4 XPK2_4 XPB}
    set cascodeRow {XDC_0 XC0_1 XCF_1 XCK1_1 XCK2_1 XCK2_2 XCK1_2 XCF_2 XC0_2 XDC_9}
    set mirrorDrain [dict create XP0 S0 XPF SF XPK1 SK1 XPK2 SK2 XPB NB]
    set cascodeSource [dict create XC0 S0 XCF SF XCK1 SK1 XCK2 SK2]
    set cascodeDrain [dict create XC0 IBC XCF A XCK1 SUM XCK2 G2]

    # Place the mirror rows with their gates facing the IBC line between them
    set mirror {w 15 l 5 nf 1 guard 0}
    foreach name $upperRow x $column {
        place pfet_01v8 $name $x $yUpper -2.97 -7.82 {*}$mirror topc 0 botc 1
    }
    foreach name $lowerRow x $column {
        place pfet_01v8 $name $x $yLower -2.97 -7.99 {*}$mirror topc 1 botc 0
    }

    # Place the cascode row with its gates facing up
    foreach name $cascodeRow x $column {
        place pfet_01v8 $name $x $yCascode -0.97 -5.49 \
            w 10 l 1 nf 1 guard 0 topc 1 botc 0
    }

    # Place the bias devices
    set xBias [expr {$x9 + 11.0}]
    set yNB 9.5
    set yNS 11.4
    set xPD [expr {$xBias + 6.0}]
    set yPD 13.5
    place nfet_01v8 XNB $xBias $yNB -2.29 -0.785 w 1 l 4 nf 1 guard 0 topc 1 botc 0
    place nfet_01v8 XNS $xBias $yNS -2.29 -0.785 w 1 l 4 nf 1 guard 0 topc 0 botc 1
    place pfet_01v8 XPD $xPD $yPD -2.47 -0.99 w 1 l 4 nf 1 guard 0 topc 1 botc 0

    # Place the MIM units
    set xCapLeft [expr {$x9 + 12.145}]
    set xCapRight [expr {$xCapLeft + 17.61}]
    set yCapBottom 25.6
    set yCapTop 42.19
    set unit 0
    foreach y [list $yCapBottom $yCapTop] {
        foreach x [list $xCapLeft $xCapRight] {
            incr unit
            place cap_mim_m3_1 XCa_$unit $x $y -8.805 -8.075 w 15.75 l 15.75
        }
    }

    # Tie the mirror n-well and draw its tap under the VDD bar
    rect nwell [expr {$x0 - 2.97}] 4.81 [expr {$x9 + 2.97}] 49.25
    rect nsubdiff 5.0 48.5 [expr {$x9 + 2.54}] 49.0
    rect nsubdiffcont 5.12 48.58 [expr {$x9 + 2.42}] 48.92
    rect locali 5.04 48.5 [expr {$x9 + 2.5}] 49.0
    rect viali 5.12 48.58 [expr {$x9 + 2.42}] 48.92
    rect metal1 0.3 48.3 [expr {$x9 + 2.76}] 49.1

    # Draw the tap columns between the fingers
    foreach i $tapColumns {
        set x [lindex $column $i]
        rect nsubdiff [expr {$x + 3.06}] 5.0 [expr {$x + 3.47}] 48.6
        rect nsubdiffcont [expr {$x + 3.12}] 5.2 [expr {$x + 3.41}] 48.4
        rect locali [expr {$x + 3.09}] 5.12 [expr {$x + 3.44}] 48.6
    }

    # Join the upper sources and dummies to the VDD bar
    foreach name $upperRow x $column {
        rect metal1 [expr {$x - 2.76}] 48.0 [expr {$x - 2.53}] 48.4
        if {[string match XD* $name]} {
            rect metal1 [expr {$x + 2.53}] 48.0 [expr {$x + 2.76}] 48.4
        }
    }

    # Draw the IBC line between the mirror rows
    rect metal1 [expr {$x1 - 2.48}] 31.925 [expr {$x8 + 2.48}] 32.875
    rect metal1 [expr {$x8 + 2.48}] 31.925 [expr {$x9 + 2.48}] 32.155

    # Short the mirror dummies to their sources
    rect metal1 [expr {$x0 - 2.76}] 31.4 [expr {$x0 + 2.76}] 33.4
    rect metal1 [expr {$x9 - 2.76}] 32.645 [expr {$x9 + 2.76}] 33.4

    # Connect the mirror drains and lower sources to their buses
    set vias {}
    foreach name $upperRow x $column {
        if {[string match XD* $name]} continue
        set net [dict get $mirrorDrain [lindex [split $name _] 0]]
        dict lappend vias upper,$net [expr {$x + 2.645}]
    }
    foreach name $lowerRow x $column {
        if {[string match XD* $name]} {
            dict lappend vias lower,VDD [expr {$x + 2.645}]
        } else {
            set net [dict get $mirrorDrain [lindex [split $name _] 0]]
            dict lappend vias lower,$net [expr {$x + 2.645}]
        }
        dict lappend vias lower,VDD [expr {$x - 2.645}]
    }

    # Short the cascode dummies and connect the cascode sources
    foreach x [list $x0 $x9] {
        rect metal1 [expr {$x - 0.76}] 14.9 [expr {$x + 0.76}] 15.555
        dict lappend vias cascode,VDD [expr {$x - 0.645}] [expr {$x + 0.645}]
    }
    foreach name $cascodeRow x $column {
        if {[string match XD* $name]} continue
        set net [dict get $cascodeSource [lindex [split $name _] 0]]
        dict lappend vias cascode,$net [expr {$x - 0.645}]
    }

    # Bring each cascode drain down to its output bus
    foreach name $cascodeRow x $column {
        if {[string match XD* $name]} continue
        set net [dict get $cascodeDrain [lindex [split $name _] 0]]
        set y [dict get $outputBus $net]
        rect metal1 [expr {$x + 0.53}] [expr {$y - 0.3}] [expr {$x + 0.76}] 5.2
        via1 [expr {$x + 0.645}] $y
        dict lappend vias output,$net [expr {$x + 0.645}]
    }

    # Draw the vertical tracks beside the arrays
    set reach [dict create \
        VDD {0.5 49.1} IBCL {0.7 32.9} S0L {7.3 36.8} SFL {8.7 38.8} \
        SK2R {11.5 42.8} SK1R {10.1 40.8} IBCR {0.7 32.9} NBR {10.2 28.9}]
    dict for {name span} $reach {
        set x [dict get $track $name]
        rect metal1 $x [lindex $span 0] [expr {$x + 0.6}] [lindex $span 1]
    }

    # Tie each bus to its track
    foreach {row buses} [list upper $upperBus lower $lowerBus cascode $cascodeBus] {
        dict for {net y} $buses {
            dict for {name trackName} $trackNet {
                if {$trackName ne $net || $name eq "IBCL" || $name eq "IBCR"} continue
                dict lappend vias $row,$net [expr {[dict get $track $name] + 0.3}]
            }
        }
    }
    dict lappend vias output,IBC [expr {[dict get $track IBCL] + 0.3}] \
        [expr {[dict get $track IBCR] + 0.3}]

    # Reach XPD's source from the cascode VDD bus
    dict lappend vias cascode,VDD [expr {$xPD - 2.145}]

    # Draw every bus and its vias
    dict for {key xs} $vias {
        lassign [split $key ,] row net
        switch $row {
            upper {set y [dict get $upperBus $net]}
            lower {set y [dict get $lowerBus $net]}
            cascode {set y [dict get $cascodeBus $net]}
            output {set y [dict get $outputBus $net]}
        }
        set xs [lsort -real $xs]
        if {$row eq "output" && $net eq "IBC"} {
            # Split IBC into one short escape per XC0 drain to keep it away from SUM.
            set pairs [list [lrange $xs 0 1] [lrange $xs 2 3]]
        } elseif {$row eq "output"} {
            set pairs [list [list [lindex $xs 0] [lindex $xs end]]]
        } else {
            # Run every bus over the gates across all ten columns, so each finger of a
            # row sees the same metal2 over its gate.
            set pairs [list [list [expr {min([lindex $xs 0], $x0 - 2.67)}] \
                                  [expr {max([lindex $xs end], $x9 + 2.67)}]]]
        }
        foreach pair $pairs {
            rect metal2 [expr {[lindex $pair 0] - 0.3}] [expr {$y - 0.3}] \
                [expr {[lindex $pair 1] + 0.3}] [expr {$y + 0.3}]
        }
        foreach x $xs {
            if {$row ne "output"} {via1 $x $y}
        }
    }
    via1 [expr {[dict get $track IBCL] + 0.3}] [dict get $outputBus IBC]
    via1 [expr {[dict get $track IBCR] + 0.3}] [dict get $outputBus IBC]

    # Carry IBC from the line to both tracks and the left edge
    rect metal2 0.0 31.9 [expr {$x1 - 1.7}] 32.9
    via1 [expr {$x1 - 2.2}] 32.4
    via1 [expr {[dict get $track IBCL] + 0.3}] 32.4
    rect metal2 [expr {$x8 + 1.1}] 31.9 [expr {[dict get $track IBCR] + 0.6}] 32.9
    via1 [expr {$x8 + 1.6}] 32.4
    via1 [expr {[dict get $track IBCR] + 0.3}] 32.4

    # Draw the PC line over the cascodes and jump to the bias devices
    rect metal1 [expr {$x1 - 0.48}] 15.325 [expr {$x8 + 0.48}] 15.855
    rect metal2 [expr {$x8 - 0.3}] 15.29 [expr {$xPD + 0.35}] 15.89
    via1 $x8 15.59
    rect metal1 [expr {$xBias + 2.03}] [expr {$yNS + 0.6}] [expr {$xBias + 2.26}] 15.6
    via1 [expr {$xBias + 2.145}] 15.59
    rect metal1 [expr {$xPD + 1.5}] [expr {$yPD + 0.1}] [expr {$xPD + 2.26}] [expr {$yPD + 0.755}]
    rect metal1 [expr {$xPD - 0.25}] [expr {$yPD + 0.6}] [expr {$xPD + 0.25}] 15.6
    via1 $xPD 15.59

    # Tie XPD's own well and extend its source to the VDD bus
    rect nwell [expr {$xPD - 2.8}] 10.9 [expr {$xPD + 2.8}] 14.4
    rect nsubdiff [expr {$xPD - 1.6}] 11.2 [expr {$xPD + 1.8}] 11.7
    rect nsubdiffcont [expr {$xPD - 1.48}] 11.28 [expr {$xPD + 1.68}] 11.62
    rect locali [expr {$xPD - 1.56}] 11.2 [expr {$xPD + 1.76}] 11.7
    rect viali [expr {$xPD - 1.48}] 11.28 [expr {$xPD + 1.68}] 11.62
    rect metal1 [expr {$xPD - 2.26}] 11.2 [expr {$xPD + 1.8}] 11.7
    rect metal1 [expr {$xPD - 2.26}] 5.9 [expr {$xPD - 2.03}] [expr {$yPD - 0.6}]

    # Join the NMOS gates into NB and diode-connect XNB
    rect metal1 [expr {$xBias - 1.98}] [expr {$yNB + 0.505}] [expr {$xBias + 1.98}] [expr {$yNS - 0.505}]
    rect metal1 [expr {$xBias + 1.7}] [expr {$yNB + 0.2}] [expr {$xBias + 2.26}] [expr {$yNB + 0.735}]
    rect metal2 [dict get $track NBR] 10.15 [expr {$xBias - 1.3}] 10.75
    via1 [expr {[dict get $track NBR] + 0.3}] 10.45
    via1 [expr {$xBias - 1.6}] 10.45

    # Tap the substrate to VSS beside the NMOS pair
    set xv [dict get $track VSS]
    rect psubdiff [expr {$xv + 0.05}] 8.4 [expr {$xv + 0.55}] 12.6
    rect psubdiffcont [expr {$xv + 0.13}] 8.52 [expr {$xv + 0.47}] 12.48
    rect locali [expr {$xv + 0.05}] 8.44 [expr {$xv + 0.55}] 12.56
    rect viali [expr {$xv + 0.13}] 8.52 [expr {$xv + 0.47}] 12.48
    rect metal1 $xv 0.5 [expr {$xv + 0.6}] 17.1
    rect metal1 $xv [expr {$yNB - 0.3}] [expr {$xBias - 2.03}] [expr {$yNB + 0.2}]
    rect metal1 $xv [expr {$yNS - 0.2}] [expr {$xBias - 2.03}] [expr {$yNS + 0.3}]

    # Join the MIM bottom plates and tie them to VSS
    set xCapEdge [expr {$xCapLeft - 8.805}]
    rect metal3 $xCapEdge [expr {$yCapBottom - 8.075}] \
        [expr {$xCapRight + 8.805}] [expr {$yCapTop + 8.075}]
    rect metal3 $xCapEdge 16.3 [expr {$xCapEdge + 1.2}] 17.6
    rect metal2 [expr {$xCapEdge + 0.2}] 16.3 [expr {$xv + 0.6}] 17.1
    rect via2 [expr {$xCapEdge + 0.4}] 16.5 [expr {$xCapEdge + 0.8}] 16.9
    via1 [expr {$xv + 0.3}] 16.7

    # Join the MIM top plates below the array
    # The A landing stays 1.2 um below the bottom plate, as capm.2b requires.
    set xa [expr {$xCapRight - 7.3}]
    foreach x [list $xCapLeft $xCapRight] {
        rect metal4 [expr {$x - 8.3}] [expr {$yCapBottom + 7.5}] [expr {$x + 6.8}] [expr {$yCapTop - 7.5}]
    }
    rect metal4 [expr {$xCapLeft - 8.4}] 15.1 [expr {$xCapLeft - 6.4}] 18.2
    rect metal4 [expr {$xCapRight - 8.1}] 15.1 [expr {$xCapRight - 6.1}] 18.2
    rect metal4 [expr {$xCapLeft - 8.4}] 15.1 [expr {$xa + 2.1}] 16.1

    # Bring A from the output bus up to the top plates
    rect metal2 [expr {[lindex $column 7] + 0.345}] 3.1 [expr {$xa + 0.5}] 3.7
    rect metal1 [expr {$xa - 0.3}] 3.1 [expr {$xa + 0.3}] 15.9
    via1 $xa 3.4
    via1 $xa 15.6
    rect metal2 [expr {$xa - 0.4}] 15.2 [expr {$xa + 1.0}] 16.0
    rect via2 [expr {$xa + 0.5}] 15.4 [expr {$xa + 0.9}] 15.8
    rect metal3 [expr {$xa + 0.3}] 15.1 [expr {$xa + 1.9}] 16.1
    rect via3 [expr {$xa + 1.4}] 15.4 [expr {$xa + 1.8}] 15.8

    # Tie the VDD bar, the lower source bus and the cascode bus to VDD at both ends
    # Both ends of each bus sit on a metal3 column, so the drops along the rows are
    # symmetric and the common-centroid order cancels them.
    set xVddRight [expr {$x9 + 1.1}]
    foreach x [list [expr {[dict get $track VDD] + 0.3}] $xVddRight] {
        rect metal3 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 49.1
        via1 $x 48.7
        rect metal2 [expr {$x - 0.3}] 48.3 [expr {$x + 0.3}] 49.1
        foreach y [list 48.7 [dict get $lowerBus VDD] [dict get $cascodeBus VDD]] {
            cut via2 $x $y
        }
    }
    rect metal3 0.1 0.0 [expr {$xVddRight + 0.5}] 1.0

    # Draw the pin stubs and the VDD and VSS drops
    via1 [expr {[dict get $track VDD] + 0.3}] 0.9
    cut via2 [expr {[dict get $track VDD] + 0.3}] 0.5
    via1 [expr {$xv + 0.3}] 0.9
    set xSum [expr {[lindex $column 3] + 0.845}]
    set xG2 [expr {([lindex $column 4] + [lindex $column 5]) / 2.0 + 0.645}]
    pin lusca_core_mirror VDD metal2 0.1 0.0 1.1 1.4
    pin lusca_core_mirror SUM metal2 [expr {$xSum - 0.5}] 0.0 [expr {$xSum + 0.5}] 2.5
    pin lusca_core_mirror G2 metal2 [expr {$xG2 - 0.5}] 0.0 [expr {$xG2 + 0.5}] 1.3
    pin lusca_core_mirror VSS metal2 [expr {$xv - 0.2}] 0.0 [expr {$xv + 0.8}] 1.4
    pin lusca_core_mirror A metal2 [expr {$xa - 0.5}] 0.0 [expr {$xa + 0.5}] 3.7
    pin lusca_core_mirror IBC metal2 0.0 31.9 1.0 32.9

    select clear
    box 0um 0um 0um 0um
}

# Return a sub-cell pin's rectangle moved by a placement offset
proc placed_pin {cell net dx dy} {
    lassign $::pins($cell,$net) layer x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Join a pin's top edge to another pin's bottom edge over a metal3 track at y
proc join_pins {lower upper y} {
    lassign $lower ax1 ay1 ax2 ay2
    lassign $upper bx1 by1 bx2 by2
    rect metal2 $ax1 $ay2 $ax2 [expr {$y + 0.4}]
    rect metal2 $bx1 [expr {$y - 0.4}] $bx2 $by1
    rect metal3 [expr {min($ax1, $bx1)}] [expr {$y - 0.4}] [expr {max($ax2, $bx2)}] [expr {$y + 0.4}]
    cut via2 [expr {($ax1 + $ax2) / 2.0}] $y
    cut via2 [expr {($bx1 + $bx2) / 2.0}] $y
}

proc lusca_core_top {} {
    # Open the cell
    cellname create lusca_core
    load lusca_core
    box 0um 0um 0um 0um

    # Place the loop below and the mirror above
    # The gap keeps the mirror's n-well 13 um from the deep n-well, and the channel
    # between the cells carries three metal3 tracks.
    # The loop's upper pins all end on its top edge, where the channel starts.
    set loopX 20.0
    set channel [lindex $::pins(lusca_core_loop,VDD) 4]
    set mirrorY [expr {$channel + 5.6}]
    box ${loopX}um 0um ${loopX}um 0um
    getcell lusca_core_loop child 0 0
    box 0um ${mirrorY}um 0um ${mirrorY}um
    getcell lusca_core_mirror child 0 0
    foreach net {VDD VSS SUM A G2 X} {
        set loop($net) [placed_pin lusca_core_loop $net $loopX 0]
    }
    foreach net {VDD VSS SUM A G2 IBC} {
        set mirror($net) [placed_pin lusca_core_mirror $net 0 $mirrorY]
    }

    # Run VDD on the lowest track, SUM and A on the middle one and G2 on the top one
    set tracks [dict create VDD 1.0 SUM 2.6 A 2.6 G2 4.2]
    dict for {net offset} $tracks {
        join_pins $loop($net) $mirror($net) [expr {$channel + $offset}]
    }

    # Join VSS on metal4 over the channel
    lassign $loop(VSS) ax1 ay1 ax2 ay2
    lassign $mirror(VSS) bx1 by1 bx2 by2
    set ax [expr {($ax1 + $ax2) / 2.0}]
    set ay [expr {($ay1 + $ay2) / 2.0}]
    set bx [expr {($bx1 + $bx2) / 2.0}]
    set y [expr {$channel + [dict get $tracks G2]}]
    cut via3 $ax $ay
    rect metal4 [expr {$ax - 0.5}] [expr {$ay - 0.5}] [expr {$ax + 0.5}] [expr {$y + 0.4}]
    rect metal4 [expr {$ax - 0.5}] [expr {$y - 0.4}] [expr {$bx + 0.5}] [expr {$y + 0.4}]
    rect metal3 [expr {$bx - 0.5}] [expr {$y - 0.5}] [expr {$bx + 0.5}] [expr {$y + 0.5}]
    cut via3 $bx $y
    cut via2 $bx $y
    rect metal2 [expr {$bx - 0.5}] [expr {$y - 0.5}] [expr {$bx + 0.5}] $by1

    # Label the ports in the schematic's order
    set vdd [expr {$channel + [dict get $tracks VDD]}]
    set sum [expr {$channel + [dict get $tracks SUM]}]
    lassign $mirror(VDD) x1 y1 x2 y2
    pin lusca_core VDD metal3 $x1 [expr {$vdd - 0.4}] $x2 [expr {$vdd + 0.4}] 1
    pin lusca_core VSS metal4 [expr {$ax - 0.5}] [expr {$ay + 5.0}] [expr {$ax + 0.5}] [expr {$ay + 6.0}] 2
    pin lusca_core IBC metal2 {*}$mirror(IBC) 3
    pin lusca_core X metal2 {*}$loop(X) 4
    lassign $mirror(SUM) x1 y1 x2 y2
    pin lusca_core SUM metal3 [expr {$x2 + 0.6}] [expr {$sum - 0.4}] [expr {$x2 + 1.6}] [expr {$sum + 0.4}] 5
}

if {[catch {
    # Draw the parts and the top cell
    drc off
    lusca_core_loop
    lusca_core_mirror
    lusca_core_top

    # Write the layout
    load lusca_core
    gds write lusca_core.gds
} error]} {
    puts stderr "lusca_core.tcl: $error"
    exit 1
}
quit -noprompt
