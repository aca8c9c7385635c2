# Run from the project root. Magic leaves EXTBlock out of the rppd cells, so
# layout/fix_gds.py must be run on the GDS afterwards.

# device sizes (um)
set re_w 2.0
set re_l 1.27
set rb_w 1.0
set rb_l 1.8
set rt1_w 2.0
set rt1_l 5.58
set rt2_w 2.0
set rt2_l 7.81
set rts_w 8.0
set rts_l 0.5
set rbl_w 0.5
set rbl_l 19.0
set ctb_w 7.5
set ctb_l 7.5
# swing clamp
set rka_l 15.12
set rkb_l 22.81
set rk_l 9.4
set rk_w 0.5
set ck_w 14.0
set cg_w 7.0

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

# metals from level low to TopMetal1 on one rectangle; the TopVia1 array is kept 0.4 um inside,
# so that the TopMetal1 around it reaches the 0.42 um of TV1.d past every cut
proc stack_top {x1 y1 x2 y2 low} {
    for {set level $low} {$level <= 6} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < 5} {incr level} {
        rect via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
    rect via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}

# outer edges of the Metal2 heads of a vertical kit rppd (bar 0), from the resistor centre
proc head_low {y l} { return [expr {$y - $l / 2.0 - 0.425}] }
proc head_high {y l} { return [expr {$y + $l / 2.0 + 0.425}] }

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
set series_res [generate rppd [list w $rts_w l $rts_l bar 0 guard 0]]
set bleed_res [generate rppd [list w $rbl_w l $rbl_l bar 0 guard 0]]
set top_cap [generate cap_cmim [list w $ctb_w l $ctb_l]]
set clamp_res_a [generate rppd [list w $rk_w l $rka_l bar 0 guard 0]]
set clamp_res_b [generate rppd [list w $rk_w l $rkb_l bar 0 guard 0]]
set clamp_res [generate rppd [list w $rk_w l $rk_l bar 0 guard 0]]
set clamp_cap [generate cap_cmim [list w $ck_w l $ck_w]]
set clamp_ground_cap [generate cap_cmim [list w $cg_w l $cg_w]]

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

# top collectors up to the col trunk
for {set index 1} {$index < $count - 1} {incr index} {
    if {$index != $centre} {
        set x [x_at $index]
        stack [expr {$x - 0.925}] [expr {$top + 1.01}] [expr {$x + 0.925}] [expr {$top + 2.69}] 1 6
    }
}
rect m6 [expr {$out_first - 1.6}] $col_bottom [expr {$out_last + 1.6}] $col_top

# resistor strip under the VSS trunk: the bleed resistor
set bleed_x [expr {$first + 0.3 + $rbl_l / 2.0}]
place $bleed_res $bleed_x $strip_y 90

# mid down to the bleed resistor
rect m3 [expr {$first - 0.5}] [expr {$strip_y - 0.3}] [expr {$first + 0.5}] 4.0
via_at [expr {$first + 0.06}] $strip_y 2 3
set end [expr {$bleed_x + $rbl_l / 2.0}]
rect m2 [expr {$end + 0.055}] [expr {$strip_y - 0.18}] [expr {$end + 0.425}] [expr {$vss_bottom + 0.6}]

# ---------------------------------------------------------------------------------------------
# top bases (tbb): the Metal1 bus of the upper row, fed at every gap between two upper devices
# from a Metal3 strip over it, so that no Metal1 piece carries more than the base current of
# about one device. The strip runs to the series resistor xrts beside the right dummy.
set tbb_low 4.75
set tbb_high 5.75
rect m1 [expr {$out_first - 0.975}] [expr {$top - 1.26}] [expr {$out_last + 0.975}] [expr {$top - 1.02}]
for {set index 1} {$index < $count - 2} {incr index} {
    set g [expr {[x_at $index] + $pitch / 2.0}]
    rect m1 [expr {$g - 0.45}] [expr {$top - 1.36}] [expr {$g + 0.45}] [expr {$top - 0.9}]
    rect m2 [expr {$g - 0.45}] [expr {$top - 1.36}] [expr {$g + 0.45}] [expr {$tbb_high - 0.25}]
    rect via1 [expr {$g - 0.39}] [expr {$top - 1.3}] [expr {$g + 0.39}] [expr {$top - 0.96}]
    rect via2 [expr {$g - 0.39}] [expr {$top - 1.3}] [expr {$g + 0.39}] [expr {$top - 0.96}]
}

