# bias_gen layout: run from the project root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias_gen.tcl
# then add the resistor implants with layout/fix_gds.py.

# capacitor sides (um)
# node A's cap is drawn as parallel parts because MIM.g allows at most 5625 um2 in one device
set cave_side 80.0
set cave_parts 2
set ce_side 30.0
set cet_side 25.0
set cs_side 20.0
set csb_side 20.0
set cdc_side 15.0
set cvb2_side 15.0
set cvb_side 10.0

# resistor width and length (um)
array set res {
    rv    {0.5 18.5}
    rta   {0.5 7.6}
    rtb   {0.5 30.6}
    rdb   {0.5 3.6}
    rdbt  {0.5 3.6}
    reu   {1.0 1.9}
    re    {1.0 0.5}
    ret   {2.0 0.5}
    rave  {4.0 0.5}
    rst   {0.5 70.0}
}

# transistor finger width, length and fingers (um); the metal3 rows cross every 10 um finger, and the
# short fingers of xm5 meet the vddb row alone
array set mos {
    mc     {10.0 0.45 8}
    mirror {10.0 0.5  22}
    m5     {2.5  0.5  2}
    ms     {10.0 0.45 16}
    mst    {10.0 0.45 1}
    mkill  {10.0 1.0  1}
}

# mirror drains from left to right, two fingers each, between a dummy finger at each end: B is xm0, A one of xm1..xm4
set mirror_units {A A B A A A A B A A}

# npn rows: D law section, V reference diode, T threshold section, X dummy
set law_row {X D V D D V D D V D D V D D V D D V D X}
set threshold_row {X T T T T T T X}
set pitch 5.8

# the npn13G2 cell's emitter Metal2 reaches 0.785 from the cell's centre on the base side; the base
# strap's Metal2 keeps 0.24 from it, the space beside a line wider than 0.39 um (Mn.e), and its Via1
# cut keeps 0.06 of that Metal2 around it
set base_m2_edge [expr {0.785 + 0.24}]
set base_via1_edge [expr {$base_m2_edge + 0.06}]

# rows and tracks above the capacitor band (um)
set band [expr {$cave_side + 1.2}]
foreach {name offset} {
        line_y 1.7 db_y 3.0 ed_y 4.3 law_y 8.8 dc_y 12.2 vb_y 13.4 vbadj_y 14.4 threshold_y 18.7
        dbt_y 22.8 et_y 24.1 mos_y 19.0 q_y 15.6 p_y 17.2 vddb_y 19.3 nodea_y 21.4 top_line_y 27.0
        rst_y 28.4} {
    set $name [expr {$band + $offset}]
}

set gds_out build/gds/bias_gen.gds

drc off
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bias_gen -silent
units microns
snap internal

# helpers

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# cuts are painted last, over the metal they join
set cuts {}
set metals {m1 m2 m3 m4 m5 m6}

proc cut {type x1 y1 x2 y2} {
    lappend ::cuts [list $type $x1 $y1 $x2 $y2]
}

# via of one level with its two metals 0.06 around the cut area, at least 0.4 square for the area rules
proc via {level x1 y1 x2 y2} {
    set grow_x [expr {max(0.06, (0.4 - ($x2 - $x1)) / 2.0)}]
    set grow_y [expr {max(0.06, (0.4 - ($y2 - $y1)) / 2.0)}]
    foreach metal [lrange $::metals [expr {$level - 1}] $level] {
        rect $metal [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    cut via$level $x1 $y1 $x2 $y2
}

proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# TopVia1 pad: Metal5 as drawn, TopMetal1 0.32 beyond
proc top_via {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    cut via5 $x1 $y1 $x2 $y2
}

proc tap {kind x1 y1 x2 y2} {
    array set contact {psd psc nsd nsc hvpsd hvpsc hvnsd hvnsc}
    rect $kind $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        cut $contact($kind) [expr {$x1 + 0.07}] [expr {$middle - 0.08}] [expr {$x2 - 0.07}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        cut $contact($kind) [expr {$middle - 0.08}] [expr {$y1 + 0.07}] [expr {$middle + 0.08}] [expr {$y2 - 0.07}]
    }
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [snap $x] [snap $y]
}

proc make {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args]
}

proc label_at {name layer x y} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
}

# device geometry

proc finger_pitch {name} {
    return [expr {[lindex $::mos($name) 1] + 0.38}]
}

proc active_half {name} {
    return [expr {[lindex $::mos($name) 2] * [finger_pitch $name] / 2.0 + 0.15}]
}

proc stripe {name index} {
    set fingers [lindex $::mos($name) 2]
    return [expr {$::mos_x($name) + ($index - $fingers / 2.0) * [finger_pitch $name]}]
}

proc gate_x {name index} {
    return [expr {[stripe $name $index] + [finger_pitch $name] / 2.0}]
}

# via2 from a source or drain stripe to a row in metal3
proc stripe_to_row {name index y width} {
    set x [stripe $name $index]
    set half [expr {$width / 2.0 - 0.06}]
    cut via2 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]
}

proc law_x {index} {
    return [expr {3.35 + $index * $::pitch}]
}

proc threshold_x {index} {
    return [expr {3.35 + ($index + 10.5) * $::pitch}]
}

proc half_res {name} {
    return [expr {[lindex $::res($name) 1] / 2.0}]
}

# head centre offset from the body centre, and half the poly length
proc head {name} {
    return [expr {[half_res $name] + 0.24}]
}

proc poly_half {name} {
    return [expr {[half_res $name] + 0.43}]
}

# kit cells

