# drawing helpers, sourced by the script of each drawn block

proc snap_um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap_um [expr {min($x1, $x2)}]]um [snap_um [expr {min($y1, $y2)}]]um \
        [snap_um [expr {max($x1, $x2)}]]um [snap_um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via1_at {x y} {
    set x [snap_um $x]
    set y [snap_um $y]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    set x [snap_um $x]
    set y [snap_um $y]
    paint_box metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    paint_box metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    paint_box via2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

proc tap_strip {tap contact x1 y1 x2 y2} {
    paint_box $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set xm [expr {($x1 + $x2) / 2.0}]
        paint_box $contact [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        paint_box locali [expr {$xm - 0.085}] [expr {$y1 + 0.04}] [expr {$xm + 0.085}] [expr {$y2 - 0.04}]
        paint_box mcon [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        paint_box metal1 [expr {$xm - 0.13}] [expr {$y1 + 0.06}] [expr {$xm + 0.13}] [expr {$y2 - 0.06}]
    } else {
        set ym [expr {($y1 + $y2) / 2.0}]
        paint_box $contact [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        paint_box locali [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
        paint_box mcon [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        paint_box metal1 [expr {$x1 + 0.06}] [expr {$ym - 0.13}] [expr {$x2 - 0.06}] [expr {$ym + 0.13}]
    }
}
