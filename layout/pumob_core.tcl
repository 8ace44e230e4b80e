# PUMOB core layout

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pumob_core.tcl
# Every device is a row of fingers from the kit's generator. Each finger's source and drain
# contacts rise on Metal2 into the channel above its row and each gate falls on Metal2 into the
# channel below, where every net has its own Metal3 track. Metal4 straps join a net's tracks.

set output build/layout/pumob_core.gds

# pitches and clearances, um
set track_pitch 0.8
set track_width 0.4
set channel_margin 0.6
set group_margin 1.5
set ring_gap 0.7
set ring_width 0.5
set well_surround 0.8
set segment_gap 1.2
set strap_pitch 0.8
set strap_width 0.4
set cap_gap 3.0

# grid helpers
proc grid {x} {return [expr {round($x * 200.0) / 200.0}]}

proc paint_box {layer x1 y1 x2 y2} {
    set a [expr {round(min($x1, $x2) * 200.0)}]
    set b [expr {round(min($y1, $y2) * 200.0)}]
    set c [expr {round(max($x1, $x2) * 200.0)}]
    set d [expr {round(max($y1, $y2) * 200.0)}]
    box values $a $b $c $d
    paint $layer
}

proc via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Fingers in shared diffusion: a unit is two fingers around one drain, a dummy one finger
# with its gate, drain and source on the source net, so LVS drops it.
proc fingers {source pattern} {
    set strips [list $source]
    set gates {}
    foreach item $pattern {
        if {$item eq "dummy"} {
            lappend strips $source
            lappend gates $source
        } else {
            lassign $item drain gate
            lappend strips $drain $source
            lappend gates $gate $gate
        }
    }
    return [list $strips $gates]
}

proc segment {w l source pattern} {
    return [concat $w $l [fingers $source $pattern]]
}

# one generator cell for each finger shape
set drawn_cells {}
proc finger_cell {kind w l nf} {
    global drawn_cells
    set name [string map {. p} pumob_core_${kind}_w${w}_l${l}_f${nf}]
    if {[lsearch $drawn_cells $name] < 0} {
        lappend drawn_cells $name
        load $name
        box values 0 0 0 0
        set settings [list w $w l $l nf $nf topc 0 botc 1 conn_gates 0 guard 0 doports 0]
        sg13g2::sg13_hv_${kind}_draw [dict merge [sg13g2::sg13_hv_${kind}_defaults] $settings]
        load pumob_core
    }
    return $name
}

# OTA: input pairs and steering
set A {dp_p inp}; set B {fold_p inp}; set C {dp_n inn}; set D {fold_n inn}
# input half-pairs xm1a A, xm1b B, xm2a C, xm2b D: 8 fingers of 10u/1u each, common centroid
set input_pairs [segment 10 1 tail [list dummy $A $B $C $D $D $C $B $A $A $B $C $D $D $C $B $A dummy]]
# sense pair xm9, xm10: 4 fingers of 10u/4u each, ABBA ABBA around shared stail sources
set sense_pair [list 10 4 {sd_p stail sd_n stail sd_p stail sd_n stail sd_p} {inp inn inn inp inp inn inn inp}]

# steering mirrors xm7b, xm8b: two units of 4u/4u fingers each, crossed between the outer rows
set steer_7 [list dp_n sd_p]
set steer_8 [list dp_p sd_n]
set steer_78 [segment 4 4 vss [list dummy $steer_7 $steer_8 dummy]]
set steer_87 [segment 4 4 vss [list dummy $steer_8 $steer_7 dummy]]
# diodes xm7a, xm8a: 2 fingers each, ABBA on the centre row
set steer_diodes [list 4 4 {sd_p vss sd_n vss sd_p} {sd_p sd_n sd_n sd_p}]
set steer_dummy [segment 4 4 vss {dummy dummy}]

# cross mirrors: xm3a A, xm3b B, xm4a C, xm4b D
set A [list fold_n dp_p]; set B [list dp_p dp_p]; set C [list fold_p dp_n]; set D [list dp_n dp_n]
set cross [segment 10 1 vss [list dummy $A $C $A $D $B $C $A $C dummy]]

