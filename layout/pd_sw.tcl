# device sizes from design/pd_sw.spice: total width, length, fingers (um)
array set size {
    mp_in    {4    0.13 1}
    mn_in    {2    0.13 1}
    mp_en    {4    0.13 1}
    mn_en    {2    0.13 1}
    mn_pull  {0.15 10   1}
    mp_pdb   {1    0.13 1}
    mn_pdb   {0.15 2    1}
    mp_gate  {4    0.13 1}
    mn_gate  {8    0.45 1}
    mn_hold  {8    0.45 1}
    mp_nor1  {2    0.13 1}
    mp_nor2  {2    0.13 1}
    mn_nor1  {1    0.13 1}
    mn_nor2  {1    0.13 1}
    mn_shift {2    0.45 1}
    mp_weak  {0.3  3    1}
    mp_c1    {2    0.4  1}
    mn_c1    {0.5  0.45 1}
    mp_c2    {2    0.4  1}
    mn_c2    {4    0.45 1}
    mp_cd    {1    0.4  1}
    mn_cd    {2    0.45 1}
    mp_c3    {16   0.4  2}
    mn_c3    {4    0.45 1}
    mp_c4    {16   0.4  2}
    mn_c4    {40   0.45 4}
    mp_head  {3072 0.4  256}
    mn_rail  {2    0.45 1}
    mp_pass  {120  0.13 24}
    mn_ref   {20   0.13 4}
    mn_keep  {4    0.45 1}
    mn_clamp {64   0.45 16}
    mn_tie_enb  {0.3  1    1}
    mn_tie_gate {2    0.45 1}
    mn_pre   {2    0.45 1}
    mn_feed  {2    0.45 1}
    mp_dg    {0.15 4    1}
    mn_dg    {1    0.13 1}
    mn_dete  {20   0.13 4}
}
set head_rows 4
set head_halves 2
set pass_rows 2

# header trunks in TopMetal1 over the header (um)
set trunk_width 8.0

# port lines of the switched nets, half width (um)
set port_half 1.4

# source metal2 and metal3 of the reference clamp, width (um)
set source_width 0.5

# wiring pitches
set track_pitch 0.65
set bar_offset 0.5
set bar_track 0.75
set rail_height 1.6

# helpers

proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# vias are painted last, over their metal
set cuts {}
proc cut {level x1 y1 x2 y2} {
    global cuts
    set metals {m1 m2 m3 m4 m5 m6}
    foreach metal [lrange $metals [expr {$level - 1}] $level] {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    lappend cuts [list via$level $x1 $y1 $x2 $y2]
}

proc via {level x y} {
    cut $level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack, pads sized for the area rules
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y
    }
    set metals {m1 m2 m3 m4 m5 m6}
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc track {y x1 x2} {
    hwire m3 [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] $y 0.3
}

proc tap {kind x1 y1 x2 y2} {
    array set contact {psd psc nsd nsc hvpsd hvpsc hvnsd hvnsc}
    rect $kind $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact($kind) [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# devices

proc finger {name} {
    global size
    lassign $size($name) width length fingers
    return [expr {double($width) / $fingers}]
}

# the generator widens the ends of a finger under 0.3 um, which moves its contacts out
proc pitch {name} {
    global size
    set extra [expr {[finger $name] < 0.3 ? 0.44 : 0.38}]
    return [expr {[lindex $size($name) 1] + $extra}]
}

proc span {name} {
    global size geometry
    set per_row [expr {[lindex $size($name) 2] / [dict get $geometry($name) rows]}]
    return [expr {$per_row * [pitch $name] / 2.0}]
}

proc stripe {name index} {
    global geometry
    return [expr {[dict get $geometry($name) x] - [span $name] + $index * [pitch $name]}]
}

proc stripes {name} {
    global size geometry
    return [expr {[lindex $size($name) 2] / [dict get $geometry($name) rows]}]
}

# multi-row devices share gate rows
proc height {name {rows 1}} {
    return [expr {$rows * [finger $name] + ($rows - 1) * 0.44}]
}

proc top {name} {
    global geometry
    return [expr {[dict get $geometry($name) y] + [height $name [dict get $geometry($name) rows]] / 2.0}]
}

proc bottom {name} {
    global geometry
    return [expr {[dict get $geometry($name) y] - [height $name [dict get $geometry($name) rows]] / 2.0}]
}

proc center {name} {
    global geometry
    return [dict get $geometry($name) x]
}

proc record {name x y {rows 1}} {
    global geometry
    set geometry($name) [dict create x $x y $y rows $rows]
}

proc place {name type x y gate {rows 1}} {
    global size
    record $name $x $y $rows
    lassign $size($name) width length fingers
    set per_row [expr {$fingers / $rows}]
    set topc [expr {$gate eq "top" || $gate eq "both"}]
    set botc [expr {$gate eq "bottom" || $gate eq "both"}]

    # on a finger under 0.3 um the gate contact row is kept short and unjoined, because its
    # metal1 otherwise comes within 0.18 um of the widened source and drain contacts (M1.b)
    set narrow [expr {[finger $name] < 0.3}]
    set parameters [magic::gencell_defaults $type sg13g2 [list w [finger $name] l $length nf $per_row m $rows \
        guard 0 viagate 0 topc $topc botc $botc conn_gates [expr {!$narrow}] polycov [expr {$narrow ? 50 : 100}] \
        poverlap [expr {$rows > 1}] doports 0]]

    # one cell per device: the toolkit's hash of the parameters can give two sizes one cell name
    set cell pd_sw_$name
    cellname create $cell
    pushstack $cell
    sg13g2::${type}_draw $parameters
    popstack
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# source or drain stripes carried to y
# The other metal is lengthened too, because narrow fingers leave it under the area rules.
# On a multi-row device metal2 starts in the farthest row and crosses the gate rows.
proc extend {name parity y layer} {
    global geometry
    set middle [dict get $geometry($name) y]
    set toward [expr {$y > $middle ? 1 : -1}]
    set middle [expr {$middle - $toward * ([height $name [dict get $geometry($name) rows]] - [finger $name]) / 2.0}]
    for {set index $parity} {$index <= [stripes $name]} {incr index 2} {
        set x [stripe $name $index]
        if {$layer eq "m1"} {
            vwire m1 $x $middle $y 0.26
            vwire m2 $x $middle [expr {$middle + $toward * min(0.8, abs($y - $middle))}] 0.2
        } else {
            vwire m2 $x $middle $y 0.2
            vwire m1 $x $middle [expr {$middle - $toward * 0.3}] 0.3
        }
    }
}

# drain bar in metal2
proc bar {name parity y {x ""}} {
    extend $name $parity $y m2
    set x1 [expr {[stripe $name $parity] - 0.15}]
    set last [expr {[stripes $name] - ([stripes $name] - $parity) % 2}]
    set x2 [expr {[stripe $name $last] + 0.15}]
    if {$x ne ""} {
        set x1 [expr {min($x1, $x - 0.15)}]
        set x2 [expr {max($x2, $x + 0.15)}]
    }
    hwire m2 $x1 $x2 $y 0.3
}

# gate row out in metal1
proc gate_out {name y x} {
    hwire m1 [center $name] $x $y 0.16
}

proc widest {names} {
    set most 0
    foreach name $names {
        set most [expr {max($most, [finger $name])}]
    }
    return $most
}

# column on one center line, drain joiner left, gate riser right
proc column {cursor names {rows 1}} {
    set half 0
    foreach name $names {
        set half [expr {max($half, [lindex $::size($name) 2] / $rows * [pitch $name] / 2.0)}]
    }
    set x [expr {$cursor + $half + 0.15}]
    return [dict create x $x left [expr {$x - $half}] right [expr {$x + $half + 0.6}] \
        next [expr {$x + $half + 0.6 + 0.2 + 0.5}]]
}

# column gates tied in metal1
proc gates {lower upper col} {
    set lower_gate [expr {[top $lower] + 0.22}]
    set upper_gate [expr {[bottom $upper] - 0.22}]
    set right [dict get $col right]
    gate_out $lower $lower_gate [expr {$right + 0.15}]
    gate_out $upper $upper_gate [expr {$right + 0.15}]
    vwire m1 $right $lower_gate $upper_gate 0.3
}

# inverter across a channel
proc pair {lower upper col lower_rail upper_rail} {
    set lower_bar [expr {[top $lower] + 0.22 + $::bar_offset}]
    set upper_bar [expr {[bottom $upper] - 0.22 - $::bar_offset}]
    set left [dict get $col left]
    bar $lower 0 $lower_bar $left
    bar $upper 0 $upper_bar $left
    vwire m2 $left $lower_bar $upper_bar 0.3
    extend $lower 1 $lower_rail m1
    extend $upper 1 $upper_rail m1
    gates $lower $upper $col
}

file delete -force build/gds/pd_sw.gds
drc off
cellname create pd_sw
load pd_sw

# rows, bottom to top: VDD_LOGIC rail, lv pmos, lv channel, lv nmos, VSS rail,
# hv nmos, hv channel, hv pmos, VDD rail; the header is on the right

set lv_pmos {mp_in mp_en mp_dg mp_pdb mp_gate mp_nor1 mp_nor2}
set lv_nmos {mn_pull mn_in mn_en mn_dg mn_pdb mn_nor1 mn_nor2 mn_dete mn_ref mn_tie_enb mn_tie_gate mn_pre mn_feed}
set logic_rail {0.4 1.6}
set lvp_top [expr {max([lindex $logic_rail 1] + 0.3 + [widest $lv_pmos], 1.0 + [height mp_pass $pass_rows])}]
set lv_pgate [expr {$lvp_top + 0.22}]
set lv_pbar [expr {$lv_pgate + $bar_offset}]

# lv channel tracks: pd_lv, supplies, en_lv, EN and dgate, enb, pdb, cl_lv, ref
set lv_t1 [expr {$lv_pbar + $bar_track}]
for {set index 2} {$index <= 8} {incr index} {
    set lv_t$index [expr {$lv_t1 + ($index - 1) * $track_pitch}]
}
set lv_nbar [expr {$lv_t8 + $bar_track}]
set lv_ngate [expr {$lv_nbar + $bar_offset}]
set lvn_bottom [expr {$lv_ngate + 0.22}]
set vss_bottom [expr {$lvn_bottom + [widest $lv_nmos] + 0.4}]
set vss_top [expr {$vss_bottom + $rail_height}]
set hvn_top [expr {$vss_top + 0.4 + [widest {mn_shift mn_c1 mn_c2 mn_cd mn_c3 mn_c4 mn_rail mn_keep mn_gate mn_hold mn_clamp}]}]
set hv_ngate [expr {$hvn_top + 0.22}]
set hv_nbar [expr {$hv_ngate + $bar_offset}]
set hv_t1 [expr {$hv_nbar + $bar_track}]
set hv_t2 [expr {$hv_t1 + $track_pitch}]
set hv_t3 [expr {$hv_t2 + $track_pitch}]
set hv_t4 [expr {$hv_t3 + $track_pitch}]
set hv_pbar [expr {$hv_t4 + $bar_track}]
set hv_pgate [expr {$hv_pbar + $bar_offset}]
set hvp_bottom [expr {$hv_pgate + 0.22}]
set vdd_bottom [expr {$hvp_bottom + [widest {mp_weak mp_c1 mp_c2 mp_cd mp_c3 mp_c4}] + 0.4}]
set vdd_top [expr {$vdd_bottom + 1.2}]

# hv columns
set cursor 2.4
foreach {label nmos pmos} {sh mn_shift mp_weak c1 mn_c1 mp_c1 c2 mn_c2 mp_c2 cd mn_cd mp_cd c3 mn_c3 mp_c3 c4 mn_c4 mp_c4} {
    set col($label) [column $cursor [list $nmos $pmos]]
    set x [dict get $col($label) x]
    place $nmos sg13_hv_nmos $x [expr {$hvn_top - [finger $nmos] / 2.0}] top
    place $pmos sg13_hv_pmos $x [expr {$hvp_bottom + [finger $pmos] / 2.0}] bottom
    set cursor [dict get $col($label) next]
}
foreach {label name} {rail mn_rail keep mn_keep ngate mn_gate hold mn_hold} {
    set col($label) [column $cursor $name]
    place $name sg13_hv_nmos [dict get $col($label) x] [expr {$hvn_top - [finger $name] / 2.0}] top
    set cursor [dict get $col($label) next]
}

# lv columns, the EN pull-down first
set col(pull) [column 1.4 mn_pull]
place mn_pull sg13_lv_nmos [dict get $col(pull) x] [expr {$lvn_bottom + [finger mn_pull] / 2.0}] bottom
set cursor [dict get $col(pull) next]
foreach {label nmos pmos} {in mn_in mp_in en mn_en mp_en dg mn_dg mp_dg pdb mn_pdb mp_pdb} {
    set col($label) [column $cursor [list $nmos $pmos]]
    set x [dict get $col($label) x]
    place $pmos sg13_lv_pmos $x [expr {$lvp_top - [finger $pmos] / 2.0}] top
    place $nmos sg13_lv_nmos $x [expr {$lvn_bottom + [finger $nmos] / 2.0}] bottom
    set cursor [dict get $col($label) next]
}
set col(pgate) [column $cursor mp_gate]
place mp_gate sg13_lv_pmos [dict get $col(pgate) x] [expr {$lvp_top - [finger mp_gate] / 2.0}] top
set cursor [dict get $col(pgate) next]
foreach {label nmos pmos} {nor1 mn_nor1 mp_nor1 nor2 mn_nor2 mp_nor2} {
    set col($label) [column $cursor [list $nmos $pmos]]
    set x [dict get $col($label) x]
    place $pmos sg13_lv_pmos $x [expr {$lvp_top - [finger $pmos] / 2.0}] top
    place $nmos sg13_lv_nmos $x [expr {$lvn_bottom + [finger $nmos] / 2.0}] bottom
    set cursor [dict get $col($label) next]
}
set logic_well_right 0
foreach name $lv_pmos {
    set logic_well_right [expr {max($logic_well_right, [center $name] + [span $name] + 0.15 + 0.35)}]
}
set logic_drop [expr {$logic_well_right + 1.0}]
set nodea_well_left [expr {$logic_well_right + 2.0}]
set nodea_tie [expr {$nodea_well_left + 0.5}]
set col(pass) [column [expr {$nodea_well_left + 1.3}] mp_pass $pass_rows]
place mp_pass sg13_lv_pmos [dict get $col(pass) x] [expr {$lvp_top - [height mp_pass $pass_rows] / 2.0}] top $pass_rows
set nodea_well_right [expr {[dict get $col(pass) x] + [span mp_pass] + 0.15 + 0.4}]

foreach name {dete ref} {
    set col($name) [column $cursor mn_$name]
    place mn_$name sg13_lv_nmos [dict get $col($name) x] [expr {$lvn_bottom + [finger mn_$name] / 2.0}] bottom
    set cursor [dict get $col($name) next]
}

# ties of the lv gates to VDD_LOGIC, hv devices spaced for the thick-oxide marker, gates on top
set cursor [expr {$cursor + 0.8}]
foreach name {tie_enb tie_gate} {
    set col($name) [column $cursor mn_$name]
    place mn_$name sg13_hv_nmos [dict get $col($name) x] [expr {$lvn_bottom + [finger mn_$name] / 2.0}] top
    set cursor [dict get $col($name) next]
}

# precharge pair over the pass switch
# The nodea stripe of xmn_feed runs down past the pass gate riser, so the pair moves right when
# that stripe would come too close to it.
set pre_start $cursor
for {set attempt 0} {$attempt < 4} {incr attempt} {
    set col(pre) [column $pre_start mn_pre]
    set col(feed) [column [dict get $col(pre) next] mn_feed]
    set feed_nodea [expr {[dict get $col(feed) x] + [pitch mn_feed] / 2.0}]
    if {abs($feed_nodea - [dict get $col(pass) right]) >= 0.7} {
        break
    }
    set pre_start [expr {$pre_start + 0.7}]
}
foreach name {pre feed} {
    place mn_$name sg13_hv_nmos [dict get $col($name) x] [expr {$lvn_bottom + [finger mn_$name] / 2.0}] bottom
}

# header on the right
set transfer [expr {[dict get $col(hold) right] + 0.9}]
set rail_drop [expr {$transfer + 0.8}]

# reference clamp of the VDD domain in the hv nmos row, over xmn_ref, gate on top
set clamp_half [expr {[lindex $size(mn_clamp) 2] * [pitch mn_clamp] / 2.0}]
set clamp_x [expr {max([center mn_ref], $rail_drop + 1.0 + $clamp_half)}]
set col(clamp) [column [expr {$clamp_x - $clamp_half - 0.15}] mn_clamp]
place mn_clamp sg13_hv_nmos [dict get $col(clamp) x] [expr {$hvn_top - [finger mn_clamp] / 2.0}] top

set head_x [expr {max($rail_drop + 0.6, $nodea_well_right + 2.0, [dict get $col(feed) right] + 0.8,
    [dict get $col(clamp) right] + 0.8) + 2.9}]
set head_finger [finger mp_head]
set head_pitch [expr {$head_finger + 0.44}]
set head_y [expr {0.9 + 1.0 + $head_finger / 2.0 + 0.22}]

# two halves with a well tie between them, for the latch-up distance (LU.a)
lassign $size(mp_head) head_width head_length head_fingers
set head_gap 2.7
set head_starts {}
for {set half 0} {$half < $head_halves} {incr half} {
    set name mp_head$half
    set size($name) [list [expr {$head_width / $head_halves}] $head_length [expr {$head_fingers / $head_halves}]]
    set head_span [expr {[lindex $size($name) 2] / $head_rows * [pitch $name] / 2.0}]
    set start [expr {$head_x + $half * (2 * $head_span + $head_gap)}]
    lappend head_starts $start
    place $name sg13_hv_pmos [expr {$start + $head_span}] \
        [expr {$head_y + ($head_rows - 1) * $head_pitch / 2.0}] both $head_rows
}
set head_end [expr {[lindex $head_starts end] + 2 * $head_span}]
set strap_low [expr {$head_y - $head_finger / 2.0 - 0.22}]
set strap_high [expr {$strap_low + $head_rows * $head_pitch}]
set ring_low [expr {$strap_low - 1.0}]
set ring_high [expr {$strap_high + 1.0}]
set block_top [expr {max($ring_high + 0.2 + 0.7, $vdd_top + 0.3)}]
set block_right [expr {$head_end + 2.25}]

# header wells, ties and gate bar
rect nwell [expr {$head_x - 2.9}] 0 $block_right $block_top
foreach {x1 y1 x2 y2} [list \
        [expr {$head_x - 2.2}] [expr {$ring_low - 0.2}] [expr {$head_x - 1.8}] [expr {$ring_high + 0.2}] \
        [expr {$head_end + 1.15}] [expr {$ring_low - 0.2}] [expr {$head_end + 1.55}] [expr {$ring_high + 0.2}] \
        [expr {$head_x - 2.2}] [expr {$ring_low - 0.2}] [expr {$head_end + 1.55}] [expr {$ring_low + 0.2}] \
        [expr {$head_x - 2.2}] [expr {$ring_high - 0.2}] [expr {$head_end + 1.55}] [expr {$ring_high + 0.2}]] {
    tap hvnsd $x1 $y1 $x2 $y2
}
for {set row 0} {$row <= $head_rows} {incr row} {
    hwire m1 [expr {$head_x - 0.85}] [expr {$head_x + 0.1}] [expr {$strap_low + $row * $head_pitch}] 0.16
}
vwire m1 [expr {$head_x - 0.85}] [expr {$strap_low - 0.08}] [expr {$strap_high + 0.08}] 0.4

# middle tie in pieces, so that the gate rows cross it in metal1
foreach start [lrange $head_starts 1 end] {
    set tie_x [expr {$start - $head_gap / 2.0}]
    for {set row 0} {$row <= $head_rows} {incr row} {
        set y [expr {$strap_low + $row * $head_pitch}]
        hwire m1 [expr {$start - $head_gap - 0.1}] [expr {$start + 0.1}] $y 0.16
        if {$row < $head_rows} {
            set middle [expr {$head_y + $row * $head_pitch}]
            tap hvnsd [expr {$tie_x - 0.2}] [expr {$y + 0.5}] [expr {$tie_x + 0.2}] [expr {$y + $head_pitch - 0.5}]
            foreach level {1 2} {
                cut $level [expr {$tie_x - 0.1}] [expr {$middle - $head_finger / 2.0 + 0.45}] [expr {$tie_x + 0.1}] [expr {$middle - 0.45}]
            }
        }
    }
}

# header bands in metal3 and metal4, VDD below each row center, vddb above
# The TopMetal1 trunks sit a third of the way in from each end, so a band carries at most
# two thirds of its row.
set vdd_strap [list [expr {$head_x - 2.75}] [expr {$head_x - 0.8}]]
set vdd_trunk_x [expr {$head_x + ($head_end - $head_x) / 3.0}]
set vddb_trunk_x [expr {$head_x + 2.0 * ($head_end - $head_x) / 3.0}]
set trunk_pad [expr {$trunk_width / 2.0 - 0.45}]
for {set row 0} {$row < $head_rows} {incr row} {
    set middle [expr {$head_y + $row * $head_pitch}]
    set low [expr {$middle - $head_finger / 2.0 + 0.35}]
    set high [expr {$middle + $head_finger / 2.0 - 0.35}]
    set vdd_end [expr {$head_end - [pitch mp_head0] + 0.16}]
    rect m3 [lindex $vdd_strap 0] $low $vdd_end [expr {$middle - 0.35}]
    rect m4 [expr {$head_x - 0.16}] $low $vdd_end [expr {$middle - 0.35}]
    rect m3 [expr {$head_x - 0.16}] [expr {$middle + 0.35}] [expr {$head_end + 0.16}] $high
    rect m4 [expr {$head_x - 0.16}] [expr {$middle + 0.35}] [expr {$head_end + 0.16}] $high
    cut 3 [expr {$head_x + 0.1}] [expr {$low + 0.1}] [expr {$vdd_end - 0.26}] [expr {$middle - 0.45}]
    cut 3 [expr {$head_x + 0.1}] [expr {$middle + 0.45}] [expr {$head_end}] [expr {$high - 0.1}]
    foreach {x y1 y2} [list $vdd_trunk_x [expr {$low + 0.1}] [expr {$middle - 0.45}] \
            $vddb_trunk_x [expr {$middle + 0.45}] [expr {$high - 0.1}]] {
        cut 4 [expr {$x - $trunk_pad}] $y1 [expr {$x + $trunk_pad}] $y2
        cut 5 [expr {$x - $trunk_pad}] $y1 [expr {$x + $trunk_pad}] $y2
    }
    foreach start $head_starts {
        for {set index 0} {$index <= [stripes mp_head0]} {incr index} {
            set x [expr {$start + $index * [pitch mp_head0]}]
            if {$index % 2} {
                cut 2 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$middle - 0.41}]
            } else {
                cut 2 [expr {$x - 0.1}] [expr {$middle + 0.41}] [expr {$x + 0.1}] [expr {$high - 0.06}]
            }
        }
    }
}
foreach x [list $vdd_trunk_x $vddb_trunk_x] {
    rect m6 [expr {$x - $trunk_width / 2.0}] $ring_low [expr {$x + $trunk_width / 2.0}] $block_top
}

# VDD strap for the logic rail and the ring
rect m3 [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] $block_top
foreach {y1 y2} [list [expr {$ring_low + 0.5}] [expr {$ring_low + 2.5}] [expr {$ring_high - 2.5}] [expr {$ring_high - 0.5}] \
        [expr {$vdd_bottom + 0.2}] [expr {$vdd_top - 0.2}]] {
    foreach level {1 2} {
        cut $level [expr {$head_x - 2.1}] $y1 [expr {$head_x - 1.9}] $y2
    }
}

# hv wells and rails
vwire m1 [expr {$head_x - 2.0}] $ring_low [expr {max($ring_high, $vdd_top)}] 0.4
set hv_well_left [expr {[dict get $col(sh) x] - [span mp_weak] - 0.15 - 0.7}]
rect nwell $hv_well_left [expr {$hvp_bottom - 0.7}] [expr {$head_x - 2.9}] [expr {$vdd_top + 0.3}]
rect m1 [expr {$hv_well_left + 0.1}] $vdd_bottom [expr {$head_x - 1.9}] $vdd_top
tap hvnsd [expr {$hv_well_left + 0.75}] [expr {$vdd_bottom + 0.4}] [expr {$head_x - 1.9}] [expr {$vdd_bottom + 0.8}]
set vss_right [expr {$head_x - 3.4}]
rect m1 0 $vss_bottom $vss_right $vss_top
rect m2 0 $vss_bottom $vss_right $vss_top
tap psd 0.3 [expr {$vss_bottom + 0.6}] [expr {$vss_right - 0.3}] [expr {$vss_bottom + 1.0}]
cut 1 0.4 [expr {$vss_bottom + 0.2}] [expr {$vss_right - 0.4}] [expr {$vss_bottom + 0.4}]
cut 1 0.4 [expr {$vss_top - 0.4}] [expr {$vss_right - 0.4}] [expr {$vss_top - 0.2}]
set vss_mid [expr {($vss_bottom + $vss_top) / 2.0}]
set vdd_mid [expr {($vdd_bottom + $vdd_top) / 2.0}]

# hv inverters
foreach name {c1 c2 cd c3 c4} {
    pair mn_$name mp_$name $col($name) $vss_mid $vdd_mid
}
set sh_left [dict get $col(sh) left]
set sh_right [dict get $col(sh) right]
bar mn_shift 0 $hv_nbar $sh_left
bar mp_weak 0 $hv_pbar $sh_left
vwire m2 $sh_left $hv_nbar $hv_pbar 0.3
extend mn_shift 1 $vss_mid m1
extend mp_weak 1 $vdd_mid m1
gate_out mn_shift $hv_ngate [expr {$sh_right + 0.15}]
vwire m1 $sh_right $hv_ngate $hv_t1 0.3

# weak pull-up gate to VSS
set vss_line [expr {$sh_left - 0.15 - 0.6}]
hwire m1 [expr {$vss_line - 0.15}] [center mp_weak] $hv_pgate 0.16
vwire m1 $vss_line $hv_pgate $vss_mid 0.3

# rail discharge, reference keeper, pass gate pull-down
proc hv_gate {label name y} {
    global col hv_ngate
    set right [dict get $col($label) right]
    gate_out $name $hv_ngate [expr {$right + 0.15}]
    vwire m1 $right $hv_ngate $y 0.3
}
extend mn_rail 0 $hv_t1 m2
extend mn_rail 1 $vss_mid m1
hv_gate rail mn_rail $hv_t2
extend mn_keep 0 $hv_nbar m2
extend mn_keep 1 $vss_mid m1
hv_gate keep mn_keep $hv_t2
extend mn_gate 0 $hv_nbar m2
extend mn_gate 1 $hv_nbar m2
extend mn_hold 0 $hv_nbar m2
hwire m2 [expr {[stripe mn_gate 1] - 0.15}] [expr {[stripe mn_hold 0] + 0.15}] $hv_nbar 0.3
extend mn_hold 1 $vss_mid m1
hv_gate ngate mn_gate $hv_t1
hv_gate hold mn_hold $hv_nbar
hv_gate clamp mn_clamp $hv_t4

# hv channel tracks
foreach {name track} {sh t2 c1 t1 c2 t2 c2 t3 cd t4 c3 t1 c4 t2} {
    stack [dict get $col($name) left] [set hv_$track] 2 3
}
foreach {name track} {sh t1 c1 t2 c2 t1 cd t1 c3 t2 c4 t1 rail t2 keep t2 ngate t1} {
    stack [dict get $col($name) right] [set hv_$track] 1 3
}
stack [stripe mn_rail 0] $hv_t1 2 3
track $hv_t1 0.4 $sh_right
track $hv_t2 $sh_left [dict get $col(c1) right]
track $hv_t1 [dict get $col(c1) left] [dict get $col(cd) right]
track $hv_t2 [dict get $col(c2) left] [dict get $col(c3) right]
track $hv_t1 [dict get $col(c3) left] [dict get $col(c4) right]
track $hv_t2 [dict get $col(c4) left] $transfer
stack [dict get $col(clamp) right] $hv_t4 1 3
track $hv_t4 [dict get $col(cd) left] [dict get $col(clamp) right]
track $hv_t1 [stripe mn_rail 0] $rail_drop

# risers from the lv channel to the hv row, in metal4
set riser(ref) [stripe mn_keep 0]
set riser(pd_lv) [stripe mn_gate 0]
set riser(pdb) [dict get $col(hold) right]
foreach {name track low} {ref t8 2 pd_lv t1 2 pdb t6 1} {
    stack $riser($name) $hv_nbar $low 4
    via 3 $riser($name) [set lv_$track]
    vwire m4 $riser($name) [set lv_$track] $hv_nbar 0.3
}

# pd to the header and top edge
via 2 $transfer $hv_t2
via 3 $transfer $hv_t2
hwire m2 [expr {$transfer - 0.16}] [expr {$head_x - 0.85}] $hv_t2 0.3
stack [expr {$head_x - 0.85}] $hv_t2 1 2
vwire m4 $transfer $hv_t2 $block_top 0.3

# vddb down to the header band of the nearest row, in metal4
set tap_row [expr {max(0, min($head_rows - 1, round(($hv_t1 - $head_y - $head_finger / 4.0) / $head_pitch)))}]
set tap_y [expr {$head_y + $tap_row * $head_pitch + $head_finger / 4.0}]
via 3 $rail_drop $hv_t1
vwire m4 $rail_drop $hv_t1 $tap_y 0.3
hwire m4 [expr {$rail_drop - 0.15}] [expr {$head_x + 1.0}] $tap_y 2.0

# lv wells and rails
rect nwell 0 0 $logic_well_right [expr {$lvp_top + 0.4}]
rect m1 0 [lindex $logic_rail 0] [expr {$logic_drop + 0.3}] [lindex $logic_rail 1]
rect m2 0 [lindex $logic_rail 0] [expr {$logic_drop + 0.3}] [lindex $logic_rail 1]
tap nsd 0.3 0.6 [expr {$logic_well_right - 0.3}] 1.0
cut 1 0.4 1.2 [expr {$logic_drop + 0.1}] 1.4
set logic_mid 1.0

# EN pull-down, gate on the VDD_LOGIC rail at the left edge
set pull_gate 0.6
extend mn_pull 0 $lv_t4 m2
stack [stripe mn_pull 0] $lv_t4 2 3
extend mn_pull 1 $vss_mid m1
gate_out mn_pull $lv_ngate [expr {$pull_gate - 0.15}]
vwire m1 $pull_gate $lv_ngate $logic_mid 0.3

# lv inverters
foreach name {in en dg pdb} {
    pair mp_$name mn_$name $col($name) $logic_mid $vss_mid
}
foreach {name track} {in t5 en t3 dg t4 pdb t6} {
    stack [dict get $col($name) left] [set lv_$track] 2 3
}
foreach {name track} {in t4 en t5 dg t5 pdb t5 pgate t6 nor1 t3 nor2 t6} {
    stack [dict get $col($name) right] [set lv_$track] 1 3
}

# pass gate driver
extend mp_gate 0 $lv_t1 m2
stack [stripe mp_gate 0] $lv_t1 2 3
extend mp_gate 1 $logic_mid m1
gate_out mp_gate $lv_pgate [expr {[dict get $col(pgate) right] + 0.15}]
vwire m1 [dict get $col(pgate) right] $lv_pgate $lv_t6 0.3

# nor of en_lv and pdb, nor1 on the second pmos left stripe
gates mp_nor1 mn_nor1 $col(nor1)
gates mp_nor2 mn_nor2 $col(nor2)
extend mp_nor1 1 $logic_mid m1
extend mn_nor1 1 $vss_mid m1
extend mn_nor2 1 $vss_mid m1
bar mp_nor1 0 $lv_pbar [stripe mp_nor2 0]
extend mp_nor2 0 $lv_pbar m2
set nor_out [stripe mp_nor2 1]
bar mn_nor1 0 $lv_nbar $nor_out
bar mn_nor2 0 $lv_nbar $nor_out
vwire m2 $nor_out [dict get $geometry(mp_nor2) y] $lv_nbar 0.2
stack $nor_out $lv_t7 2 3

# detector and reference switches
# Each drain stripe rises through vias along its length to a metal4 plate, and the plate to a
# metal5 line down to the bottom edge, because a stripe alone is rated below the switch current.
foreach {name track} {dete t4 ref t5} {
    set low [expr {[dict get $geometry(mn_$name) y] - [finger mn_$name] / 2.0}]
    set high [expr {$low + [finger mn_$name]}]
    set first [stripe mn_$name 0]
    set last [stripe mn_$name [stripes mn_$name]]
    for {set index 0} {$index <= [stripes mn_$name]} {incr index 2} {
        set x [stripe mn_$name $index]
        foreach level {2 3} {
            cut $level [expr {$x - 0.1}] [expr {$low + 0.3}] [expr {$x + 0.1}] [expr {$high - 0.3}]
        }
    }
    # sources reach the VSS rail in metal1, metal2 and a bare metal3 strip, which just clears
    # the metal3 over the drains
    for {set index 1} {$index <= [stripes mn_$name]} {incr index 2} {
        set x [stripe mn_$name $index]
        vwire m2 $x [dict get $geometry(mn_$name) y] $vss_mid 0.26
        rect m3 [expr {$x - 0.1}] [expr {$low + 0.3}] [expr {$x + 0.1}] [expr {$vss_top - 0.2}]
        lappend cuts [list via2 [expr {$x - 0.1}] [expr {$low + 0.3}] [expr {$x + 0.1}] [expr {$high - 0.3}]]
        lappend cuts [list via2 [expr {$x - 0.1}] [expr {$vss_bottom + 0.5}] [expr {$x + 0.1}] [expr {$vss_top - 0.2}]]
    }
    rect m4 [expr {$first - 0.2}] $low [expr {$last + 0.2}] $high
    cut 4 [expr {$first - 0.1}] [expr {$low + 0.1}] [expr {$last + 0.1}] [expr {$high - 0.1}]
    set port_x($name) [center mn_$name]
    rect m5 [expr {$port_x($name) - $port_half}] 0 [expr {$port_x($name) + $port_half}] $high
    extend mn_$name 1 $vss_mid m1
    gate_out mn_$name $lv_ngate [expr {[dict get $col($name) right] + 0.15}]
    vwire m1 [dict get $col($name) right] $lv_ngate [set lv_$track] 0.3
    stack [dict get $col($name) right] [set lv_$track] 1 3
}

# reference clamp of the VDD domain
# Its drain stripes rise through vias to a metal4 plate, which stays below the vddb strap to the
# header, and a metal5 line from the plate to the bottom edge takes in the reference line of
# xmn_ref. Its sources reach the VSS rail in metal1, metal2 and metal3.
set clamp_low [expr {$hvn_top - [finger mn_clamp]}]
set clamp_high [expr {$tap_y - 1.0 - 0.25}]
set first [stripe mn_clamp 0]
set last [stripe mn_clamp [stripes mn_clamp]]
set riser(pd2) [expr {max([dict get $col(tie_gate) right], $last + 1.1)}]
for {set index 0} {$index <= [stripes mn_clamp]} {incr index 2} {
    set x [stripe mn_clamp $index]
    vwire m2 $x $clamp_low $hvn_top 0.3
    foreach level {2 3} {
        cut $level [expr {$x - 0.1}] [expr {$clamp_low + 0.3}] [expr {$x + 0.1}] [expr {$clamp_high - 0.1}]
    }
}
for {set index 1} {$index <= [stripes mn_clamp]} {incr index 2} {
    set x [stripe mn_clamp $index]
    vwire m2 $x [expr {$clamp_low + 0.3}] $vss_mid $source_width
    vwire m3 $x [expr {$vss_bottom + 0.2}] [expr {$clamp_high - 0.1}] $source_width
    lappend cuts [list via2 [expr {$x - 0.1}] [expr {$clamp_low + 0.3}] [expr {$x + 0.1}] [expr {$clamp_high - 0.3}]]
}
extend mn_clamp 1 $vss_mid m1
rect m4 [expr {$first - 0.2}] $clamp_low [expr {$last + 0.2}] $clamp_high
cut 4 [expr {$first - 0.1}] [expr {$clamp_low + 0.1}] [expr {$last + 0.1}] [expr {$clamp_high - 0.1}]
set ref_left [expr {$port_x(ref) - $port_half}]
set ref_right [expr {$riser(pd2) - 0.9}]
rect m5 $ref_left 0 $ref_right $clamp_high
rect m5 [expr {$first - 0.2}] $clamp_low [expr {$last + 0.2}] $clamp_high

# metal3 on the VSS rail as far as the switches and the clamp, for their current
set vss_end [expr {max($port_x(ref) + $port_half, $last + $source_width / 2.0) + 0.2}]
rect m3 0 $vss_bottom $vss_end $vss_top
cut 2 0.4 [expr {$vss_mid - 0.3}] [expr {$vss_end - 0.4}] [expr {$vss_mid + 0.3}]

# ties: drains to their tracks, sources to VDD_LOGIC on its track, gates joined above the
# devices and carried up to pd2 in metal5
set tie_line [expr {$vss_bottom - 0.5}]
# Their metal1 is lengthened downward, since upward it would meet the gate row.
foreach {name track} {tie_enb t5 tie_gate t1} {
    set middle [dict get $geometry(mn_$name) y]
    foreach {index y} [list 0 [set lv_$track] 1 $lv_t2] {
        set x [stripe mn_$name $index]
        vwire m2 $x $middle $y 0.2
        vwire m1 $x [expr {$middle - 0.3}] $middle 0.3
        stack $x $y 2 3
    }
    set gate_y [expr {[top mn_$name] + 0.22}]
    gate_out mn_$name $gate_y [expr {[dict get $col($name) right] + 0.15}]
    vwire m1 [dict get $col($name) right] $gate_y $tie_line 0.3
}
hwire m1 [dict get $col(tie_enb) right] $riser(pd2) $tie_line 0.3
stack $riser(pd2) $tie_line 1 5
vwire m5 $riser(pd2) $tie_line $hv_t3 0.4
stack $riser(pd2) $hv_t3 3 5
track $hv_t3 [dict get $col(c2) left] $riser(pd2)

# precharge through xmn_pre and xmn_feed
extend mn_pre 0 $lv_t2 m2
stack [stripe mn_pre 0] $lv_t2 2 3
extend mn_pre 1 $lv_nbar m2
extend mn_feed 0 $lv_nbar m2
hwire m2 [expr {[stripe mn_pre 1] - 0.15}] [expr {[stripe mn_feed 0] + 0.15}] $lv_nbar 0.3
gate_out mn_pre $lv_ngate [expr {[dict get $col(pre) right] + 0.15}]
vwire m1 [dict get $col(pre) right] $lv_ngate $lv_t7 0.3
stack [dict get $col(pre) right] $lv_t7 1 3
extend mn_feed 1 $lv_pbar m2
gate_out mn_feed $lv_ngate [expr {[dict get $col(feed) right] + 0.15}]
vwire m1 [dict get $col(feed) right] $lv_ngate $lv_t2 0.3
stack [dict get $col(feed) right] $lv_t2 1 3

# pass switch in its own well on nodea
set pass_bottom [bottom mp_pass]
rect nwell $nodea_well_left [expr {$pass_bottom - 0.4}] $nodea_well_right [expr {$lvp_top + 0.4}]
tap nsd [expr {$nodea_tie - 0.2}] $pass_bottom [expr {$nodea_tie + 0.2}] $lvp_top
vwire m1 $nodea_tie $lvp_top $lv_pbar 0.4
bar mp_pass 1 $lv_pbar $nodea_tie
hwire m2 $nodea_tie [expr {[stripe mn_feed 1] + 0.1}] $lv_pbar 0.3
set avep_y [expr {$pass_bottom - 0.7}]
bar mp_pass 0 $avep_y
vwire m2 [stripe mp_pass 0] $avep_y 0 0.3

# pass switch plates in metal4, nodea over the upper row, avep over the lower one
# Sources leave through vias in the upper row and drains in the lower row, so that a stripe
# carries only the far row's share in metal2 alone.
set pass_finger [finger mp_pass]
set pass_first [expr {[stripe mp_pass 0] - 0.2}]
set pass_last [expr {[stripe mp_pass [stripes mp_pass]] + 0.2}]
foreach {parity side} {1 1 0 -1} {
    set middle [expr {[dict get $geometry(mp_pass) y] + $side * ($pass_finger + 0.44) / 2.0}]
    set plate($parity) [list [expr {$middle - $pass_finger / 2.0}] [expr {$middle + $pass_finger / 2.0}]]
    for {set index $parity} {$index <= [stripes mp_pass]} {incr index 2} {
        set x [stripe mp_pass $index]
        foreach level {2 3} {
            cut $level [expr {$x - 0.1}] [expr {$middle - $pass_finger / 2.0 + 0.3}] [expr {$x + 0.1}] [expr {$middle + $pass_finger / 2.0 - 0.3}]
        }
    }
}
set arm_right [expr {$pass_first - 0.35}]
set arm_left [expr {$arm_right - 2 * $port_half}]
rect m4 $arm_left [lindex $plate(1) 0] $pass_last [lindex $plate(1) 1]
rect m4 $arm_left 0 $arm_right [expr {$lv_pbar + 0.2}]
rect m4 $pass_first 0 $pass_last [lindex $plate(0) 1]
gate_out mp_pass $lv_pgate [expr {[dict get $col(pass) right] + 0.15}]
vwire m1 [dict get $col(pass) right] $lv_pgate $lv_t1 0.3
stack [dict get $col(pass) right] $lv_t1 1 3

# nodea tie to the plate arm, reference keeper to the reference line
stack $nodea_tie $lv_pbar 1 4
set port_x(nodea) [expr {($arm_left + $arm_right) / 2.0}]
set port_x(avep) [expr {($pass_first + $pass_last) / 2.0}]
set keeper_x [stripe mn_ref 0]
stack $keeper_x $lv_t8 3 5

# lv channel tracks
proc span_of {args} {
    return [list [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]]
}
set vdd_left [lindex $vdd_strap 0]
foreach {track points} [list \
        t1 [list [stripe mp_gate 0] [dict get $col(pass) right] $riser(pd_lv) [stripe mn_tie_gate 0]] \
        t2 [list $logic_drop [stripe mn_pre 0]] \
        t2 [list [dict get $col(feed) right] [expr {$vdd_left + 0.3}]] \
        t3 [list 0.4 [dict get $col(en) left] [dict get $col(nor1) right]] \
        t4 [list 0.16 [stripe mn_pull 0] [dict get $col(in) right]] \
        t4 [list [dict get $col(dg) left] [dict get $col(dete) right]] \
        t5 [list [dict get $col(in) left] [dict get $col(ref) right] [stripe mn_tie_enb 0]] \
        t6 [list [dict get $col(pdb) left] [dict get $col(nor2) right] $riser(pdb)] \
        t7 [list $nor_out [dict get $col(pre) right]] \
        t8 [list $keeper_x $riser(ref)]] {
    track [set lv_$track] {*}[span_of {*}$points]
}
stack $logic_drop $lv_t2 2 3
vwire m2 $logic_drop $lv_t2 $logic_mid 0.3

# en_lv riser at the left edge
set riser(en_lv) 0.55
via 3 $riser(en_lv) $lv_t3
via 3 $riser(en_lv) $hv_t1
vwire m4 $riser(en_lv) $lv_t3 $hv_t1 0.3

# vias
foreach entry $cuts {
    lassign $entry type x1 y1 x2 y2
    rect $type $x1 $y1 $x2 $y2
}

# ports and probed nets
proc port_label {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
}
port_label EN m3 0.15 $lv_t4
port_label VDD_LOGIC m2 0.15 1.0
port_label VSS m2 0.15 $vss_mid
port_label VDD m6 $vdd_trunk_x [expr {$block_top - 1.0}]
port_label vddb m6 $vddb_trunk_x [expr {$block_top - 1.0}]
port_label pd m4 $transfer [expr {$block_top - 0.3}]
foreach {name layer} {dete m5 ref m5 nodea m4 avep m4} {
    port_label $name $layer $port_x($name) 0.15
}
port_label enb m3 [dict get $col(in) left] $lv_t5
port_label en_lv m3 [dict get $col(en) left] $lv_t3
port_label pd_lv m3 [stripe mp_gate 0] $lv_t1
port_label pdb m3 [dict get $col(pdb) left] $lv_t6
port_label nor1 m2 [expr {([stripe mp_nor1 0] + [stripe mp_nor2 0]) / 2.0}] $lv_pbar
port_label cl_lv m3 $nor_out $lv_t7
port_label prech m2 [expr {([stripe mn_pre 1] + [stripe mn_feed 0]) / 2.0}] $lv_nbar
port_label dgate m3 [dict get $col(dg) left] $lv_t4
port_label hold m2 [expr {([stripe mn_gate 1] + [stripe mn_hold 0]) / 2.0}] $hv_nbar
port_label shift m2 $sh_left $hv_nbar
port_label pd2 m3 [dict get $col(c2) left] $hv_t3
port_label pd_clamp m3 [dict get $col(cd) left] $hv_t4

select top cell
puts "pd_sw size [snap $block_right] x [snap $block_top] um"
file mkdir build/gds
gds write build/gds/pd_sw.gds
quit -noprompt