set cave_w [expr {$cave_side / $cave_parts}]
set cell(cave) [make cap_cmim w $cave_w l $cave_side]
set cell(ce) [make cap_cmim w $ce_side l $ce_side]
set cell(cet) [make cap_cmim w $cet_side l $cet_side]
set cell(cs) [make cap_cmim w $cs_side l $cs_side]
set cell(csb) [make cap_cmim w $csb_side l $csb_side]
set cell(cdc) [make cap_cmim w $cdc_side l $cdc_side]
set cell(cvb2) [make cap_cmim w $cvb2_side l $cvb2_side]
set cell(cvb) [make cap_cmim w $cvb_side l $cvb_side]
foreach name [array names res] {
    lassign $res($name) width length
    set kind [expr {$name eq "rst" ? "rhigh" : "rppd"}]
    set cell($name) [make $kind w $width l $length bar 0 guard 0 doports 0]
}
set finger_half [expr {[lindex $mos(ms) 0] / 2.0}]
set ms_fingers [lindex $mos(ms) 2]
set mirror_fingers [lindex $mos(mirror) 2]
set mc_fingers [lindex $mos(mc) 2]
foreach {name device top bottom joined} {
        mc sg13_hv_nmos 1 1 1
        mirror sg13_lv_pmos 1 1 0
        m5 sg13_lv_pmos 0 1 1
        ms sg13_hv_pmos 1 1 1
        mst sg13_hv_nmos 1 0 1
        mkill sg13_hv_nmos 0 1 1} {
    lassign $mos($name) width length fingers
    set cell($name) [make $device w $width l $length nf $fingers m 1 guard 0 topc $top botc $bottom \
        conn_gates $joined viagate 0 doports 0]
}

# capacitors: node A cap on the left, the rest in two columns on its right

proc cap_span {side} {
    return [expr {$side + 1.2}]
}

set gap 2.4
set part_span [cap_span $cave_w]
set cave_right [expr {$cave_parts * $part_span}]
for {set part 0} {$part < $cave_parts} {incr part} {
    place $cell(cave) [expr {($part + 0.5) * $part_span}] [expr {$band / 2.0}]
}
rect m6 0.8 0.8 [expr {$cave_right - 0.8}] [expr {$band - 0.8}]

# a column of capacitors from the band down, each at the column's left edge
proc place_column {left names} {
    global band gap cell
    set top $band
    foreach name $names {
        set span [cap_span [set ::${name}_side]]
        set ::${name}_span $span
        set ::${name}_x [expr {$left + $span / 2.0}]
        set ::${name}_y [expr {$top - $span / 2.0}]
        place $cell($name) [set ::${name}_x] [set ::${name}_y]
        set top [expr {$top - $span - $gap}]
    }
}

set left_col [expr {$cave_right + $gap}]
place_column $left_col {ce cs cvb}
set right_col [expr {$left_col + $ce_span + $gap}]
place_column $right_col {cet csb cdc}
set block_right [expr {$right_col + $cet_span}]

set cvb2_span [cap_span $cvb2_side]
set cvb2_x [expr {$block_right - $cvb2_span / 2.0}]
set cvb2_y [expr {$rst_y + 0.6 - $cvb2_span / 2.0}]
place $cell(cvb2) $cvb2_x $cvb2_y
set block_top [expr {$cvb2_y + $cvb2_span / 2.0}]

# VSS bottom plates joined in Metal5
rect m5 $cave_right [expr {$ce_y - $ce_span / 2.0}] $left_col $band
rect m5 $cave_right [expr {$cvb_y - $cvb_span / 2.0}] $left_col [expr {$cvb_y + $cvb_span / 2.0}]
rect m5 [expr {$left_col + $cvb_span}] [expr {$cvb_y - $cvb_span / 2.0}] $right_col [expr {$cvb_y - $cvb_span / 2.0 + 1.8}]
rect m5 [expr {$left_col + $ce_span}] [expr {$cet_y - $cet_span / 2.0}] $right_col $band
set vss_bridge [expr {$cet_x + 5.0}]
rect m5 [expr {$vss_bridge - 1.0}] $band [expr {$vss_bridge + 1.0}] [expr {$cvb2_y - $cvb2_span / 2.0}]

# law row and its ring ties
set law_count [llength $law_row]
set law_left [expr {[law_x 0] - 3.15}]
set law_right [expr {[law_x [expr {$law_count - 1}]] + 3.15}]
set vb_x [expr {3.35 + 18.5 * $pitch}]
set dc_x [expr {$law_right + 0.6}]
for {set index 0} {$index < $law_count} {incr index} {
    place npn13G2 [law_x $index] $law_y
}
tap psd $law_left [expr {$law_y - 3.13}] $law_right [expr {$law_y - 2.63}]
tap psd $law_left [expr {$law_y + 3.08}] $law_right [expr {$law_y + 3.58}]
tap psd $law_left [expr {$law_y - 3.13}] [expr {$law_left + 0.5}] [expr {$law_y + 3.58}]
tap psd [expr {$law_right - 0.5}] [expr {$law_y - 3.13}] $law_right [expr {$law_y + 3.58}]