# ---------------------------------------------------------------------------------------------
# top-base bias beside the right dummy: xrts with its tbb head on the strip and its tb head on
# the tb node, xctb under it, the divider legs xrt1 and xrt2 to its right and the two diodes
# xqd1 and xqd2 under xctb.
set rx [expr {$last + 3.35}]
set rts_x [expr {$rx + 0.5 + $rts_w / 2.0 + 0.95}]
set rts_y 4.6
place $series_res $rts_x $rts_y
set rts_pad [expr {$rts_w / 2.0 - 0.07}]
set tb_low [head_low $rts_y $rts_l]
set tb_high [expr {$tb_low + 0.37}]
set tbb_head [expr {[head_high $rts_y $rts_l] - 0.37}]
rect m3 [expr {$out_first + $pitch / 2.0 - 0.5}] $tbb_low [expr {$rts_x + $rts_pad}] $tbb_high
rect via2 [expr {$rts_x - $rts_pad + 0.1}] [expr {$tbb_head + 0.06}] [expr {$rts_x + $rts_pad - 0.1}] [expr {$tbb_head + 0.31}]

# tb head up to TopMetal1 and across to the top plate of xctb
set island_x1 [expr {$rts_x - 3.2}]
set island_x2 [expr {$rts_x + 3.2}]
rect m3 $island_x1 $tb_low $island_x2 $tb_high
rect m4 $island_x1 $tb_low $island_x2 $tb_high
rect via2 $island_x1 [expr {$tb_low + 0.06}] $island_x2 [expr {$tb_high - 0.06}]
rect via3 $island_x1 [expr {$tb_low + 0.06}] $island_x2 [expr {$tb_high - 0.06}]
set island_low [expr {$tb_low - 0.125}]
set island_high [expr {$island_low + 0.62}]
rect m5 $island_x1 $island_low $island_x2 $island_high
rect via4 $island_x1 [expr {$tb_low + 0.06}] $island_x2 [expr {$tb_high - 0.06}]
rect via5 $island_x1 $island_low $island_x2 $island_high
set ctb_half [expr {$ctb_w / 2.0}]
set ctb_x [expr {$rts_x - 0.45}]
set ctb_y [expr {$island_low - 0.3 - $ctb_half - 0.6}]
place $top_cap $ctb_x $ctb_y
rect m6 [expr {$ctb_x - $ctb_half + 0.2}] [expr {$ctb_y + $ctb_half - 0.9}] [expr {$island_x2 + 0.4}] [expr {$island_high + 0.4}]

# divider legs, tb heads level with that of xrts
set rt1_x [expr {$rts_x + $rts_w / 2.0 + 0.2 + 0.5 + 1.2}]
set rt1_y [expr {$tb_low - $rt1_l / 2.0 - 0.055}]
place $upper_res $rt1_x $rt1_y
set rt2_x [expr {$rt1_x + 3.0}]
set rt2_y [expr {$tb_low - $rt2_l / 2.0 - 0.055}]
place $lower_res $rt2_x $rt2_y
set leg_pad [expr {$rt1_w / 2.0 - 0.07}]
rect m2 [expr {$rts_x - $rts_pad}] [expr {$tb_low - 0.375}] [expr {$rt2_x + $leg_pad}] [expr {$tb_high + 0.155}]

# vddb at the outer head of xrt1
set vddb_high [expr {[head_low $rt1_y $rt1_l] + 0.37}]
rect m2 [expr {$rt1_x - $leg_pad}] [expr {$vddb_high - 1.0}] [expr {$rt1_x + $leg_pad}] $vddb_high