# DAC standing sinks xk_p, xk_n, common centroid
set P [list fold_p vbn]; set N [list fold_n vbn]
set sinks [segment 12 2 vss [concat dummy [lrepeat 3 $P $N $N $P] dummy]]

# NMOS cascodes xm5p, xm5n
set cascode_p [segment 12 1 fold_p [lrepeat 4 {pd vbnc}]]
set cascode_n [segment 12 1 fold_n [lrepeat 4 {out vbnc}]]

# PMOS mirror xm6p, xm6n with xm6p at both ends; cascodes xm7p, xm7n in two segments each
set mirror [list 11 1 {pm_p vdd pm_n vdd pm_p} {pd pd pd pd}]
set pcascode_p [segment 12 1 pm_p [lrepeat 2 {pd vbpc}]]
set pcascode_n [segment 12 1 pm_n [lrepeat 2 {out vbpc}]]

# tail xm_tail and sense-pair tail xm_stail
set tail [segment 20 2 vdd [lrepeat 8 {tail vbp}]]
set stail [segment 20 2 vdd [list {stail vbp}]]

# compensation switch xcc_n, xcc_p and its inverter xcc_in, xcc_ip
set switch_n [segment 7.5 0.45 cc_top [lrepeat 2 {out trim_b}]]
set switch_p [segment 15 0.4 cc_top [lrepeat 2 {out cc_trim}]]
set inverter_n [segment 1 0.45 vss [list {cc_trim trim_b}]]
set inverter_p [segment 2 0.4 vdd [list {cc_trim trim_b}]]

# DAC steering switches, one pair a bit around its source
set switches {}
foreach bit {0 1 2 3 4 5} w {1 1 1 2 4 8} {
    lappend switches [list $w 0.5 [list fold_n s$bit fold_p] [list d${bit}_b d$bit]]
}
lappend switches [list 1 0.5 {fold_p sh} {trim_b}]
lappend switches $switch_p $inverter_p

# DAC unit array, 4u/4u units
# Bits 1 to 5 are two-finger units placed as mirror pairs, bit 1 on the centre line. Bit 0 and
# the half-step unit are single fingers that share a source at the centre of row C. The array's
# two halves, rows D and C below the centre line and B and A above it, each get their own tie ring,
# because one ring around all six rows leaves the middle rows more than 20 um from a tie (LU.a).
foreach bit {1 2 3 4 5} {set U$bit [list s$bit vbp]}
set dac_dummy [segment 4 4 vdd [lrepeat 20 dummy]]
set dac_a [segment 4 4 vdd [list dummy dummy $U5 $U4 $U5 $U3 $U3 $U5 $U4 $U5 dummy dummy]]
set dac_b [segment 4 4 vdd [list dummy dummy dummy $U5 $U4 $U5 $U1 $U5 $U4 $U5 dummy dummy dummy]]
set dac_c_left [segment 4 4 vdd [list dummy $U5 $U4 $U5 $U2]]
set dac_c_centre [list 4 4 {s0 vdd sh} {vbp vbp}]
set dac_c_right [segment 4 4 vdd [list $U2 $U5 $U4 $U5 dummy]]
set dac_d $dac_a

# floorplan, bottom to top: {device well-tie net {rows}}
set groups [list \
    [list nmos vss [list [list $steer_78] [list $steer_dummy $steer_diodes $steer_dummy] [list $steer_87]]] \
    [list nmos vss [list [list $sinks]]] \
    [list nmos vss [list [list $cross]]] \
    [list nmos vss [list [list $cascode_p $cascode_n $switch_n $inverter_n]]] \
    [list pmos tail [list [list $input_pairs $sense_pair]]] \
    [list pmos vdd [list $switches]] \
    [list pmos vdd [list [list $pcascode_p $pcascode_n $mirror $pcascode_n $pcascode_p]]] \
    [list pmos vdd [list [list $tail $stail]]] \
    [list pmos vdd [list [list $dac_dummy] [list $dac_d] [list $dac_c_left $dac_c_centre $dac_c_right]]] \
    [list pmos vdd [list [list $dac_b] [list $dac_a] [list $dac_dummy]]] \
]

# ports of pumob_core in order
set ports {vdd vss inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b}

