# ldo, the seven drawn blocks placed in one cell and routed by hand
# make layout runs it in build/layout after the blocks, where it writes ldo.gds and ldo.lef

source [file join [file dirname [info script]] draw.tcl]

# The kit's generators name their device cells alike in every block, with other contents, so
# a later block's cells must be renamed as they are read.
gds unique yes
set blocks {ldo_bias ldo_ea ldo_comp ldo_pass ldo_div ldo_trim ldo_en}
foreach block $blocks {
    gds read $block.gds
}

# outline
set width 226.89
set height 188.88

# lower left corner of each block and its turn: 0, 180, or v for upside down
set placement {
    ldo_trim {0 2.0 2.0}
    ldo_en {180 171.9 2.0}
    ldo_pass {0 204.86 29.0}
    ldo_bias {0 2.0 32.06}
    ldo_ea {0 72.83 32.06}
    ldo_comp {v 72.83 105.35}
    ldo_div {0 132.53 105.35}
}

foreach block $blocks {
    load $block
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set bounds $block [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

load ldo
units microns
drc off

foreach block $blocks {
    lassign [dict get $placement $block] turn x y
    box [snap_um $x]um [snap_um $y]um [snap_um $x]um [snap_um $y]um
    if {$turn eq "0"} {
        getcell $block
    } else {
        getcell $block $turn
    }
    select clear
}

# a point of a block in the cell's coordinates
proc at {block x y} {
    global placement bounds
    lassign [dict get $placement $block] turn left bottom
    lassign [dict get $bounds $block] x1 y1 x2 y2
    switch $turn {
        0 { return [list [expr {$left + $x - $x1}] [expr {$bottom + $y - $y1}]] }
        180 { return [list [expr {$left + $x2 - $x}] [expr {$bottom + $y2 - $y}]] }
        v { return [list [expr {$left + $x - $x1}] [expr {$bottom + $y2 - $y}]] }
    }
}

proc outline_of {block} {
    global placement bounds
    lassign [dict get $placement $block] turn left bottom
    lassign [dict get $bounds $block] x1 y1 x2 y2
    return [list $left $bottom [expr {$left + $x2 - $x1}] [expr {$bottom + $y2 - $y1}]]
}

# wires, centred on their line
proc hwire {layer y x1 x2 {w 0.5}} {
    paint_box $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    paint_box $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

# a path through points, each leg on its own line
proc path {layer points {w 0.5}} {
    set count [expr {[llength $points] / 2}]
    for {set i 1} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i - 2}] [expr {2 * $i + 1}]] x1 y1 x2 y2
        if {$y1 == $y2} {
            hwire $layer $y1 $x1 $x2 $w
        } else {
            vwire $layer $x1 $y1 $y2 $w
        }
    }
}

# Vias from one metal up to another at a point, with the smallest pads that the rules allow.
# A metal2 pad narrows to 0.28 um across a horizontal track where asked.
proc pad {layer x y half_x half_y} {
    paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc stack {x y from to {track 0}} {
    set x [snap_um $x]
    set y [snap_um $y]
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {
                pad metal1 $x $y 0.13 0.16
                pad metal2 $x $y 0.16 0.13
                pad via1 $x $y 0.13 0.13
            }
            2 {
                if {$track} {
                    pad metal2 $x $y 0.185 0.14
                } else {
                    pad metal2 $x $y 0.185 0.185
                }
                pad metal3 $x $y 0.25 0.25
                pad via2 $x $y 0.14 0.14
            }
            3 {
                pad metal3 $x $y 0.25 0.25
                pad metal4 $x $y 0.25 0.25
                pad via3 $x $y 0.16 0.16
            }
            4 {
                pad metal4 $x $y 0.59 0.59
                pad metal5 $x $y 1.0 1.0
                pad via4 $x $y 0.59 0.59
            }
        }
    }
}

# substrate of each block apart, so a block whose vss reaches the rest only through the
# substrate shows as an open
foreach block $blocks {
    paint_box isosub {*}[outline_of $block]
}

# guard ring on vss round the cell
set ring_w 0.5
set ring_in 0.2
tap_strip psubdiff psubdiffcont $ring_in $ring_in [expr {$width - $ring_in}] [expr {$ring_in + $ring_w}]
tap_strip psubdiff psubdiffcont $ring_in [expr {$height - $ring_in - $ring_w}] [expr {$width - $ring_in}] [expr {$height - $ring_in}]
tap_strip psubdiff psubdiffcont $ring_in $ring_in [expr {$ring_in + $ring_w}] [expr {$height - $ring_in}]
tap_strip psubdiff psubdiffcont [expr {$width - $ring_in - $ring_w}] $ring_in [expr {$width - $ring_in}] [expr {$height - $ring_in}]
set ring_y [expr {$ring_in + $ring_w / 2.0}]