# top-base capacitor bottom plate to the VSS trunk on Metal5: a strap under the trunk's end and a
# piece along the lower part of the plate, so the joint is as wide as the strap
rect m5 [expr {$rx - 3.25}] [expr {$vss_bottom + 0.37}] [expr {$rx + 0.25}] [expr {$ctb_y - $ctb_half - 0.3}]
rect m5 [expr {$rx - 3.25}] [expr {$ctb_y - $ctb_half - 1.1}] [expr {$ctb_x - $ctb_half + 1.0}] $ctb_y
rect via5 [expr {$rx - 3.15}] [expr {$vss_bottom + 0.42}] [expr {$rx - 0.4}] [expr {$vss_top - 0.4}]

# diodes of the lower leg: xqd2 (d2 to d1) and xqd1 (d1 to VSS), sharing a ring bar
set qd_y [expr {$ctb_y - $ctb_half - 0.6 - 0.62 - 3.78}]
set qd1_x [expr {$rx + 0.5 + 3.35}]
set qd2_x [expr {$qd1_x + $pitch}]
place npn13G2 $qd1_x $qd_y
place npn13G2 $qd2_x $qd_y
tie [expr {$qd1_x - 3.15}] [expr {$qd_y - 3.13}] [expr {$qd2_x + 3.15}] [expr {$qd_y - 2.63}]
tie [expr {$qd1_x - 3.15}] [expr {$qd_y - 3.13}] [expr {$qd1_x - 2.65}] [expr {$qd_y + 3.58}]
# each diode: collector to base on Metal1 inside its ring, a Via1 array over the collector
rect m1 [expr {$qd1_x - 2.3}] [expr {$qd_y - 1.26}] [expr {$qd1_x - 0.975}] [expr {$qd_y - 1.02}]
rect m1 [expr {$qd1_x - 2.3}] [expr {$qd_y - 1.26}] [expr {$qd1_x - 1.8}] [expr {$qd_y + 1.25}]
rect m1 [expr {$qd1_x - 2.3}] [expr {$qd_y + 1.01}] [expr {$qd1_x - 0.925}] [expr {$qd_y + 1.25}]
rect m1 [expr {$qd2_x + 0.975}] [expr {$qd_y - 1.26}] [expr {$qd2_x + 2.3}] [expr {$qd_y - 1.02}]
rect m1 [expr {$qd2_x + 1.8}] [expr {$qd_y - 1.26}] [expr {$qd2_x + 2.3}] [expr {$qd_y + 1.25}]
rect m1 [expr {$qd2_x + 0.925}] [expr {$qd_y + 1.01}] [expr {$qd2_x + 2.3}] [expr {$qd_y + 1.25}]
foreach x [list $qd1_x $qd2_x] {
    stack [expr {$x - 0.925}] [expr {$qd_y + 1.01}] [expr {$x + 0.925}] [expr {$qd_y + 2.6}] 1 2
}
# d2: outer head of xrt2 down to the xqd2 collector
set d2_high [expr {[head_low $rt2_y $rt2_l] + 0.37}]
rect m2 [expr {$qd2_x - 0.925}] [expr {$qd_y + 1.8}] [expr {$rt2_x + 0.5}] [expr {$qd_y + 2.6}]
rect m2 [expr {$rt2_x - 0.5}] [expr {$qd_y + 1.8}] [expr {$rt2_x + 0.5}] $d2_high
# d1: xqd2 emitter to the xqd1 collector on Metal3, and down to the d1 line
set d1_low [expr {$qd_y - 3.9}]
set d1_high [expr {$d1_low + 0.4}]
rect via2 [expr {$qd2_x - 0.865}] [expr {$qd_y - 0.725}] [expr {$qd2_x + 0.865}] [expr {$qd_y + 0.71}]
rect via2 [expr {$qd1_x - 0.865}] [expr {$qd_y + 1.07}] [expr {$qd1_x + 0.865}] [expr {$qd_y + 2.54}]
rect m3 [expr {$qd1_x - 0.925}] [expr {$qd_y - 0.785}] [expr {$qd2_x + 0.925}] [expr {$qd_y + 0.77}]
rect m3 [expr {$qd1_x - 0.925}] [expr {$qd_y - 0.785}] [expr {$qd1_x + 0.925}] [expr {$qd_y + 2.6}]
rect m3 [expr {$qd1_x - 0.925}] $d1_low [expr {$qd1_x - 0.125}] [expr {$qd_y - 0.785}]
# xqd1 emitter to VSS: Metal2 to the VSS rail and the ring tie, a stack up to the Metal5 strap
rect m2 [expr {$rx - 2.75}] [expr {$qd_y - 0.785}] [expr {$qd1_x - 0.825}] [expr {$qd_y + 0.3}]
rect via1 [expr {$qd1_x - 3.09}] [expr {$qd_y - 0.7}] [expr {$qd1_x - 2.71}] [expr {$qd_y + 0.2}]
stack [expr {$rx - 2.75}] [expr {$qd_y - 0.7}] [expr {$rx - 1.15}] [expr {$qd_y + 0.3}] 2 5