for {set index 0} {$index < $law_count} {incr index} {
    set x [law_x $index]
    set y $law_y
    switch [lindex $law_row $index] {
        X {
            rect m1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 3.2}]
            rect m1 [expr {$x - 0.975}] [expr {$y - 2.75}] [expr {$x + 0.975}] [expr {$y - 1.02}]
            rect m2 [expr {$x - 0.3}] [expr {$y - 3.13}] [expr {$x + 0.3}] [expr {$y - 0.785}]
            cut via1 [expr {$x - 0.25}] [expr {$y - 3.08}] [expr {$x + 0.25}] [expr {$y - 2.68}]
        }
        D {
            # collector up to dc, base down to db, emitter down to ed in Metal4
            rect m1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 2.6}]
            rect m2 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$dc_y + 0.4}]
            cut via1 [expr {$x - 0.865}] [expr {$y + 1.07}] [expr {$x + 0.865}] [expr {$y + 2.54}]
            cut via2 [expr {$x - 0.865}] [expr {$dc_y - 0.34}] [expr {$x + 0.865}] [expr {$dc_y + 0.34}]
            rect m1 [expr {$x - 0.925}] [expr {$y - 2.15}] [expr {$x + 0.925}] [expr {$y - 1.01}]
            rect m2 [expr {$x - 0.925}] [expr {$db_y - 0.3}] [expr {$x + 0.925}] [expr {$y - $base_m2_edge}]
            cut via1 [expr {$x - 0.865}] [expr {$y - 2.09}] [expr {$x + 0.865}] [expr {$y - $base_via1_edge}]
            cut via2 [expr {$x - 0.865}] [expr {$db_y - 0.24}] [expr {$x + 0.865}] [expr {$db_y + 0.24}]
            rect m3 [expr {$x - 0.925}] [expr {$y - 0.77}] [expr {$x + 0.925}] [expr {$y + 0.785}]
            rect m4 [expr {$x - 0.925}] [expr {$y - 0.77}] [expr {$x + 0.925}] [expr {$y + 0.785}]
            cut via2 [expr {$x - 0.865}] [expr {$y - 0.71}] [expr {$x + 0.865}] [expr {$y + 0.725}]
            cut via3 [expr {$x - 0.865}] [expr {$y - 0.71}] [expr {$x + 0.865}] [expr {$y + 0.725}]
            vwire m4 $x [expr {$ed_y - 0.4}] $y 0.8
            cut via3 [expr {$x - 0.34}] [expr {$ed_y - 0.34}] [expr {$x + 0.34}] [expr {$ed_y + 0.34}]
        }
        V {
            # diode: base and collector joined on the left, emitter to the ring on the right
            rect m1 [expr {$x - 2.3}] [expr {$y - 1.26}] [expr {$x - 0.925}] [expr {$y - 1.01}]
            rect m1 [expr {$x - 2.3}] [expr {$y - 1.26}] [expr {$x - 1.8}] [expr {$y + 1.26}]
            rect m1 [expr {$x - 2.3}] [expr {$y + 1.01}] [expr {$x - 0.925}] [expr {$y + 1.26}]
            rect m1 $x [expr {$y - 0.3}] [expr {$x + 2.3}] [expr {$y + 0.3}]
            rect m1 [expr {$x + 1.8}] [expr {$y - 2.7}] [expr {$x + 2.3}] [expr {$y + 0.3}]
            rect m1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 2.6}]
            rect m2 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$vb_y + 0.3}]
            cut via1 [expr {$x - 0.865}] [expr {$y + 1.07}] [expr {$x + 0.865}] [expr {$y + 2.54}]
            cut via2 [expr {$x - 0.865}] [expr {$vb_y - 0.24}] [expr {$x + 0.865}] [expr {$vb_y + 0.24}]
        }
    }
}

# law row tracks
set first_d [law_x 1]
set last_d [law_x [expr {$law_count - 2}]]
hwire m3 [expr {$first_d - 1.0}] [expr {$last_d + 1.0}] $db_y 0.6
hwire m3 [expr {$first_d - 1.0}] [expr {$last_d + 1.0}] $ed_y 0.8
hwire m3 [expr {$first_d - 1.0}] [expr {$dc_x + 0.3}] $dc_y 0.8
hwire m3 [expr {[law_x 2] - 1.0}] [expr {$vb_x + 0.3}] $vb_y 0.6

# VSS from the bottom ring bar up to Metal5 and down to the plates
foreach boundary {0.5 5.5 8.5 13.5 15.5} {
    set x [expr {3.35 + $boundary * $pitch}]
    set y1 [expr {$law_y - 3.13}]
    set y2 [expr {$law_y - 2.63}]
    stack 1 5 [expr {$x - 0.44}] [expr {$y1 + 0.06}] [expr {$x + 0.44}] [expr {$y2 - 0.06}]
    rect m5 [expr {$x - 0.6}] [expr {$band - 0.5}] [expr {$x + 0.6}] $y2
}

# threshold row, upside down, half a pitch off the law row
set threshold_count [llength $threshold_row]
set t_left [expr {[threshold_x 0] - 3.15}]
set t_right [expr {[threshold_x [expr {$threshold_count - 1}]] + 3.15}]
for {set index 0} {$index < $threshold_count} {incr index} {
    place npn13G2 [threshold_x $index] $threshold_y v
}
tap psd $t_left [expr {$threshold_y - 3.58}] $t_right [expr {$threshold_y - 3.08}]
tap psd $t_left [expr {$threshold_y + 2.63}] $t_right [expr {$threshold_y + 3.13}]
tap psd $t_left [expr {$threshold_y - 3.58}] [expr {$t_left + 0.5}] [expr {$threshold_y + 3.13}]
tap psd [expr {$t_right - 0.5}] [expr {$threshold_y - 3.58}] $t_right [expr {$threshold_y + 3.13}]
foreach x [list $t_left [expr {$t_right - 0.5}]] {
    rect m1 $x [expr {$law_y + 3.08}] [expr {$x + 0.5}] [expr {$threshold_y - 3.08}]
}

