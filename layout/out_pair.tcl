# Run from the project root. Magic leaves EXTBlock out of the rppd cells, so
# layout/fix_gds.py must be run on the GDS afterwards.

# device sizes (um)
set re_w 2.0
set re_l 1.27
set rb_w 1.0
set rb_l 1.8
set rt1_w 2.0
set rt1_l 7.5
set rt2_w 0.5
set rt2_l 36.0
set rbl_w 0.5
set rbl_l 19.0
set ctb_w 8.0
set ctb_l 8.0

# array pitch: neighbouring npn13G2 substrate rings share a bar (npnG2.f).
# Offsets such as 3.15, -3.13 and 0.925 below are the kit cell's ring, pin and
# emitter edges, measured from its origin.
set pitch 5.8
set row_step 6.21
set count 19
set centre 9

# TopMetal1 trunk width (um)
set trunk_width 4.0

set gds_out build/gds/out_pair.gds

drc off
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load out_pair -silent
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# metals from level low to high on one rectangle, with via arrays between
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        # TopVia1 takes the whole pad; the TopMetal1 around it must reach 0.32 beyond
        set inset [expr {$level == 5 ? 0.0 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc via_at {x y low high} {
    stack [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $low $high
}

# substrate contacts along a bar of an npn ring
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.07}] [expr {$middle - 0.08}] [expr {$x2 - 0.07}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$middle - 0.08}] [expr {$y1 + 0.07}] [expr {$middle + 0.08}] [expr {$y2 - 0.07}]
    }
}

proc generate {device parameters} {
    box 0 0 0 0
    set instance [magic::gencell_create $device sg13g2 [dict merge [sg13g2::${device}_defaults] $parameters]]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    return $cell
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent $x $y
}

proc x_at {index} {
    return [expr {$index * $::pitch}]
}

# kit cells
set emitter_res [generate rppd [list w $re_w l $re_l bar 0 guard 0]]
set ballast_res [generate rppd [list w $rb_w l $rb_l bar 0 guard 0]]
set upper_res [generate rppd [list w $rt1_w l $rt1_l bar 0 guard 0]]
set lower_res [generate rppd [list w $rt2_w l $rt2_l bar 0 guard 0]]
set bleed_res [generate rppd [list w $rbl_w l $rbl_l bar 0 guard 0]]
set top_cap [generate cap_cmim [list w $ctb_w l $ctb_l]]

# vertical plan
set bottom 0.0
set top $row_step
set res_body_top -4.3
set res_y [expr {$res_body_top - $re_l / 2.0}]
set res_body_bottom [expr {$res_body_top - $re_l}]
set vss_top [expr {$res_body_bottom - 0.7}]
set vss_bottom [expr {$vss_top - $trunk_width}]
set strip_y [expr {$vss_bottom - 2.0}]
set col_bottom [expr {$top + 0.39}]
set col_top [expr {$col_bottom + $trunk_width}]
set first [x_at 0]
set last [x_at [expr {$count - 1}]]
set ref_x [x_at $centre]
set left [x_at [expr {$centre - 1}]]
set right [x_at [expr {$centre + 1}]]
set out_first [x_at 1]
set out_last [x_at [expr {$count - 2}]]

# bottom row: dummy, eight, reference, eight, dummy
for {set index 0} {$index < $count} {incr index} {
    place npn13G2 [x_at $index] $bottom
}

# top row over the output devices
for {set index 1} {$index < $count - 1} {incr index} {
    if {$index != $centre} {
        place npn13G2 [x_at $index] $top
    }
}

# emitter resistors under their devices
for {set index 1} {$index < $count - 1} {incr index} {
    place $emitter_res [x_at $index] $res_y
}

# substrate ties on the shared ring bars
tie [expr {$first - 3.15}] -3.13 [expr {$last + 3.15}] -2.63
tie [expr {$first - 3.15}] 3.08 [expr {$last + 3.15}] 3.58
tie [expr {$first - 3.15}] -3.13 [expr {$first - 2.65}] 3.58
tie [expr {$last + 2.65}] -3.13 [expr {$last + 3.15}] 3.58
tie [expr {$out_first - 3.15}] [expr {$top + 3.08}] [expr {$left + 3.15}] [expr {$top + 3.58}]
tie [expr {$right - 3.15}] [expr {$top + 3.08}] [expr {$out_last + 3.15}] [expr {$top + 3.58}]
tie [expr {$out_first - 3.15}] 3.08 [expr {$out_first - 2.65}] [expr {$top + 3.58}]