# ---------------------------------------------------------------------------------------------
# swing clamp beside the left dummy: xqcl outside the dummy on the row's shared ring bar, xck
# beside it under the col trunk, xcg under xck, and the threshold divider on the far left
set qcl_x [expr {$first - $pitch}]
place npn13G2 $qcl_x $bottom
tie [expr {$qcl_x - 3.15}] -3.13 [expr {$first - 3.15}] -2.63
tie [expr {$qcl_x - 3.15}] 3.08 [expr {$first - 3.15}] 3.58

# ref: from the reference collector to the xqcl collector on Metal4 along the lower row
# (the reference end is widened past its strap, clear of the base feed on Metal4)
set ref_low -0.7
set ref_high 2.8
rect m2 [expr {$ref_x - 2.2}] 1.01 [expr {$ref_x + 1.3}] 2.7
stack [expr {$ref_x - 2.2}] 1.01 [expr {$ref_x + 1.3}] 2.7 2 4
stack [expr {$qcl_x - 0.925}] 1.01 [expr {$qcl_x + 0.925}] 2.6 1 4
rect m4 [expr {$qcl_x - 0.925}] $ref_low [expr {$ref_x + 1.3}] $ref_high

# xqcl emitter to the VSS trunk, which grows left over it
rect m6 [expr {$qcl_x - 1.6}] $vss_bottom [expr {$first - 3.35}] $vss_top
rect m2 [expr {$qcl_x - 0.8}] [expr {$vss_bottom + 0.45}] [expr {$qcl_x + 0.8}] -0.785
stack_top [expr {$qcl_x - 1.4}] [expr {$vss_bottom + 0.05}] [expr {$qcl_x + 1.4}] [expr {$vss_top - 0.05}] 2

# coupling capacitor xck: top plate on the col trunk, bottom plate cb
set ck_half [expr {$ck_w / 2.0 + 0.6}]
set ck_x [expr {$qcl_x - 3.6 - $ck_half}]
set ck_y [expr {$col_top - $ck_half}]
place $clamp_cap $ck_x $ck_y
rect m6 [expr {$ck_x + $ck_half - 1.8}] $col_bottom [expr {$out_first - 1.6}] $col_top

# xqcl base (cb) on Metal1 out through its ring to the bottom plate of xck
set cb_x [expr {$ck_x + $ck_half - 0.5}]
rect m1 $cb_x -1.26 [expr {$qcl_x - 0.975}] -1.02
stack $cb_x -1.5 [expr {$cb_x + 0.6}] -0.78 1 5