# Critical nets get their straps first, near their devices.
set strap_order {fold_p fold_n dp_p dp_n out pd pm_p pm_n sd_p sd_n tail stail}

# ---------------------------------------------------------------------------------------------

load pumob_core
units internal

# flatten the floorplan into rows
set rows {}
set group_index 0
foreach group $groups {
    lassign $group kind tie group_rows
    set first 1
    foreach row $group_rows {
        lappend rows [list $kind $group_index $row $first [expr {$row eq [lindex $group_rows end]}]]
        set first 0
    }
    lappend group_ties $tie
    lappend group_kinds $kind
    incr group_index
}
set row_count [llength $rows]

# place segments along each row, centred on x = 0
set r 0
foreach row $rows {
    lassign $row kind group segments
    set x 0.0
    set placed {}
    foreach seg $segments {
        lassign $seg w l strips gates
        set nf [llength $gates]
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        lappend placed [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $segment_gap}]
    }
    set shift [expr {-($x - $segment_gap) / 2.0}]
    set row_x($r) {}
    foreach ox $placed {lappend row_x($r) [grid [expr {$ox + $shift}]]}
    incr r
}

# nets of each channel: channel r lies below row r
for {set c 0} {$c <= $row_count} {incr c} {
    set up($c) {}
    set down($c) {}
}
set r 0
foreach row $rows {
    lassign $row kind group segments first last
    foreach seg $segments {
        lassign $seg w l strips gates
        foreach net $strips {if {[lsearch $up([expr {$r + 1}]) $net] < 0} {lappend up([expr {$r + 1}]) $net}}
        foreach net $gates {if {[lsearch $down($r) $net] < 0} {lappend down($r) $net}}
    }
    if {$first} {
        set tie [lindex $group_ties $group]
        if {[lsearch $down($r) $tie] < 0} {lappend down($r) $tie}
    }
    incr r
}

# stack channels and rows from the bottom
set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    if {$c > 0} {
        lassign [lindex $rows [expr {$c - 1}]] kind group segments first last
        if {$last} {
            set ring_top($group) [expr {$y + $ring_gap}]
            set y [expr {$y + $ring_gap + $ring_width + $group_margin}]
        }
    }
    set y [expr {$y + $channel_margin}]
    foreach zone {up down} {
        foreach net [set ${zone}($c)] {
            set track($c,$zone,$net) [grid [expr {$y + $track_pitch / 2.0}]]
            set y [expr {$y + $track_pitch}]
        }
    }
    set y [expr {$y + $channel_margin}]
    if {$c < $row_count} {
        lassign [lindex $rows $c] kind group segments first last
        if {$first} {
            set y [expr {$y + $group_margin}]
            set ring_bottom($group) $y
            set y [expr {$y + $ring_width + $ring_gap}]
        }
        set row_y($c) [grid [expr {$y + 0.37}]]
        set tallest 0
        foreach seg $segments {set tallest [expr {max($tallest, [lindex $seg 0])}]}
        set y [expr {$row_y($c) + $tallest + 0.18}]
    }
}
set top_y $y

# devices, and the Metal2 stubs from their contacts to the tracks
set stubs {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] kind group segments
    foreach seg $segments ox $row_x($r) {
        lassign $seg w l strips gates
        set nf [llength $gates]
        set pitch [expr {$l + 0.38}]
        set oy [grid [expr {$row_y($r) + $w / 2.0 + 0.275 - 0.37}]]
        set cell [finger_cell $kind $w $l $nf]
        box values [expr {round($ox * 200)}] [expr {round($oy * 200)}] [expr {round($ox * 200)}] [expr {round($oy * 200)}]
        getcell $cell child 0 0
        select clear
        set i 0
        foreach net $strips {
            set x [grid [expr {$ox + ($i - $nf / 2.0) * $pitch}]]
            lappend stubs [list $net $x [expr {$row_y($r) + $w - 0.2}] [expr {$r + 1}] up]
            incr i
        }
        set i 0
        foreach net $gates {
            set x [grid [expr {$ox + ($i + 0.5 - $nf / 2.0) * $pitch}]]
            lappend stubs [list $net $x [expr {$row_y($r) - 0.1}] $r down]
            incr i
        }
        set left [expr {$ox - $nf * $pitch / 2.0 - 0.15}]
        set right [expr {$ox + $nf * $pitch / 2.0 + 0.15}]
        if {![info exists group_left($group)]} {
            set group_left($group) $left
            set group_right($group) $right
            set group_bottom_row($group) $r
        }
        set group_left($group) [expr {min($group_left($group), $left)}]
        set group_right($group) [expr {max($group_right($group), $right)}]
    }
}