# dummies tied to VSS
foreach index [list 0 [expr {$count - 1}]] {
    set x [x_at $index]
    rect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 3.2
    rect m1 [expr {$x - 0.975}] -2.75 [expr {$x + 0.975}] -1.02
    rect m2 [expr {$x - 0.3}] -3.13 [expr {$x + 0.3}] -0.785
    rect via1 [expr {$x - 0.25}] -3.08 [expr {$x + 0.25}] -2.68
}

# bottom collectors up to the top emitters (mid), emitters down to their resistors
for {set index 1} {$index < $count - 1} {incr index} {
    set x [x_at $index]
    stack [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 2.6 1 2
    rect m2 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] [expr {$index == $centre ? $top - 0.3 : $top - 0.585}]
    rect m2 [expr {$x - 0.925}] [expr {$res_body_top + 0.2}] [expr {$x + 0.925}] -0.785
}

# mid tie
rect m3 [expr {$first - 0.5}] 3.0 [expr {$out_last + 0.925}] 4.0
for {set index 1} {$index < $count - 1} {incr index} {
    if {$index != $centre} {
        set x [x_at $index]
        rect via2 [expr {$x - 0.865}] 3.06 [expr {$x + 0.865}] 3.94
    }
}

# emitter resistors to the VSS trunk
set pad [expr {$re_w / 2.0 - 0.07}]
for {set index 1} {$index < $count - 1} {incr index} {
    set x [x_at $index]
    rect m2 [expr {$x - $pad}] [expr {$vss_top - 0.3}] [expr {$x + $pad}] [expr {$res_body_bottom - 0.1}]
    stack [expr {$x - $pad}] [expr {$vss_bottom + 0.3}] [expr {$x + $pad}] [expr {$vss_top - 0.3}] 2 6
}

# ring ties to the VSS trunk between the resistors
for {set index 0} {$index < $count - 1} {incr index} {
    set x [expr {[x_at $index] + $pitch / 2.0}]
    rect m1 [expr {$x - 0.4}] [expr {$vss_bottom + 0.3}] [expr {$x + 0.4}] -2.63
    stack [expr {$x - 0.4}] [expr {$vss_bottom + 0.3}] [expr {$x + 0.4}] [expr {$vss_top - 0.3}] 1 6
}

# VSS rail and trunk
rect m2 [expr {$first - 3.15}] [expr {$vss_bottom + 0.3}] [expr {$last + 3.15}] [expr {$vss_bottom + 1.1}]
rect m6 [expr {$first - 3.35}] $vss_bottom [expr {$last + 3.35}] $vss_top

# reference diode: collector to base inside its own ring
rect m1 [expr {$ref_x - 2.3}] -1.26 [expr {$ref_x - 0.975}] -1.02
rect m1 [expr {$ref_x - 2.3}] -1.26 [expr {$ref_x - 1.8}] 1.25
rect m1 [expr {$ref_x - 2.3}] 1.01 [expr {$ref_x - 0.925}] 1.25

# base bus, passing under the reference
rect m1 [expr {$out_first - 0.975}] -1.26 [expr {$left + 1.7}] -1.02
rect m1 [expr {$right - 1.7}] -1.26 [expr {$out_last + 0.975}] -1.02
rect m1 [expr {$left + 1.2}] -2.3 [expr {$left + 1.7}] -1.02
rect m1 [expr {$right - 1.7}] -2.3 [expr {$right - 1.2}] -1.02
rect m1 [expr {$left + 1.2}] -2.3 [expr {$right - 1.2}] -1.8

# ballast resistor over the reference, base taken down on Metal4
set rb_bottom 6.1
place $ballast_res $ref_x [expr {$rb_bottom + $rb_l / 2.0}]
set rb_head [expr {$rb_bottom + $rb_l + 0.055}]
rect m2 [expr {$ref_x - 0.43}] $rb_head [expr {$ref_x + 2.2}] [expr {$rb_head + 0.37}]
stack [expr {$ref_x + 1.6}] [expr {$rb_head - 0.15}] [expr {$ref_x + 2.2}] [expr {$rb_head + 0.52}] 2 4
rect m4 [expr {$ref_x + 1.6}] -2.3 [expr {$ref_x + 2.2}] [expr {$rb_head + 0.52}]
stack [expr {$ref_x + 1.6}] -2.3 [expr {$ref_x + 2.2}] -1.8 1 4