# 10 mA path: vin on metal5 down to the switch's vin strap, the switch's drain strap into the pass
# device's drain strap, and the pass device's source strap up to vout on metal5
set vin_pin {172.0 0.0 226.89 7.0}
paint_box metal5 {*}$vin_pin
set en_left [lindex [outline_of ldo_en] 0]
lassign [at ldo_en 0.0 24.38] strap_x strap_y1
lassign [at ldo_en 35.43 19.38] switch_x strap_y2
paint_box metal4 [expr {$switch_x + 0.54}] [expr {$strap_y1 + 0.2}] [expr {$strap_x - 0.4}] [expr {$strap_y2 - 0.2}]
paint_box via3 [expr {$switch_x + 0.74}] [expr {$strap_y1 + 0.4}] [expr {$strap_x - 0.6}] [expr {$strap_y2 - 0.4}]
paint_box via4 [expr {$switch_x + 0.74}] [expr {$strap_y1 + 0.4}] [expr {$strap_x - 0.6}] [expr {$strap_y2 - 0.4}]

set drain_top [lindex [at ldo_en 0.0 0.4] 1]
lassign [at ldo_pass 0.0 0.0] pass_left pass_bottom
lassign [at ldo_pass 6.0 102.27] drain_strap_right pass_strap_top
paint_box metal3 $pass_left [expr {$drain_top - 0.5}] $drain_strap_right [expr {$pass_bottom + 0.5}]

lassign [at ldo_pass 14.03 0.0] vout_left vout_bottom
set vout_pin [list $vout_left 8.6 $width [expr {$pass_strap_top + 0.02}]]
paint_box metal5 {*}$vout_pin
paint_box metal4 [expr {$vout_left + 0.2}] [expr {$vout_bottom + 0.2}] [expr {$vout_left + 5.8}] [expr {$pass_strap_top - 0.2}]
paint_box via3 [expr {$vout_left + 0.4}] [expr {$vout_bottom + 0.4}] [expr {$vout_left + 5.6}] [expr {$pass_strap_top - 0.4}]
paint_box via4 [expr {$vout_left + 0.4}] [expr {$vout_bottom + 0.4}] [expr {$vout_left + 5.6}] [expr {$pass_strap_top - 0.4}]

# vss on metal5: the pin along the bottom edge, and a drop to each block
set vss_pin {0.0 0.0 168.4 4.0}
paint_box metal5 {*}$vss_pin

stack 40.0 $ring_y 1 4
vwire metal4 40.0 $ring_y 1.5
stack 40.0 1.5 4 5

lassign [at ldo_trim 53.26 1.48] x y
stack $x $y 1 5

lassign [at ldo_bias 63.26 3.06] x y
stack $x $y 1 5
vwire metal5 $x 2.0 $y 1.6

lassign [at ldo_ea 49.88 0.4] ea_vss_x ea_vss_y
set ea_vss_y [expr {$ea_vss_y + 1.5}]
stack $ea_vss_x $ea_vss_y 3 5
set vss_y 104.9
vwire metal5 $ea_vss_x 2.0 $vss_y 1.6
hwire metal5 $vss_y $ea_vss_x 212.26 1.8

lassign [at ldo_comp 55.17 49.5] x y
set y 104.6
paint_box metal2 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [lindex [at ldo_comp 55.17 49.9] 1]
stack $x $y 2 5

lassign [at ldo_div 6.33 0.84] x y
stack $x $y 2 5

set en_vss_x 186.0
lassign [at ldo_en 52.6 4.0] x y
stack $x $y 1 5
path metal5 [list $x $y $en_vss_x $y $en_vss_x $vss_y] 1.6

lassign [at ldo_pass 7.4 101.95] x y
stack $x $y 1 5
vwire metal5 $x $vss_y $y 1.6

# vin for the bias, the amplifier and the trim logic, from the west end of the switch's vin strap
set vin_y 5.0
set vin_x 10.12
hwire metal3 $vin_y $vin_x [expr {$en_left + 1.0}] 0.8
stack $vin_x $vin_y 3 4
lassign [at ldo_trim 8.0 8.3] x y
stack $vin_x $y 2 4 1
lassign [at ldo_bias 8.0 83.6] x y
stack $x $y 2 4
path metal4 [list $vin_x $vin_y $vin_x $y $x $y]
lassign [at ldo_ea 61.08 32.0] x y
stack $x $y 3 4
stack $x $vin_y 3 4
vwire metal4 $x $vin_y $y