for {set index 0} {$index < $threshold_count} {incr index} {
    set x [threshold_x $index]
    set y $threshold_y
    switch [lindex $threshold_row $index] {
        X {
            rect m1 [expr {$x - 0.925}] [expr {$y - 3.2}] [expr {$x + 0.925}] [expr {$y - 1.01}]
            rect m1 [expr {$x - 0.975}] [expr {$y + 1.02}] [expr {$x + 0.975}] [expr {$y + 2.75}]
            rect m2 [expr {$x - 0.3}] [expr {$y + 0.785}] [expr {$x + 0.3}] [expr {$y + 3.13}]
            cut via1 [expr {$x - 0.25}] [expr {$y + 2.68}] [expr {$x + 0.25}] [expr {$y + 3.08}]
        }
        T {
            # collector down to dc, base up to dbt, emitter up to et in Metal4
            rect m1 [expr {$x - 0.925}] [expr {$y - 2.6}] [expr {$x + 0.925}] [expr {$y - 1.01}]
            rect m2 [expr {$x - 0.925}] [expr {$dc_y - 0.4}] [expr {$x + 0.925}] [expr {$y - 1.01}]
            cut via1 [expr {$x - 0.865}] [expr {$y - 2.54}] [expr {$x + 0.865}] [expr {$y - 1.07}]
            cut via2 [expr {$x - 0.865}] [expr {$dc_y - 0.34}] [expr {$x + 0.865}] [expr {$dc_y + 0.34}]
            rect m1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 2.15}]
            rect m2 [expr {$x - 0.925}] [expr {$y + $base_m2_edge}] [expr {$x + 0.925}] [expr {$dbt_y + 0.3}]
            cut via1 [expr {$x - 0.865}] [expr {$y + $base_via1_edge}] [expr {$x + 0.865}] [expr {$y + 2.09}]
            cut via2 [expr {$x - 0.865}] [expr {$dbt_y - 0.24}] [expr {$x + 0.865}] [expr {$dbt_y + 0.24}]
            rect m3 [expr {$x - 0.925}] [expr {$y - 0.785}] [expr {$x + 0.925}] [expr {$y + 0.77}]
            rect m4 [expr {$x - 0.925}] [expr {$y - 0.785}] [expr {$x + 0.925}] [expr {$y + 0.77}]
            cut via2 [expr {$x - 0.865}] [expr {$y - 0.725}] [expr {$x + 0.865}] [expr {$y + 0.71}]
            cut via3 [expr {$x - 0.865}] [expr {$y - 0.725}] [expr {$x + 0.865}] [expr {$y + 0.71}]
            vwire m4 $x $y [expr {$et_y + 0.4}] 0.8
            cut via3 [expr {$x - 0.34}] [expr {$et_y - 0.34}] [expr {$x + 0.34}] [expr {$et_y + 0.34}]
        }
    }
}
set first_t [threshold_x 1]
set east_dbt [expr {$right_col + 11.8}]
set east_et [expr {$right_col + 13.85}]
hwire m3 [expr {$first_t - 1.0}] [expr {$east_dbt + 0.5}] $dbt_y 0.6
hwire m3 [expr {$first_t - 1.0}] [expr {$east_et + 0.5}] $et_y 0.8

# transistors, left to right: kill, start-up, series, mirror, xm5, cascode
set mos_x(mkill) [expr {0.75 + 0.5 + [active_half mkill]}]
set mos_x(mst) [expr {$mos_x(mkill) + [active_half mkill] + 0.5 + [active_half mst]}]
set ms_well_left [expr {$mos_x(mst) + [active_half mst] + 0.74}]
set ms_tie [list [expr {$ms_well_left + 0.62}] [expr {$ms_well_left + 1.02}]]
set mos_x(ms) [expr {[lindex $ms_tie 1] + 0.45 + [active_half ms]}]
set ms_well_right [expr {$mos_x(ms) + [active_half ms] + 0.62}]
set mirror_well_left [expr {$ms_well_right + 1.9}]
set mirror_tie_left [list [expr {$mirror_well_left + 0.24}] [expr {$mirror_well_left + 0.64}]]
set mos_x(mirror) [expr {[lindex $mirror_tie_left 1] + 0.45 + [active_half mirror]}]
set mirror_tie_right [list [expr {$mos_x(mirror) + [active_half mirror] + 0.45}] \
    [expr {$mos_x(mirror) + [active_half mirror] + 0.85}]]
set mos_x(m5) [expr {[lindex $mirror_tie_right 1] + 0.45 + [active_half m5]}]
set mirror_well_right [expr {$mos_x(m5) + [active_half m5] + 0.31}]
set mos_x(mc) [expr {$mirror_well_right + 0.75 + [active_half mc]}]
set mc_tie [list [expr {$mos_x(mc) + [active_half mc] + 0.45}] [expr {$mos_x(mc) + [active_half mc] + 0.85}]]
foreach name {mkill mst ms mirror mc} {
    place $cell($name) $mos_x($name) $mos_y
}
place $cell(m5) $mos_x(m5) $vddb_y
set finger_low [expr {$mos_y - $finger_half}]
set finger_high [expr {$mos_y + $finger_half}]

# wells and ties
rect nwell $ms_well_left [expr {$mos_y - $finger_half - 0.62}] $ms_well_right [expr {$mos_y + $finger_half + 0.62}]
tap hvnsd [lindex $ms_tie 0] $finger_low [lindex $ms_tie 1] $finger_high
rect nwell $mirror_well_left [expr {$mos_y - $finger_half - 0.31}] $mirror_well_right [expr {$mos_y + $finger_half + 0.31}]
tap nsd [lindex $mirror_tie_left 0] $finger_low [lindex $mirror_tie_left 1] $finger_high
tap nsd [lindex $mirror_tie_right 0] $finger_low [lindex $mirror_tie_right 1] $finger_high
tap hvpsd 0.3 $finger_low 0.75 $finger_high
tap hvpsd [lindex $mc_tie 0] $finger_low [lindex $mc_tie 1] $finger_high
rect m1 0.3 [expr {$law_y + 3.08}] 0.75 $finger_low
rect m1 [lindex $mc_tie 0] [expr {$law_y + 3.08}] [lindex $mc_tie 1] $finger_low

# metal3 rows over the transistors
set ms_first [stripe ms 0]
set ms_last [stripe ms $ms_fingers]
set mirror_last [stripe mirror $mirror_fingers]
hwire m3 [expr {$ms_first - 0.3}] [expr {$mirror_last - 0.5}] $q_y 1.2
hwire m3 [expr {[stripe mirror 6] - 0.3}] [expr {[stripe mc [expr {$mc_fingers - 1}]] + 0.3}] $p_y 0.8
set vddb_drop [expr {$mos_x(mc) - 1.5}]
hwire m3 0.0 [expr {$vddb_drop + 0.5}] $vddb_y 1.6
hwire m3 [expr {$mos_x(mkill) - 0.5}] [expr {$ms_last + 0.3}] $nodea_y 1.2

# series switch: sources to q, drains to node A
for {set index 0} {$index <= $ms_fingers} {incr index} {
    if {$index % 2} {
        stripe_to_row ms $index $nodea_y 1.2
    } else {
        stripe_to_row ms $index $q_y 1.2
    }
}

# mirror: odd stripes and the dummy ends to vddb, drains to q or p
for {set index 0} {$index <= $mirror_fingers} {incr index} {
    if {$index % 2 || $index == 0 || $index == $mirror_fingers} {
        stripe_to_row mirror $index $vddb_y 1.6
    } elseif {[lindex $mirror_units [expr {($index - 2) / 2}]] eq "B"} {
        stripe_to_row mirror $index $p_y 0.8
    } else {
        stripe_to_row mirror $index $q_y 1.2
    }
}