# tie rings, and wells around the PMOS groups
for {set g 0} {$g < $group_index} {incr g} {
    set kind [lindex $group_kinds $g]
    set tie [lindex $group_ties $g]
    if {$kind eq "pmos"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    set x1 [grid [expr {$group_left($g) - $ring_gap - $ring_width}]]
    set x2 [grid [expr {$group_right($g) + $ring_gap + $ring_width}]]
    set y1 [grid $ring_bottom($g)]
    set y2 [grid [expr {$ring_top($g) + $ring_width}]]
    set inset [expr {$ring_width / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
                            $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
                            [expr {$x2 - $ring_width}] $y1 $x2 $y2] {
        paint_box $diffusion $a $b $c $d
    }
    set cx1 [expr {$x1 + $inset}]; set cx2 [expr {$x2 - $inset}]
    set cy1 [expr {$y1 + $inset}]; set cy2 [expr {$y2 - $inset}]
    foreach {a b c d} [list $cx1 $cy1 $cx2 $cy1 $cx1 $cy2 $cx2 $cy2 $cx1 $cy1 $cx1 $cy2 $cx2 $cy1 $cx2 $cy2] {
        paint_box $contact [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
        paint_box m1 [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
    }
    if {$kind eq "pmos"} {
        paint_box nwell [expr {$x1 - $well_surround}] [expr {$y1 - $well_surround}] \
            [expr {$x2 + $well_surround}] [expr {$y2 + $well_surround}]
    }
    # tie the ring at both lower corners
    foreach x [list [expr {$cx1 + 0.4}] [expr {$cx2 - 0.4}]] {
        set x [grid $x]
        via via1 $x $cy1
        lappend stubs [list $tie $x [expr {$cy1 + 0.2}] $group_bottom_row($g) down]
    }
}

# Metal2 stubs with their Via2 on the tracks
foreach stub $stubs {
    lassign $stub net x y c zone
    set ty $track($c,$zone,$net)
    if {$zone eq "up"} {
        paint_box m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + $track_width / 2.0}]
    } else {
        paint_box m2 [expr {$x - 0.1}] [expr {$ty - $track_width / 2.0}] [expr {$x + 0.1}] $y
    }
    via via2 $x $ty
    lappend track_x($c,$zone,$net) $x
}

# straps: one Metal4 column a net, as near the centre of its stubs as a free column allows
set net_tracks [dict create]
foreach key [array names track] {
    lassign [split $key ,] c zone net
    dict lappend net_tracks $net $key
}
set strap_nets [lsort [dict keys $net_tracks]]
set strap_nets [concat $strap_order [lmap net $strap_nets {expr {[lsearch $strap_order $net] < 0 ? $net : [continue]}}]]
set columns {}
foreach net $strap_nets {
    set keys [dict get $net_tracks $net]
    if {[llength $keys] < 2} continue
    set ys [lmap key $keys {set track($key)}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set xs {}
    foreach key $keys {set xs [concat $xs $track_x($key)]}
    set want [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 / $strap_pitch)}]
    for {set step 0} {1} {incr step} {
        set column [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set free 1
        foreach used $columns {
            lassign $used other a b
            if {$other == $column && $a < $high + 1.0 && $b > $low - 1.0} {set free 0}
        }
        if {$free} break
    }
    lappend columns [list $column $low $high]
    set x [grid [expr {$column * $strap_pitch}]]
    set strap($net) [list $x $low $high]
    paint_box m4 [expr {$x - $strap_width / 2.0}] [expr {$low - 0.2}] [expr {$x + $strap_width / 2.0}] [expr {$high + 0.2}]
    foreach key $keys {
        via via3 $x $track($key)
        lappend track_x($key) $x
    }
}

# compensation capacitor xcc
# Draw xcc as two 40u x 80u plates in parallel, because one plate of 80u x 80u is larger than the
# kit allows for one MIM device (MIM.g, 5625 um2). The column stands right of the rows, clear of
# the straps; its top plate is PLUS (cc_top) and its Metal5 bottom plate MINUS (vss).
load pumob_core_cap_cmim
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 40 l 80 ny 2 doports 0}]
select top cell
lassign [box values] left bottom right top
set cap_half_width [expr {($right - $left) / 400.0}]
set cap_half_height [expr {($top - $bottom) / 400.0}]
load pumob_core
select top cell
set array_right [expr {[lindex [box values] 2] / 200.0}]