# on and off, from the power-down control to the bias and the trim inverters. Both run west as
# metal3 over the trim, and each branch drops on metal4.
set on_y 17.0
set off_y 11.0
lassign [at ldo_en 47.69 13.0] on_x y
stack $on_x $y 2 4 1
stack $on_x $on_y 3 4
vwire metal4 $on_x $y $on_y
lassign [at ldo_bias 59.04 57.74] bias_on_x bias_on_y
paint_box metal2 [expr {$bias_on_x - 0.185}] [expr {$bias_on_y - 0.185}] [expr {$bias_on_x + 0.185}] [expr {$bias_on_y + 0.185}]
stack $bias_on_x $bias_on_y 2 4
stack $bias_on_x $on_y 3 4
vwire metal4 $bias_on_x $on_y $bias_on_y
lassign [at ldo_trim 16.88 4.6] trim_on_x trim_on_y
stack $trim_on_x $trim_on_y 2 4 1
stack $trim_on_x $on_y 3 4
vwire metal4 $trim_on_x $trim_on_y $on_y
hwire metal3 $on_y $trim_on_x $on_x

lassign [at ldo_en 43.89 6.4] off_x y
stack $off_x $y 2 4 1
stack $off_x $off_y 3 4
vwire metal4 $off_x $y $off_y
lassign [at ldo_bias 27.2 54.5] bias_off_x bias_off_y
stack $bias_off_x $bias_off_y 2 4
lassign [at ldo_trim 27.2 4.0] x trim_off_y
stack $bias_off_x $trim_off_y 2 4 1
stack $bias_off_x $off_y 3 4
vwire metal4 $bias_off_x $trim_off_y $bias_off_y
hwire metal3 $off_y $bias_off_x $off_x

# vg from the amplifier's output to the compensation, the pass gate and the vg pull-down
lassign [at ldo_ea 45.08 61.4] ea_vg_x ea_vg_y
stack $ea_vg_x $ea_vg_y 3 4
lassign [at ldo_comp 53.57 49.9] x y
set comp_vg_x [expr {$x + 0.2}]
set comp_vg_y 103.4
paint_box metal2 [expr {$comp_vg_x - 0.35}] [expr {$comp_vg_y - 0.35}] [expr {$comp_vg_x + 0.35}] $y
stack $comp_vg_x $comp_vg_y 2 4
set vg_y 96.0
set vg_jog_x1 196.5
set vg_jog_x2 201.3
set vg_top 134.3
path metal4 [list $comp_vg_x $comp_vg_y $comp_vg_x $vg_y $ea_vg_x $vg_y $ea_vg_x $ea_vg_y]
hwire metal4 $vg_y $comp_vg_x $vg_jog_x1
stack $vg_jog_x1 $vg_y 3 4
hwire metal3 $vg_y $vg_jog_x1 $vg_jog_x2
stack $vg_jog_x2 $vg_y 3 4
lassign [at ldo_pass 10.02 103.47] pass_vg_x y
paint_box metal2 [expr {$pass_vg_x - 0.4}] [expr {$y - 1.0}] [expr {$pass_vg_x + 0.4}] [expr {$vg_top + 0.4}]
stack $pass_vg_x $vg_top 2 4
path metal4 [list $vg_jog_x2 $vg_y $vg_jog_x2 $vg_top $pass_vg_x $vg_top]
lassign [at ldo_en 49.89 13.7] en_vg_x en_vg_y
stack $en_vg_x $en_vg_y 2 4 1
vwire metal4 $en_vg_x $en_vg_y $vg_y

# output discharge of the power-down control into vout
lassign [at ldo_en 51.89 14.4] x y
set discharge_y 9.8
stack $x $y 2 4 1
path metal4 [list $x $y $x $discharge_y 222.0 $discharge_y]
stack 222.0 $discharge_y 4 5

# n1 from the amplifier's first stage to the compensation, on metal3 below the compensation
lassign [at ldo_comp 24.53 49.9] comp_n1_x y
set n1_y 103.9
paint_box metal2 [expr {$comp_n1_x - 0.4}] [expr {$n1_y - 0.3}] [expr {$comp_n1_x + 0.4}] $y
stack $comp_n1_x $n1_y 2 3
lassign [at ldo_ea 53.08 69.44] ea_n1_x y
path metal3 [list $comp_n1_x $n1_y $ea_n1_x $n1_y $ea_n1_x [expr {$y - 0.3}]]