# mirror gates: active fingers on one bar, joined to the xm0 drains; dummy gates to their outer stripes
set pad_low [expr {$mos_y + $finger_half + 0.14}]
set pad_high [expr {$mos_y + $finger_half + 0.30}]
rect m1 [expr {[gate_x mirror 1] - 0.23}] $pad_low [expr {[gate_x mirror [expr {$mirror_fingers - 2}]] + 0.23}] [expr {$pad_high + 0.15}]
for {set index 2} {$index <= $mirror_fingers - 2} {incr index 2} {
    if {[lindex $mirror_units [expr {($index - 2) / 2}]] eq "B"} {
        set x [stripe mirror $index]
        rect m1 [expr {$x - 0.15}] [expr {$finger_high - 0.1}] [expr {$x + 0.15}] $pad_low
    }
}
for {set index 0} {$index < $mirror_fingers} {incr index} {
    set g [gate_x mirror $index]
    rect m1 [expr {$g - 0.23}] [expr {$mos_y - $finger_half - 0.42}] [expr {$g + 0.23}] [expr {$mos_y - $finger_half - 0.14}]
}
foreach {outer gate} [list 0 0 $mirror_fingers [expr {$mirror_fingers - 1}]] {
    set x [stripe mirror $outer]
    set g [gate_x mirror $gate]
    rect m1 [expr {$x - 0.15}] [expr {$finger_high - 0.1}] [expr {$x + 0.15}] $pad_high
    rect m1 [expr {min($x - 0.15, $g - 0.23)}] $pad_low [expr {max($x + 0.15, $g + 0.23)}] $pad_high
}

# mirror well ties to vddb
foreach tie [list $mirror_tie_left $mirror_tie_right] {
    set x [expr {([lindex $tie 0] + [lindex $tie 1]) / 2.0}]
    stack 1 3 [expr {$x - 0.14}] [expr {$vddb_y - 0.6}] [expr {$x + 0.14}] [expr {$vddb_y + 0.6}]
}

# xm5: sources to vddb, gate down to p, drain up to the top edge as dbias
foreach index {0 2} {
    stripe_to_row m5 $index $vddb_y 1.6
}
set m5_x $mos_x(m5)
rect m1 [expr {$m5_x - 0.15}] [expr {$p_y - 0.38}] [expr {$m5_x + 0.15}] [expr {$vddb_y - 1.3}]
stack 1 3 [expr {$m5_x - 0.1}] [expr {$p_y - 0.32}] [expr {$m5_x + 0.1}] [expr {$p_y + 0.32}]
stack 2 4 [expr {$m5_x - 0.1}] [expr {$vddb_y + 1.1}] [expr {$m5_x + 0.1}] [expr {$vddb_y + 2.0}]
vwire m4 $m5_x [expr {$vddb_y + 1.04}] $block_top 0.6

# cascode: drains to p, sources to a row taken down to dc between law devices, gate to vddb
set x [expr {3.35 + 7.5 * $pitch}]
hwire m3 [expr {min($x, [stripe mc 0]) - 0.3}] [expr {[stripe mc $mc_fingers] + 0.3}] $q_y 1.2
for {set index 0} {$index <= $mc_fingers} {incr index} {
    if {$index % 2} {
        stripe_to_row mc $index $p_y 0.8
    } else {
        stripe_to_row mc $index $q_y 1.2
    }
}
vwire m4 $x [expr {$dc_y - 0.4}] [expr {$q_y + 0.6}] 0.6
via 3 [expr {$x - 0.24}] [expr {$dc_y - 0.34}] [expr {$x + 0.24}] [expr {$dc_y + 0.34}]
via 3 [expr {$x - 0.24}] [expr {$q_y - 0.5}] [expr {$x + 0.24}] [expr {$q_y + 0.5}]
set mc_gate [expr {$mos_y + $finger_half + 0.7}]
rect m1 [expr {$mos_x(mc) - 0.4}] [expr {$mos_y + $finger_half + 0.14}] [expr {$mos_x(mc) + 0.4}] [expr {$mc_gate + 0.26}]
via 1 [expr {$mos_x(mc) - 0.3}] [expr {$mc_gate - 0.2}] [expr {$mos_x(mc) + 0.3}] [expr {$mc_gate + 0.2}]
vwire m2 $mos_x(mc) [expr {$mc_gate - 0.26}] [expr {$top_line_y + 0.3}] 0.6
via 2 [expr {$mos_x(mc) - 0.24}] [expr {$top_line_y - 0.24}] [expr {$mos_x(mc) + 0.24}] [expr {$top_line_y + 0.24}]
stack 3 4 [expr {$vddb_drop - 0.4}] [expr {$vddb_y - 0.6}] [expr {$vddb_drop + 0.4}] [expr {$vddb_y + 0.6}]
vwire m4 $vddb_drop $vddb_y $top_line_y 0.8
stack 3 4 [expr {$vddb_drop - 0.4}] [expr {$top_line_y - 0.24}] [expr {$vddb_drop + 0.4}] [expr {$top_line_y + 0.24}]

# kill source to VSS
rect m1 0.3 [expr {$finger_low + 0.5}] [expr {[stripe mkill 0] + 0.15}] [expr {$finger_high - 0.5}]

# start-up: drain to vddb, source to node A, gate to st
stripe_to_row mst 0 $vddb_y 1.6
stripe_to_row mst 1 $nodea_y 1.2
set st_x [stripe mkill 1]
set st_pad_high [expr {$mos_y + $finger_half + 0.55}]
rect m1 [expr {$st_x - 0.15}] [expr {$finger_high - 0.1}] [expr {$st_x + 0.15}] $st_pad_high
rect m1 [expr {$st_x - 0.15}] [expr {$mos_y + $finger_half + 0.045}] [expr {$mos_x(mst) + 0.415}] $st_pad_high
via 1 [expr {$st_x - 0.1}] [expr {$mos_y + $finger_half + 0.2}] [expr {$st_x + 0.1}] [expr {$mos_y + $finger_half + 0.45}]