# top bases (tb)
rect m1 [expr {$out_first - 0.975}] [expr {$top - 1.26}] [expr {$last + 1.0}] [expr {$top - 1.02}]
stack [expr {$last - 1.0}] 4.0 [expr {$last + 1.0}] 6.2 1 6
rect m3 [expr {$last - 0.5}] [expr {$strip_y - 0.3}] [expr {$last + 0.5}] 6.2

# top collectors up to the col trunk
for {set index 1} {$index < $count - 1} {incr index} {
    if {$index != $centre} {
        set x [x_at $index]
        stack [expr {$x - 0.925}] [expr {$top + 1.01}] [expr {$x + 0.925}] [expr {$top + 2.69}] 1 6
    }
}
rect m6 [expr {$out_first - 1.6}] $col_bottom [expr {$out_last + 1.6}] $col_top

# resistor strip under the VSS trunk
set bleed_x [expr {$first + 0.3 + $rbl_l / 2.0}]
place $bleed_res $bleed_x $strip_y 90
set lower_x [expr {$last - 0.3 - $rt2_l / 2.0}]
place $lower_res $lower_x $strip_y 90
set upper_x [expr {$last + 1.3 + $rt1_l / 2.0}]
place $upper_res $upper_x $strip_y 90

# mid down to the bleed resistor
rect m3 [expr {$first - 0.5}] [expr {$strip_y - 0.3}] [expr {$first + 0.5}] 4.0
via_at [expr {$first + 0.06}] $strip_y 2 3
set end [expr {$bleed_x + $rbl_l / 2.0}]
rect m2 [expr {$end + 0.055}] [expr {$strip_y - 0.18}] [expr {$end + 0.425}] [expr {$vss_bottom + 0.6}]

# tb to both divider legs
via_at $last $strip_y 2 3
rect m2 [expr {$last - 0.245}] [expr {$strip_y - 0.18}] [expr {$upper_x - $rt1_l / 2.0 - 0.055}] [expr {$strip_y + 0.18}]
set end [expr {$lower_x - $rt2_l / 2.0}]
rect m2 [expr {$end - 0.425}] [expr {$strip_y - 0.18}] [expr {$end - 0.055}] [expr {$vss_bottom + 0.6}]

# top-base capacitor: top plate to tb, bottom plate to the VSS trunk
set cap_x [expr {$last + 3.35 + 1.7 + $ctb_w / 2.0 - 0.2}]
place $top_cap $cap_x 0.0
rect m6 [expr {$last - 1.4}] 3.6 [expr {$last + 1.4}] 6.6
rect m6 [expr {$last - 1.4}] [expr {$ctb_l / 2.0 - 3.0}] [expr {$cap_x}] [expr {$ctb_l / 2.0 - 0.2}]
rect m5 [expr {$last - 1.0}] [expr {$vss_bottom + 0.3}] [expr {$cap_x - $ctb_w / 2.0}] [expr {$vss_top - 0.3}]
rect via5 [expr {$last - 0.7}] [expr {$vss_bottom + 0.4}] [expr {$last + 3.0}] [expr {$vss_top - 0.4}]
rect m5 [expr {$cap_x - $ctb_w / 2.0}] [expr {$vss_bottom + 0.3}] [expr {$cap_x - $ctb_w / 2.0 + 1.5}] [expr {1.5 - $ctb_l / 2.0}]

# ports
proc port_label {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}
port_label VSS m6 [x_at 4] [expr {($vss_bottom + $vss_top) / 2.0}]
port_label col m6 [x_at 4] [expr {($col_bottom + $col_top) / 2.0}]
port_label base m1 $out_first -1.14
port_label ref m2 $ref_x 4.5
set end [expr {$upper_x + $rt1_l / 2.0}]
set pad [expr {$rt1_w / 2.0 - 0.07}]
rect m2 [expr {$end + 0.055}] [expr {$strip_y - $pad}] [expr {$end + 0.425}] [expr {$strip_y + $pad}]
port_label vddb m2 [expr {$end + 0.24}] $strip_y

# emitter net names, for probes in the benches
set number 0
for {set index 1} {$index < $count - 1} {incr index} {
    if {$index != $centre} {
        port_label e$number m2 [x_at $index] [expr {($res_body_top - 0.585) / 2.0}]
        incr number
    }
}

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