# place it below the highest cc_top track, with a gap for the vss stack on its left
set top_key ""
foreach key [dict get $net_tracks cc_top] {
    if {$top_key eq "" || $track($key) > $track($top_key)} {set top_key $key}
}
set top_y $track($top_key)
set cap_x [grid [expr {$array_right + $cap_gap + $cap_half_width}]]
set cap_y [grid [expr {$top_y - 1.15 - $cap_half_height}]]
box values [expr {round($cap_x * 200)}] [expr {round($cap_y * 200)}] [expr {round($cap_x * 200)}] [expr {round($cap_y * 200)}]
getcell pumob_core_cap_cmim child 0 0
select clear

# top plate up to the cc_top track: TopMetal1, TopVia1, Metal5, Via4, Metal4, Via3
paint_box m6 [expr {$cap_x - 0.82}] [expr {$cap_y + $cap_half_height - 0.3}] [expr {$cap_x + 0.82}] [expr {$top_y + 0.82}]
paint_box m5 [expr {$cap_x - 1.6}] [expr {$top_y - 0.55}] [expr {$cap_x + 0.6}] [expr {$top_y + 0.55}]
paint_box m4 [expr {$cap_x - 2.3}] [expr {$top_y - 0.3}] [expr {$cap_x - 1.0}] [expr {$top_y + 0.3}]
paint_box via5 [expr {$cap_x - 0.4}] [expr {$top_y - 0.4}] [expr {$cap_x + 0.4}] [expr {$top_y + 0.4}]
via via4 [expr {$cap_x - 1.3}] $top_y
via via3 [expr {$cap_x - 2.0}] $top_y
lappend track_x($top_key) [expr {$cap_x - 2.0}]

# bottom plate to the vss track that reaches furthest right beside it
set vss_key ""
foreach key [dict get $net_tracks vss] {
    if {abs($track($key) - $cap_y) > $cap_half_height - 2.0} continue
    set reach [tcl::mathfunc::max {*}$track_x($key)]
    if {$vss_key eq "" || $reach > $vss_reach} {
        set vss_key $key
        set vss_reach $reach
    }
}
set vss_y $track($vss_key)
set plate_left [expr {$cap_x - $cap_half_width}]
paint_box m5 [expr {$plate_left - 1.8}] [expr {$vss_y - 0.5}] [expr {$plate_left + 0.2}] [expr {$vss_y + 0.5}]
paint_box m4 [expr {$plate_left - 2.5}] [expr {$vss_y - 0.3}] [expr {$plate_left - 1.2}] [expr {$vss_y + 0.3}]
via via4 [expr {$plate_left - 1.5}] $vss_y
via via3 [expr {$plate_left - 2.2}] $vss_y
lappend track_x($vss_key) [expr {$plate_left - 2.2}]

# Metal3 tracks
foreach key [array names track] {
    set xs $track_x($key)
    set ty $track($key)
    paint_box m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $track_width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $track_width / 2.0}]
}

# port labels on their strap, or on their only track
set index 1
foreach net $ports {
    if {[info exists strap($net)]} {
        lassign $strap($net) x low high
        set y [grid [expr {($low + $high) / 2.0}]]
        set layer m4
    } else {
        set key [lindex [dict get $net_tracks $net] 0]
        set x [lindex $track_x($key) 0]
        set y $track($key)
        set layer m3
    }
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net center $layer
    port make $index
    incr index
}

# write the GDS
select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