# kill gate (bottom) up to node A in Metal4
rect m1 [expr {$mos_x(mkill) - 0.69}] [expr {$mos_y - $finger_half - 0.5}] [expr {$mos_x(mkill) + 0.69}] [expr {$mos_y - $finger_half - 0.045}]
stack 1 4 [expr {$mos_x(mkill) - 0.3}] [expr {$mos_y - $finger_half - 0.44}] [expr {$mos_x(mkill) + 0.3}] [expr {$mos_y - $finger_half - 0.105}]
vwire m4 $mos_x(mkill) [expr {$mos_y - $finger_half - 0.5}] [expr {$nodea_y + 0.5}] 0.6
via 3 [expr {$mos_x(mkill) - 0.24}] [expr {$nodea_y - 0.5}] [expr {$mos_x(mkill) + 0.24}] [expr {$nodea_y + 0.5}]

# series gate pd and its well VDD up to the top edge
set ms_gate_x [expr {$mos_x(ms) + 2.0}]
rect m1 [expr {$ms_gate_x - 0.4}] [expr {$mos_y + $finger_half + 0.14}] [expr {$ms_gate_x + 0.4}] [expr {$mos_y + $finger_half + 0.96}]
stack 1 4 [expr {$ms_gate_x - 0.3}] [expr {$mos_y + $finger_half + 0.5}] [expr {$ms_gate_x + 0.3}] [expr {$mos_y + $finger_half + 0.9}]
vwire m4 $ms_gate_x [expr {$mos_y + $finger_half + 0.44}] $block_top 0.6
set vdd_x [expr {([lindex $ms_tie 0] + [lindex $ms_tie 1]) / 2.0}]
rect m1 [expr {$vdd_x - 0.2}] $finger_high [expr {$vdd_x + 0.2}] [expr {$mos_y + $finger_half + 1.2}]
stack 1 4 [expr {$vdd_x - 0.3}] [expr {$mos_y + $finger_half + 0.6}] [expr {$vdd_x + 0.3}] [expr {$mos_y + $finger_half + 1.2}]
vwire m4 $vdd_x [expr {$mos_y + $finger_half + 0.6}] $block_top 0.6

# node A from the cap's top plate to the row, in TopMetal1 over the law row
set nodea_x [expr {($mos_x(ms) + $ms_first) / 2.0}]
rect m6 [expr {$nodea_x - 2.1}] [expr {$band - 2.0}] [expr {$nodea_x + 2.1}] [expr {$nodea_y + 1.2}]
top_via [expr {$nodea_x - 1.7}] [expr {$nodea_y - 0.85}] [expr {$nodea_x + 1.7}] [expr {$nodea_y + 0.85}]
cut via4 [expr {$nodea_x - 1.4}] [expr {$nodea_y - 0.5}] [expr {$nodea_x + 1.4}] [expr {$nodea_y + 0.5}]
rect m4 [expr {$nodea_x - 1.5}] [expr {$nodea_y - 0.6}] [expr {$nodea_x + 1.5}] [expr {$nodea_y + 0.6}]
cut via3 [expr {$nodea_x - 1.4}] [expr {$nodea_y - 0.5}] [expr {$nodea_x + 1.4}] [expr {$nodea_y + 0.5}]

# start-up resistor along the top: st on the left, vddb on the right
set rst_x [expr {0.6 + [poly_half rst]}]
place $cell(rst) $rst_x $rst_y 90
set rst_left [expr {$rst_x - [head rst]}]
set rst_right [expr {$rst_x + [head rst]}]
vwire m2 $st_x [expr {$mos_y + $finger_half - 0.2}] [expr {$rst_y + 0.18}] 0.3
hwire m2 $rst_left $st_x $rst_y 0.36
via 2 [expr {$rst_right - 0.12}] [expr {$rst_y - 0.12}] [expr {$rst_right + 0.12}] [expr {$rst_y + 0.12}]
hwire m3 [expr {$vddb_drop - 0.4}] [expr {$rst_right + 0.2}] $top_line_y 0.6
vwire m3 $rst_right $top_line_y $rst_y 0.4

# resistor line: vddb, xrv, vb, xrta, vbadj, xrtb, VSS, then xrdb
set cursor 0.6
foreach name {rv rta rtb rdb} {
    set res_x($name) [expr {$cursor + [poly_half $name]}]
    place $cell($name) $res_x($name) $line_y 90
    set cursor [expr {$res_x($name) + [poly_half $name] + 1.0}]
}
proc end {name side} {
    return [expr {$::res_x($name) + $side * [head $name]}]
}
proc jog {x_from x_to y} {
    via 2 [expr {$x_from - 0.12}] [expr {$y - 0.12}] [expr {$x_from + 0.12}] [expr {$y + 0.12}]
    hwire m3 [expr {min($x_from, $x_to) - 0.2}] [expr {max($x_from, $x_to) + 0.2}] $y 0.6
}

# vddb up the left edge
set x [end rv -1]
jog $x $x $line_y
via 3 [expr {$x - 0.12}] [expr {$line_y - 0.12}] [expr {$x + 0.12}] [expr {$line_y + 0.12}]
vwire m4 $x [expr {$line_y - 0.3}] [expr {$vddb_y + 0.5}] 0.6
via 3 [expr {$x - 0.24}] [expr {$vddb_y - 0.5}] [expr {$x + 0.24}] [expr {$vddb_y + 0.5}]

# vb and vbadj up between law devices
foreach {left right boundary track} [list rv rta 3.5 $vb_y rta rtb 4.5 $vbadj_y] {
    set joint [expr {([end $left 1] + [end $right -1]) / 2.0}]
    hwire m2 [end $left 1] [end $right -1] $line_y 0.36
    set x [expr {3.35 + $boundary * $pitch}]
    jog $joint $x $line_y
    via 3 [expr {$x - 0.12}] [expr {$line_y - 0.12}] [expr {$x + 0.12}] [expr {$line_y + 0.12}]
    vwire m4 $x [expr {$line_y - 0.3}] [expr {$track + 0.3}] 0.6
    via 3 [expr {$x - 0.24}] [expr {$track - 0.24}] [expr {$x + 0.24}] [expr {$track + 0.24}]
}
hwire m3 [expr {3.35 + 4.5 * $pitch - 0.3}] [expr {$cvb2_x - $cvb2_span / 2.0 - 0.3}] $vbadj_y 0.6