# fb from the trim selector up to the amplifier's inverting input
lassign [at ldo_ea 54.68 46.0] fb_x fb_top
lassign [at ldo_trim 112.64 20.3] trim_fb_x trim_fb_y
stack $fb_x $fb_top 3 4
stack $trim_fb_x $trim_fb_y 2 4 1
path metal4 [list $fb_x $fb_top $fb_x $trim_fb_y $trim_fb_x $trim_fb_y]

# vbp from the bias to the amplifier's tail source
lassign [at ldo_bias 64.79 56.10] x y
stack $x $y 1 4
lassign [at ldo_ea 59.48 41.17] ea_vbp_x ea_vbp_y
stack $ea_vbp_x $ea_vbp_y 3 4
path metal4 [list $x $y $ea_vbp_x $y $ea_vbp_x $ea_vbp_y]

# string ends of the divider to the trim selector, round the east side of the divider: up from the
# divider on metal2, east on metal3, down the gap on metal4, west over the trim on metal3 and down
# on metal4 to the end of the string
proc string_end {div_x lift down_x run_y trim_x trim_y} {
    lassign [at ldo_div $div_x 81.41] x y
    set top [expr {$y + $lift}]
    paint_box metal2 [expr {$x - 0.5}] [expr {$y - 1.0}] [expr {$x + 0.5}] [expr {$top + 0.25}]
    stack $x $top 2 3
    hwire metal3 $top $x $down_x
    stack $down_x $top 3 4
    lassign [at ldo_trim $trim_x $trim_y] end_x end_y
    stack $end_x $end_y 1 4
    vwire metal4 $down_x $top $run_y
    stack $down_x $run_y 3 4
    hwire metal3 $run_y $end_x $down_x
    stack $end_x $run_y 3 4
    vwire metal4 $end_x $end_y $run_y
}

string_end 16.64 1.2 198.0 28.4 57.36 5.53
string_end 20.09 0.3 199.2 27.5 161.28 3.93

# vref from its pin down the gap between the compensation and the divider
lassign [at ldo_ea 56.28 68.0] inp_x inp_y
set vref_x 131.28
stack $inp_x $inp_y 3 4
set vref_top [expr {$height - 1.0}]
path metal4 [list $inp_x $inp_y $vref_x $inp_y $vref_x $vref_top]
stack $vref_x $vref_top 2 4
set vref_pin [list [expr {$vref_x - 0.25}] [expr {$vref_top - 0.25}] [expr {$vref_x + 0.25}] $height]
paint_box metal2 {*}$vref_pin

# sns straight up from the divider to its pin
lassign [at ldo_div 8.73 81.41] x1 y1
lassign [at ldo_div 10.73 81.41] x2 y2
set sns_pin [list $x1 [expr {$y1 - 0.5}] $x2 $height]
paint_box metal2 {*}$sns_pin

# en from the power-down control to the bottom edge, in the gap west of it
lassign [at ldo_en 52.99 1.6] x y
set en_x [expr {$en_left - 1.6}]
path metal2 [list [expr {$x + 0.2}] $y $en_x $y $en_x 0.15] 0.3
set en_pin [list [expr {$en_x - 0.15}] 0.0 [expr {$en_x + 0.15}] 1.0]

# trim pins straight out to the west edge
set trim_pins {}
foreach bit {4 3 2 1 0} y {1.0 1.6 2.2 2.8 3.4} {
    lassign [at ldo_trim 0.24 $y] x y
    paint_box metal2 0.0 [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    dict set trim_pins trim$bit [list 0.0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]]
}

# ports in the order of the subcircuit, each labelled over its pin at the edge
set pins [dict create \
    vin [list metal5 {*}$vin_pin] \
    vss [list metal5 {*}$vss_pin] \
    vref [list metal2 {*}$vref_pin] \
    vout [list metal5 {*}$vout_pin] \
    sns [list metal2 {*}$sns_pin] \
    en [list metal2 {*}$en_pin]]
dict for {name pin} $trim_pins {
    dict set pins $name [list metal2 {*}$pin]
}
set kinds {vin {inout power} vss {inout ground} vref {input analog} vout {output power} sns {input analog}}
set number 0
foreach name {vin vss vref vout sns en trim4 trim3 trim2 trim1 trim0} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr number]
    if {[dict exists $kinds $name]} {
        lassign [dict get $kinds $name] class use
    } else {
        lassign {input signal} class use
    }
    port class $class
    port use $use
}

gds write ldo.gds
lef write ldo.lef -hide
quit -noprompt