# xcg under xck: its top plate meets a Metal5 tab of the xck bottom plate through TopVia1
set cg_half [expr {$cg_w / 2.0 + 0.6}]
set cg_x [expr {$ck_x - $ck_half + $cg_half}]
set cg_y [expr {$ck_y - $ck_half - 0.7 - $cg_half}]
place $clamp_ground_cap $cg_x $cg_y
set tab_x1 [expr {$cg_x + $cg_half + 0.6}]
set tab_x2 [expr {$tab_x1 + 5.2}]
rect m5 $tab_x1 $cg_y $tab_x2 [expr {$ck_y - $ck_half}]
rect m6 [expr {$cg_x + $cg_half - 1.4}] [expr {$cg_y + 0.2}] [expr {$tab_x2 - 0.2}] [expr {$cg_y + 2.8}]
rect via5 [expr {$tab_x1 + 0.1}] [expr {$cg_y + 0.6}] [expr {$tab_x2 - 0.6}] [expr {$cg_y + 2.4}]
# xcg bottom plate to the VSS trunk on Metal5
set gnd_high [expr {$cg_y - $cg_half + 3.1}]
rect m5 [expr {$cg_x + $cg_half - 0.5}] [expr {$cg_y - $cg_half}] [expr {$qcl_x + 1.4}] $gnd_high
rect m5 [expr {$qcl_x - 1.4}] $gnd_high [expr {$qcl_x + 1.4}] [expr {$vss_bottom + 0.1}]

# threshold divider xrkb (VSS to kt), xrka (kt to d1) and the base feed xrk (kt to cb), standing
# on the far left with the kt ends at the top
set kt_top [expr {$col_top - 0.6}]
set rk_x [expr {$ck_x - $ck_half - 1.2}]
set rka_x [expr {$rk_x - 1.6}]
set rkb_x [expr {$rka_x - 1.6}]
set rk_y [expr {$kt_top - $rk_l / 2.0 - 0.61}]
set rka_y [expr {$kt_top - $rka_l / 2.0 - 0.61}]
set rkb_y [expr {$kt_top - $rkb_l / 2.0 - 0.61}]
place $clamp_res $rk_x $rk_y
place $clamp_res_a $rka_x $rka_y
place $clamp_res_b $rkb_x $rkb_y
set kt_low [expr {[head_high $rk_y $rk_l] - 0.37}]
rect m2 [expr {$rkb_x - 0.18}] $kt_low [expr {$rk_x + 0.18}] [expr {$kt_low + 0.37}]
# xrk to the xck bottom plate
set low [head_low $rk_y $rk_l]
rect m2 [expr {$rk_x - 0.18}] $low [expr {$ck_x - $ck_half + 0.3}] [expr {$low + 0.37}]
stack [expr {$ck_x - $ck_half - 0.4}] [expr {$low - 0.17}] [expr {$ck_x - $ck_half + 0.3}] [expr {$low + 0.53}] 2 5
# xrka to the d1 line, which runs under the whole block on Metal3 from the diodes
set low [head_low $rka_y $rka_l]
rect m2 [expr {$rka_x - 0.18}] [expr {$low - 0.2}] [expr {$rka_x + 0.18}] [expr {$low + 0.37}]
rect via2 [expr {$rka_x - 0.18}] $low [expr {$rka_x + 0.18}] [expr {$low + 0.37}]
rect m3 [expr {$rka_x - 0.3}] $d1_low [expr {$rka_x + 0.3}] [expr {$low + 0.37}]
rect m3 [expr {$rka_x - 0.3}] $d1_low [expr {$qd1_x - 0.125}] $d1_high
# xrkb to the xcg bottom plate
set low [head_low $rkb_y $rkb_l]
stack [expr {$rkb_x - 0.4}] [expr {$low - 0.15}] [expr {$rkb_x + 0.4}] [expr {$low + 0.55}] 2 5
rect m5 [expr {$rkb_x - 0.4}] [expr {$low - 0.15}] [expr {$cg_x - $cg_half + 0.6}] [expr {$low + 0.55}]

# ports
proc port_label {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}
port_label VSS m6 [x_at 4] [expr {($vss_bottom + $vss_top) / 2.0}]
port_label col m6 [x_at 4] [expr {($col_bottom + $col_top) / 2.0}]
port_label base m1 $out_first -1.14
port_label ref m2 $ref_x 4.5
port_label vddb m2 $rt1_x [expr {$vddb_high - 0.5}]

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