# VSS end of the divider
set x [end rtb 1]
stack 2 5 [expr {$x - 0.12}] [expr {$line_y - 0.12}] [expr {$x + 0.12}] [expr {$line_y + 0.12}]
rect m5 [expr {$x - 0.4}] [expr {$band - 0.5}] [expr {$x + 0.4}] [expr {$line_y + 0.3}]

# xrdb: vb up at a boundary, db straight up to its track
set x [end rdb -1]
set boundary_x [expr {3.35 + 10.5 * $pitch}]
jog $x $boundary_x $line_y
via 3 [expr {$boundary_x - 0.12}] [expr {$line_y - 0.12}] [expr {$boundary_x + 0.12}] [expr {$line_y + 0.12}]
vwire m4 $boundary_x [expr {$line_y - 0.3}] [expr {$vb_y + 0.3}] 0.6
via 3 [expr {$boundary_x - 0.24}] [expr {$vb_y - 0.24}] [expr {$boundary_x + 0.24}] [expr {$vb_y + 0.24}]
set x [end rdb 1]
vwire m2 $x [expr {$line_y - 0.18}] [expr {$db_y + 0.3}] 0.36
cut via2 [expr {$x - 0.12}] [expr {$db_y - 0.24}] [expr {$x + 0.12}] [expr {$db_y + 0.24}]

# emitter chain: ed, xreu, eb, xre, dete, xret, et
set res_x(reu) [expr {[law_x 14] + [head reu]}]
set res_x(re) [expr {$res_x(reu) + [poly_half reu] + 1.0 + [poly_half re]}]
# xret sits between two law collector straps, clear of both with its 2 um heads
set res_x(ret) [expr {max($res_x(re) + [poly_half re] + 1.0 + [poly_half ret], ([law_x 15] + [law_x 16]) / 2.0)}]
foreach name {reu re ret} {
    place $cell($name) $res_x($name) $line_y 90
}
set x [end reu -1]
vwire m2 $x [expr {$line_y - 0.43}] [expr {$ed_y + 0.4}] 0.36
cut via2 [expr {$x - 0.12}] [expr {$ed_y - 0.34}] [expr {$x + 0.12}] [expr {$ed_y + 0.34}]
set eb_x [expr {([end reu 1] + [end re -1]) / 2.0}]
rect m2 [expr {[end reu 1] - 0.18}] [expr {$line_y - 0.43}] [expr {[end re -1] + 0.18}] [expr {$line_y + 0.43}]
set dete_x [expr {([end re 1] + [end ret -1]) / 2.0}]
rect m2 [expr {[end re 1] - 0.18}] [expr {$line_y - 0.43}] [expr {[end ret -1] + 0.18}] [expr {$line_y + 0.43}]
via 2 [expr {$dete_x - 0.3}] [expr {$line_y - 0.3}] [expr {$dete_x + 0.3}] [expr {$line_y + 0.3}]
hwire m2 [end ret 1] [expr {$east_et + 0.3}] $line_y 0.36

# top plates of xce and xcet down to their nets
proc landing {x y} {
    # TopVia1 below, via stack to Metal2 above it
    top_via [expr {$x - 0.35}] $y [expr {$x + 0.35}] [expr {$y + 0.62}]
    rect m5 [expr {$x - 0.35}] $y [expr {$x + 0.35}] [expr {$::line_y + 0.35}]
    stack 2 5 [expr {$x - 0.25}] [expr {$::line_y - 0.25}] [expr {$x + 0.25}] [expr {$::line_y + 0.25}]
}
set landing_y [expr {$band + 0.25}]
rect m6 [expr {$eb_x - 0.85}] [expr {$band - 2.0}] [expr {$eb_x + 0.85}] [expr {$landing_y + 0.94}]
landing $eb_x $landing_y
rect m6 [expr {$east_et - 0.85}] [expr {$band - 2.0}] [expr {$east_et + 0.85}] [expr {$landing_y + 0.94}]
landing $east_et $landing_y
vwire m4 $east_et $line_y [expr {$et_y + 0.4}] 0.6
via 3 [expr {$east_et - 0.24}] [expr {$et_y - 0.34}] [expr {$east_et + 0.24}] [expr {$et_y + 0.34}]

# lower caps: top plates out to Metal5 islands, then up in Metal4
set cvb_top [expr {$cvb_x + $cvb_side / 2.0 - 0.2}]
rect m6 [expr {$cvb_top - 0.5}] [expr {$cvb_y - 1.0}] [expr {$vb_x + 0.63}] [expr {$cvb_y + 1.0}]
top_via [expr {$vb_x - 0.31}] [expr {$cvb_y - 0.31}] [expr {$vb_x + 0.31}] [expr {$cvb_y + 0.31}]
via 4 [expr {$vb_x - 0.1}] [expr {$cvb_y - 0.1}] [expr {$vb_x + 0.1}] [expr {$cvb_y + 0.1}]
vwire m4 $vb_x [expr {$cvb_y - 0.31}] [expr {$vb_y + 0.3}] 0.6
via 3 [expr {$vb_x - 0.24}] [expr {$vb_y - 0.24}] [expr {$vb_x + 0.24}] [expr {$vb_y + 0.24}]

set cdc_top [expr {$cdc_x - $cdc_side / 2.0 + 0.2}]
set cdc_land [expr {$cdc_y + 1.0}]
rect m6 [expr {$dc_x - 0.63}] [expr {$cdc_land - 1.0}] [expr {$cdc_top + 0.5}] [expr {$cdc_land + 1.0}]
top_via [expr {$dc_x - 0.31}] [expr {$cdc_land - 0.31}] [expr {$dc_x + 0.31}] [expr {$cdc_land + 0.31}]
via 4 [expr {$dc_x - 0.1}] [expr {$cdc_land - 0.1}] [expr {$dc_x + 0.1}] [expr {$cdc_land + 0.1}]
vwire m4 $dc_x [expr {$cdc_land - 0.31}] [expr {$dc_y + 0.4}] 0.6
via 3 [expr {$dc_x - 0.24}] [expr {$dc_y - 0.34}] [expr {$dc_x + 0.24}] [expr {$dc_y + 0.34}]

set cvb2_left [expr {$cvb2_x - $cvb2_span / 2.0}]
set land_x [expr {$cvb2_left - 0.6}]
rect m6 [expr {$land_x - 0.63}] [expr {$vbadj_y - 0.85}] [expr {$cvb2_left + 1.3}] [expr {$vbadj_y + 0.85}]
top_via [expr {$land_x - 0.31}] [expr {$vbadj_y - 0.31}] [expr {$land_x + 0.31}] [expr {$vbadj_y + 0.31}]
via 4 [expr {$land_x - 0.1}] [expr {$vbadj_y - 0.1}] [expr {$land_x + 0.1}] [expr {$vbadj_y + 0.1}]
via 3 [expr {$land_x - 0.1}] [expr {$vbadj_y - 0.1}] [expr {$land_x + 0.1}] [expr {$vbadj_y + 0.1}]

# bottom plates of the sense caps
set cs_right [expr {$cs_x + $cs_span / 2.0}]
set db_x [expr {$cs_right - 0.3}]
via 4 [expr {$db_x - 0.1}] [expr {$cs_y + 2.0}] [expr {$db_x + 0.1}] [expr {$cs_y + 8.0}]
vwire m4 $db_x [expr {$cs_y + 1.94}] [expr {$db_y + 0.3}] 0.6
via 3 [expr {$db_x - 0.24}] [expr {$db_y - 0.24}] [expr {$db_x + 0.24}] [expr {$db_y + 0.24}]

set csb_top_edge [expr {$csb_y + $csb_span / 2.0}]
via 4 [expr {$east_dbt - 1.5}] [expr {$csb_top_edge - 0.4}] [expr {$east_dbt + 1.5}] [expr {$csb_top_edge - 0.2}]
vwire m4 $east_dbt [expr {$csb_top_edge - 0.46}] [expr {$dbt_y + 0.3}] 0.6
via 3 [expr {$east_dbt - 0.24}] [expr {$dbt_y - 0.24}] [expr {$east_dbt + 0.24}] [expr {$dbt_y + 0.24}]

# sense: both top plates joined over the gap
set cs_plate [expr {$cs_x + $cs_side / 2.0 - 0.5}]
set csb_plate [expr {$csb_x - $csb_side / 2.0 + 0.5}]
set sense_y [expr {($cs_y + $csb_y) / 2.0}]
rect m6 $cs_plate [expr {$sense_y - 2.0}] $csb_plate [expr {$sense_y + 2.0}]

# xrdbt between the vbadj and dbt tracks
set rdbt_x [expr {$t_right + 3.0}]
set rdbt_y [expr {$vbadj_y + 0.7 + [head rdbt]}]
place $cell(rdbt) $rdbt_x $rdbt_y
vwire m2 $rdbt_x [expr {$vbadj_y - 0.3}] [expr {$rdbt_y - [head rdbt]}] 0.36
cut via2 [expr {$rdbt_x - 0.12}] [expr {$vbadj_y - 0.24}] [expr {$rdbt_x + 0.12}] [expr {$vbadj_y + 0.24}]
vwire m2 $rdbt_x [expr {$rdbt_y + [head rdbt]}] [expr {$dbt_y + 0.3}] 0.36
cut via2 [expr {$rdbt_x - 0.12}] [expr {$dbt_y - 0.24}] [expr {$rdbt_x + 0.12}] [expr {$dbt_y + 0.24}]

# reference resistor with its two ports at the right edge
set rave_x [expr {$block_right - 4.0}]
set rave_y [expr {$line_y + 2.6}]
place $cell(rave) $rave_x $rave_y
set rave_head [head rave]
set rave_pad [expr {[lindex $res(rave) 0] / 2.0 - 0.07}]
foreach {side port} {-1 avep 1 ref} {
    set y1 [expr {$rave_y + $side * ($rave_head - 0.185)}]
    set y2 [expr {$rave_y + $side * ($rave_head + 1.4)}]
    rect m2 [expr {$rave_x - $rave_pad}] $y1 [expr {$rave_x + $rave_pad}] $y2
    set middle [expr {$rave_y + $side * ($rave_head + 0.8)}]
    via 2 [expr {$rave_x - $rave_pad + 0.08}] [expr {$middle - 0.5}] [expr {$rave_x + $rave_pad - 0.08}] [expr {$middle + 0.5}]
    hwire m3 [expr {$rave_x - $rave_pad + 0.02}] $block_right $middle 1.2
    set port_y($port) $middle
}

# cuts
foreach entry $cuts {
    lassign $entry type x1 y1 x2 y2
    rect $type $x1 $y1 $x2 $y2
}

# ports
label_at VSS m5 [expr {$cave_right / 2.0}] [expr {$band - 0.4}]
label_at nodea m6 $nodea_x [expr {$band + 5.0}]
label_at sense m6 [expr {($cs_plate + $csb_plate) / 2.0}] $sense_y
label_at vbadj m3 [expr {3.35 + 4.5 * $pitch + 0.5}] $vbadj_y
label_at vddb m3 0.3 $vddb_y
label_at dete m3 $dete_x $line_y
label_at avep m3 [expr {$block_right - 0.3}] $port_y(avep)
label_at ref m3 [expr {$block_right - 0.3}] $port_y(ref)
label_at pd m4 $ms_gate_x [expr {$block_top - 0.3}]
label_at VDD m4 $vdd_x [expr {$block_top - 0.3}]
label_at dbias m4 $m5_x [expr {$block_top - 0.3}]

select top cell
puts "bias_gen size [snap $block_right] x [snap $block_top] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
