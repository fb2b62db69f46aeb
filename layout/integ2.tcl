# UNIT COUNTS
source [file join [file dirname [file normalize [info script]]] .. lib biquad.tcl]
foreach {name key} {count_c1a C1a count_c1b C1b count_c1c C1c count_b B} {
    set $name [dict get $biquad::units $key]
}

# OTA2 DEVICES
# OTA2 stands left of the array, next to the s2 exit, with its input pair
# nearest the array so that the s2 track stays short. A well of "own" gives a
# PMOS whose bulk is not vdd its own n-well, spaced from its neighbours'. The
# pair and its cascodes have their wells on tail.
# columns: name, kit device, w, l, nf, strip nets, gate nets, bulk, well
proc finger_strips {outer inner fingers} {
    set nets [list $outer]
    for {set index 0} {$index < $fingers} {incr index} {
        lappend nets [expr {$index % 2 ? $outer : $inner}]
    }
    return $nets
}
set ota2_devices [list \
    ota_mref   nfet_01v8     4  1 1  [finger_strips ib2 vss 1]   ib2 vss  shared \
    ota_mbn    nfet_01v8     4  1 1  [finger_strips vss pb 1]    ib2 vss  shared \
    ota_mcn    nfet_01v8     10 8 2  [finger_strips vss vcp 2]   vcp vss  shared \
    ota_m5     nfet_01v8     14 2 4  [finger_strips vss vout 4]  d2  vss  shared \
    ota_m3     nfet_01v8     10 8 4  [finger_strips vss d1 4]    d1  vss  shared \
    ota_m4     nfet_01v8     10 8 4  [finger_strips vss d2 4]    d1  vss  shared \
    ota_mbp    pfet_01v8_lvt 10 2 8  [finger_strips vdd pb 8]    pb  vdd  shared \
    ota_mcp    pfet_01v8_lvt 10 2 4  [finger_strips vdd vcp 4]   pb  vdd  shared \
    ota_mload  pfet_01v8_lvt 20 2 44 [finger_strips vdd vout 44] pb  vdd  shared \
    ota_mtail  pfet_01v8_lvt 10 2 16 [finger_strips vdd tail 16] pb  vdd  shared \
    ota_mc1    pfet_01v8_lvt 25 1 4  [finger_strips c1 d1 4]     vcp tail own \
    ota_mc2    pfet_01v8_lvt 25 1 4  [finger_strips c2 d2 4]     vcp tail own \
    ota_m1     pfet_01v8_lvt 25 1 24 [finger_strips tail c1 24]  s2  tail own \
    ota_m2     pfet_01v8_lvt 25 1 24 [finger_strips tail c2 24]  vcm tail own \
]

# The plain variant is placed for its area only and is neither wired nor checked.
set variant [expr {[info exists env(INTEG2_VARIANT)] ? $env(INTEG2_VARIANT) : "pct"}]
if {$variant eq "plain"} {
    set count_c1a 1
    set count_c1b 0
    set count_c1c 0
    set count_b 160
}
set top [expr {$variant eq "plain" ? "integ2_plain" : "integ2"}]

# UNIT CAPACITOR AND ARRAY PITCH
set unit_w 6.92
set gap 3.0
set plate_x 4.39          ;# bottom plate half width, via3 strip included
set plate_y 3.66
set via_x 3.35             ;# a via2 on a bottom plate, right of the top plate
set pitch_x [expr {2 * $plate_x + $gap}]
set pitch_y [expr {2 * $plate_y + $gap}]

# TRACKS AND DEVICE ROW
set track_pitch 2.0
set track_w 0.4
# The supply tracks carry OTA2's 140 uA from the pins and are wide, so the
# drop along them stays under 3 mV.
array set rail_w {vdd 3.0 vss 3.0}
proc track_width {net} {
    global rail_w track_w
    return [expr {[info exists rail_w($net)] ? $rail_w($net) : $track_w}]
}
set device_gap 1.6
set cc_side 46             ;# compensation capacitor, one cap_mim_m3_1
set rz_length 30
set well_gap 1.4           ;# each side of an own n-well, which reaches 0.27 um past the box

proc grid_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set a [grid_snap [expr {min($x1, $x2)}]]
    set b [grid_snap [expr {min($y1, $y2)}]]
    set c [grid_snap [expr {max($x1, $x2)}]]
    set d [grid_snap [expr {max($y1, $y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# CONTACT STACKS
proc via1 {x y} {
    square metal1 $x $y 0.4
    square metal2 $x $y 0.4
    square via1 $x $y 0.3
}

proc via2 {x y} {
    square metal2 $x $y 0.42
    square metal3 $x $y 0.42
    square via2 $x $y 0.3
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.34
}

# GEOMETRY OF A GENERATED CELL
# Reads the metal1 shapes of the cell that gencell just wrote and merges
# touching rectangles, because Magic splits every shape around its contacts.
proc layer_groups {def {wanted metal1}} {
    set file [open $def.mag]
    set text [read $file]
    close $file
    set layer ""
    set rects {}
    set bbox {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set bbox [list $a $b $c $d]
        }
        if {$layer eq $wanted && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
    }
    set groups {}
    foreach rect $rects {
        set merged $rect
        set rest {}
        foreach group $groups {
            lassign $merged a b c d
            lassign $group e f g h
            if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                set merged [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $merged]]
    }
    # a second pass joins groups that the first order left apart
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach group $groups {
            set joined 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a b c d
                lassign $group e f g h
                if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                    lset out $i [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
                    set joined 1
                    set changed 1
                    break
                }
            }
            if {!$joined} {lappend out $group}
        }
        set groups $out
    }
    return [list $bbox $groups]
}

# Places a generated device with its bounding box's lower left at (x, y) and
# returns its metal1 groups in microns of the top cell.
proc place {name x y generator args} {
    box [grid_snap $x]um [grid_snap $y]um [grid_snap $x]um [grid_snap $y]um
    magic::gencell sky130::$generator $name {*}$args
    global last_def
    set def [instance list celldef $name]
    set last_def $def
    writeall force $def
    lassign [layer_groups $def] bbox groups
    lassign $bbox llx lly urx ury
    set shifted {}
    foreach group $groups {
        lassign $group a b c d
        lappend shifted [list [expr {$x + ($a - $llx) * 0.005}] [expr {$y + ($b - $lly) * 0.005}] \
            [expr {$x + ($c - $llx) * 0.005}] [expr {$y + ($d - $lly) * 0.005}]]
    }
    return [list [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}] $shifted]
}

# start from an empty cell, never from the last run's file
proc load_top {name} {
    file delete -force $name.mag
    load $name -force
    select top cell
    box 0 0 0 0
}

load_top $top

# CAPACITOR ARRAY
# Site roles, row 0 at the bottom next to the tracks. The inner block holds
# C1a, C1b and C1c, B fills a rectangle around it, and a ring of dummies
# surrounds the whole. C1b units sit on one row of the inner block, every
# other site, so each has C1c on all four sides. C1a units sit on the row
# above, on C1b's diagonals and never beside a C1b.
array set bottom_net {c1a ab c1b bb c1c vcm b vout dummy vss}
array set site_role {}
proc role {column row} {
    global site_role
    return $site_role($column,$row)
}

set units [expr {$count_c1a + $count_c1b + $count_c1c + $count_b}]

if {$variant eq "plain"} {
    # the input unit at the centre, B filled ring by ring outwards, and the
    # sites left over in the last ring made dummies
    set side [expr {int(ceil(sqrt($units))) + 2}]
    set columns $side
    set rows $side
    set middle [expr {$side / 2}]
    set sites {}
    for {set row 1} {$row < $side - 1} {incr row} {
        for {set column 1} {$column < $side - 1} {incr column} {
            set ring [expr {max(abs($column - $middle), abs($row - $middle))}]
            lappend sites [list $ring $column $row]
        }
    }
    set left $count_b
    foreach site [lsort -integer -index 0 $sites] {
        lassign $site ring column row
        if {$ring == 0} {
            set site_role($column,$row) c1a
        } elseif {$left > 0} {
            set site_role($column,$row) b
            incr left -1
        } else {
            set site_role($column,$row) dummy
        }
    }
} else {
    # inner block: the squarest rectangle of at least 3 rows that C1a + C1b
    # + C1c fill exactly, with a column right of the last C1a site for the x
    # and vcm exits
    set inner [expr {$count_c1a + $count_c1b + $count_c1c}]
    set inner_h 0
    for {set height 3} {$height * $height <= $inner} {incr height} {
        if {$inner % $height != 0} continue
        set width [expr {$inner / $height}]
        if {$width < 2 * $count_c1b + 2} continue
        if {$count_c1b + 1 < $count_c1a} continue
        set inner_h $height
        set inner_w $width
    }
    if {$inner_h == 0} {
        error "no inner block of at least 3 rows holds $count_c1b C1b and $count_c1a C1a units in $inner sites"
    }

    # B: the squarest rectangle around it that B fills exactly, at least one
    # site deep on every side. Where none exists, B leaves its top-left corner
    # to a dummy, which is wired to the dummy ring beside it.
    foreach spare {0 1} {
        set best {}
        for {set width [expr {$inner_w + 2}]} {$width <= $inner_w + 2 + $count_b} {incr width} {
            for {set height [expr {$inner_h + 2}]} {$height <= $inner_h + 2 + $count_b} {incr height} {
                if {$width * $height - $inner != $count_b + $spare} continue
                set key [list [expr {abs($width - $height)}] $width $height]
                if {$best eq "" || [lindex $key 0] < [lindex $best 0]} {set best $key}
            }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} {error "no rectangle around the $inner_w x $inner_h inner block holds $count_b units of B"}
    set b_spare $spare
    lassign $best - b_w b_h
    set columns [expr {$b_w + 2}]
    set rows [expr {$b_h + 2}]
    set b_c0 1
    set b_r0 1
    set b_c1 [expr {$b_w}]
    set b_r1 [expr {$b_h}]
    set inner_c0 [expr {1 + ($b_w - $inner_w) / 2}]
    set inner_r0 [expr {1 + ($b_h - $inner_h) / 2}]
    set inner_c1 [expr {$inner_c0 + $inner_w - 1}]
    set inner_r1 [expr {$inner_r0 + $inner_h - 1}]
    for {set row $b_r0} {$row <= $b_r1} {incr row} {
        for {set column $b_c0} {$column <= $b_c1} {incr column} {
            set inside [expr {$column >= $inner_c0 && $column <= $inner_c1 && $row >= $inner_r0 && $row <= $inner_r1}]
            set site_role($column,$row) [expr {$inside ? "c1c" : "b"}]
        }
    }
    if {$b_spare} {set site_role($b_c0,$b_r1) dummy}

    # C1b from the inner block's second column, every other site
    set c1b_row [expr {$inner_r0 + $inner_h / 2}]
    set c1b_columns {}
    for {set index 0} {$index < $count_c1b} {incr index} {
        set column [expr {$inner_c0 + 1 + 2 * $index}]
        lappend c1b_columns $column
        set site_role($column,$c1b_row) c1b
    }

    # C1a on the row above, from the rightmost diagonal site leftwards
    set c1a_row [expr {$c1b_row + 1}]
    set c1a_columns {}
    for {set index $count_c1b} {[llength $c1a_columns] < $count_c1a} {incr index -1} {
        set column [expr {$inner_c0 + 2 * $index}]
        lappend c1a_columns $column
        set site_role($column,$c1a_row) c1a
    }
    set c1a_columns [lsort -integer $c1a_columns]
}

for {set index 0} {$index < max($columns, $rows)} {incr index} {
    foreach {column row} [list $index 0 $index [expr {$rows - 1}] 0 $index [expr {$columns - 1}] $index] {
        if {$column < $columns && $row < $rows} {set site_role($column,$row) dummy}
    }
}

# the whole array sits above the tracks, so it starts at a positive height
set array_y0 [expr {$plate_y + 12.0 + 24 * $track_pitch}]
proc cx {column} {
    global array_x0 pitch_x
    return [expr {$array_x0 + $column * $pitch_x}]
}
proc cy {row} {
    global array_y0 pitch_y
    return [expr {$array_y0 + $row * $pitch_y}]
}

# TRACKS
# Metal2 tracks, one a net, in two bands. Array exits come down to their
# tracks and device terminals run up or down to theirs, all on metal3, so a
# riser crosses every track between its end and its own track.
#
# The upper band, right under the array, holds the switched nodes, so their
# exits and the switch risers that reach them stay short, because every
# femtofarad on x or bt lowers k2 by 0.06%. vcm and vss guards separate them.
# ab lies right of bb and s2, so no ab riser crosses them, because a
# femtofarad from ab to bb or S2 moves k2 by 8%. The switches stand between
# the bands, and the lower band feeds them and OTA2, which stands below it.
set upper_band {s2 bb vcm_guard bt x vss_guard ab}
set lower_band {vout p1 p1b p1e p1eb p2 p2b p2e p2eb v1 ib2}

# every net of OTA2 that has no track yet gets one, ahead of the supplies
foreach {name device w l nf strip_nets gate_nets bulk well} $ota2_devices {
    foreach net [concat $strip_nets $gate_nets $bulk] {
        if {$net ni [concat $upper_band $lower_band {rc vdd vss vcm}]} {lappend lower_band $net}
    }
}
lappend lower_band rc vdd vss vcm
set track_top [expr {[cy 0] - $pitch_y / 2.0 - 4.5}]
array set track_y {}
set y $track_top
foreach net $upper_band {
    set track_y($net) $y
    set y [expr {$y - $track_pitch}]
}
set switch_top [expr {$y + $track_pitch - 1.5}]
set y [expr {$switch_top - 5.5}]
foreach net $lower_band {
    set extra [expr {([track_width $net] - $track_w) / 2.0}]
    set track_y($net) [expr {$y - $extra}]
    set y [expr {$y - $track_pitch - 2 * $extra}]
}
set device_top [expr {$y + $track_pitch - 1.5}]
set row_top $device_top
# devices are generated on one line low enough for the tallest (the
# compensation capacitor), and transistors are then lifted to their row's top
set device_bottom [expr {$device_top - $cc_side - 6.0}]

array set span {}
proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    } else {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

set risers {}

# DEVICE ROW
# A terminal is brought to metal2 at (x, y), jogged sideways on metal2 to its
# riser if needed, and climbs on metal3 to its track.
set drops {}
proc drop_to {net x y {riser ""}} {
    global drops
    if {$riser eq ""} {set riser $x}
    lappend drops [list $net $x $y $riser]
}

proc draw_drops {} {
    global drops track_y
    foreach item $drops {
        lassign $item net x y riser
        via1 $x $y
        if {abs($riser - $x) > 0.001} {
            rect metal2 $x [expr {$y - 0.21}] $riser [expr {$y + 0.21}]
        }
        via2 $riser $y
        rect metal3 [expr {$riser - 0.21}] $y [expr {$riser + 0.21}] $track_y($net)
        via2 $riser $track_y($net)
        reach $net $riser
    }
    set drops {}
}

# Sorts the metal1 groups of a MOS device into source and drain strips,
# gate pads and the guard ring's right side.
proc mos_terminals {groups gate_side} {
    set ring [lindex [lsort -real -index 2 $groups] end]
    set others [lsearch -all -inline -not -exact $groups $ring]
    set pads {}
    set strips {}
    if {$gate_side eq "top"} {
        set edge [tcl::mathfunc::max {*}[lmap group $others {lindex $group 3}]]
        set index 3
    } else {
        set edge [tcl::mathfunc::min {*}[lmap group $others {lindex $group 1}]]
        set index 1
    }
    foreach group $others {
        if {abs([lindex $group $index] - $edge) < 0.01} {lappend pads $group} else {lappend strips $group}
    }
    return [list [lsort -real -index 0 $strips] [lsort -real -index 0 $pads] $ring]
}

proc centre {group} {
    lassign $group a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# strip_nets has nf + 1 entries, gate_nets one for every finger or a single net.
set cursor 0.0
proc mos {name generator w l nf strip_nets gate_nets bulk {gate_side top} {cover 100}} {
    global cursor device_bottom row_top device_gap risers
    set shift 0.0
    while 1 {
        set x [expr {$cursor + 2.5 + $shift}]
        set contacts [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set geometry [place $name $x $device_bottom $generator w $w l $l nf $nf {*}$contacts diffcov $cover viasrc $cover viadrn $cover viagr 100]
        lassign $geometry width height groups
        # lift the device under the tracks to keep its risers short
        set lift [grid_snap [expr {$row_top - $device_bottom - $height}]]
        select cell $name
        move n ${lift}um
        set groups [lmap group $groups {
            lassign $group a b c d
            list $a [expr {$b + $lift}] $c [expr {$d + $lift}]
        }]
        lassign [mos_terminals $groups $gate_side] strips pads ring
        set planned {}
        set bars {}
        set pitch [expr {[lindex [centre [lindex $strips 1]] 0] - [lindex [centre [lindex $strips 0]] 0]}]

        # source and drain
        set index 0
        foreach strip $strips {
            lassign [centre $strip] sx sy
            set riser $sx
            if {$pitch < 1.2} {
                set riser [expr {$index == 0 ? $sx - 0.75 : $sx + 0.75}]
            }
            lappend planned [list [lindex $strip_nets $index] $sx $sy $riser]
            incr index
        }

        # gates
        if {[llength $gate_nets] == 1} {
            lassign [centre [lindex $pads 0]] first_x pad_y
            set last_x [lindex [centre [lindex $pads end]] 0]
            if {$gate_side eq "bottom" && [llength $pads] == 1} {
                # A bar under the first strip would run beside that strip's
                # terminal, so the switch gate drops straight down over the
                # ring, which has no metal1 on this side.
                set gate_y [expr {$pad_y - 0.5}]
                lappend bars [list [expr {$first_x - 0.155}] $gate_y [expr {$first_x + 0.155}] $pad_y]
                lappend planned [list $gate_nets $first_x $gate_y $first_x]
            } else {
                set gate_x [expr {[lindex [centre [lindex $strips 0]] 0] - ($pitch < 1.2 ? 1.6 : 0.9)}]
                lappend bars [list [expr {$gate_x - 0.2}] [expr {$pad_y - 0.115}] [expr {$last_x + 0.1}] [expr {$pad_y + 0.115}]]
                lappend planned [list $gate_nets $gate_x $pad_y $gate_x]
            }
        } else {
            set index 0
            foreach pad $pads {
                lassign [centre $pad] px py
                lappend planned [list [lindex $gate_nets $index] $px $py $px]
                incr index
            }
        }

        # bulk through the ring's right side, at the gates' end
        lassign $ring a b c d
        set rx [expr {($a + $c) / 2.0}]
        set bulk_y [expr {$gate_side eq "top" ? $d - 0.4 : $b + 0.4}]
        lappend planned [list $bulk $rx $bulk_y [expr {$rx + 1.0}]]

        set clash 0
        foreach item $planned {
            foreach riser $risers {
                if {abs([lindex $item 3] - $riser) < 1.0} {set clash 1}
            }
        }
        if {!$clash} break
        select cell $name
        delete
        set shift [expr {$shift + 0.5}]
    }
    foreach item $planned {drop_to {*}$item}
    foreach bar $bars {rect metal1 {*}$bar}
    set right [expr {$x + $width}]
    foreach item $planned {set right [expr {max($right, [lindex $item 3] + 0.5)}]}
    set cursor [expr {$right + $device_gap}]
}

proc tgate {name a b en enb wn wp {cover 100}} {
    mos ${name}_n sky130_fd_pr__nfet_01v8_lvt $wn 0.35 1 [list $a $b] $en vss bottom $cover
    mos ${name}_p sky130_fd_pr__pfet_01v8_lvt $wp 0.35 1 [list $a $b] $enb vdd bottom $cover
}

# OTA2
foreach {name device w l nf strip_nets gate_nets bulk well} $ota2_devices {
    if {$well eq "own"} {set cursor [expr {$cursor + $well_gap}]}
    mos $name sky130_fd_pr__$device $w $l $nf $strip_nets $gate_nets $bulk
    if {$well eq "own"} {set cursor [expr {$cursor + $well_gap}]}
}

# nulling resistor, upright
set x [expr {$cursor + 1.5}]
lassign [place ota_rz $x $device_bottom sky130_fd_pr__res_high_po_0p69 w 0.69 l $rz_length viagr 100] width height groups
set ring [lindex [lsort -real -index 2 $groups] end]
set ends [lsort -real -index 1 [lsearch -all -inline -not -exact $groups $ring]]
lassign [centre [lindex $ends 0]] ex ey
drop_to d2 $ex $ey [expr {$ex - 1.2}]
lassign [centre [lindex $ends end]] ex ey
drop_to rc $ex $ey
lassign $ring a b c d
drop_to vss [expr {($a + $c) / 2.0}] [expr {$d - 0.4}] [expr {$c + 1.2}]
set cursor [expr {$x + $width + 1.2 + 0.5 + $device_gap + 1.0}]

# compensation capacitor, bottom plate on vout; the generator's 30 um limit
# is lifted because the schematic holds one device
set x [expr {$cursor + 1.0}]
lassign [place ota_cc $x $device_bottom sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side wmax $cc_side lmax $cc_side] \
    width height groups
lassign [layer_groups $last_def metal4] bbox plates
lassign $bbox llx lly
set plate [lindex [lsort -real -index 0 $plates] 0]
lassign $plate a b c d
set centre_x [expr {$x + (($a + $c) / 2.0 - $llx) * 0.005}]
set centre_y [expr {$device_bottom + (($b + $d) / 2.0 - $lly) * 0.005}]
set plate_top [expr {$centre_y + $cc_side / 2.0 + 0.2}]
rect metal4 [expr {$centre_x - 5.0}] [expr {$plate_top - 2.2}] [expr {$centre_x - 3.0}] [expr {$plate_top + 2.0}]
via3 [expr {$centre_x - 4.0}] [expr {$plate_top + 1.5}]
rect metal3 [expr {$centre_x - 4.2}] [expr {$plate_top + 1.5}] [expr {$centre_x - 3.8}] $track_y(rc)
via2 [expr {$centre_x - 4.0}] $track_y(rc)
reach rc [expr {$centre_x - 4.0}]
rect metal3 [expr {$centre_x + 4.0}] [expr {$plate_top - 2.2}] [expr {$centre_x + 4.4}] $track_y(vout)
via2 [expr {$centre_x + 4.2}] $track_y(vout)
reach vout [expr {$centre_x + 4.2}]
set cursor [expr {$x + $width + 0.5 + $device_gap}]

# the array stands over the switches, right of OTA2
set array_x0 [expr {$cursor + $plate_x + 1.0}]

array set placed {}
foreach kind {c1a c1b c1c b dummy} {set placed($kind) 0}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [role $column $row]
        incr placed($kind)
        place cap_${column}_$row [expr {[cx $column] - $plate_x}] [expr {[cy $row] - $plate_y}] \
            sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_w nx 1 ny 1
    }
}
foreach {kind wanted} [list c1a $count_c1a c1b $count_c1b c1c $count_c1c b $count_b] {
    if {$placed($kind) != $wanted} {
        error "array holds $placed($kind) units of $kind, the counts ask for $wanted"
    }
}
puts "ARRAY $columns x $rows sites, $placed(dummy) dummies"

if {$variant ne "plain"} {

    # TOP PLATES
    # Metal4 tabs run from each top plate into the channel above or below it
    # and bars along the channels join them. Tabs sit on the left of the unit,
    # clear of the bottom plate's metal4 strip on the right.
    set channel_half [expr {$pitch_y / 2.0}]
    proc tab {column row direction} {
        global channel_half
        set x [cx $column]
        set y [cy $row]
        if {$direction eq "up"} {
            rect metal4 [expr {$x - 2.5}] [expr {$y + 3.0}] [expr {$x - 0.5}] [expr {$y + $channel_half + 0.5}]
        } else {
            rect metal4 [expr {$x - 2.5}] [expr {$y - 3.0}] [expr {$x - 0.5}] [expr {$y - $channel_half - 0.5}]
        }
    }
    # every tab of the ring of sites with these corners, both ways
    proc ring_tabs {left bottom right top} {
        for {set column $left} {$column <= $right} {incr column} {
            tab $column $bottom down
            tab $column $top up
        }
        for {set row $bottom} {$row <= $top} {incr row} {
            foreach column [list $left $right] {
                tab $column $row up
                tab $column $row down
            }
        }
    }
    proc bar {layer below first last} {
        global channel_half
        set y [expr {[cy $below] + $channel_half}]
        rect $layer [expr {[cx $first] - 2.5}] [expr {$y - 0.5}] [expr {[cx $last] - 0.5}] [expr {$y + 0.5}]
    }

    # x over the inner block. Bars run in every other channel from the lowest
    # and in the channel over the C1b row. A bar in the channel under the C1b
    # row is cut from each C1b's bt tab to its bb tab, so that no x metal
    # crosses bb there.
    set x_channels {}
    for {set below $inner_r0} {$below < $inner_r1} {incr below 2} {lappend x_channels $below}
    if {$c1b_row ni $x_channels} {lappend x_channels $c1b_row}
    set under_c1b [expr {$c1b_row - 1}]
    for {set row $inner_r0} {$row <= $inner_r1} {incr row} {
        for {set column $inner_c0} {$column <= $inner_c1} {incr column} {
            if {[role $column $row] eq "c1b"} continue
            if {$row < $inner_r1} {
                if {$row != $under_c1b || $column ni $c1b_columns || $under_c1b in $x_channels} {
                    tab $column $row up
                }
            }
            if {$row > $inner_r0} {tab $column $row down}
        }
    }
    foreach below $x_channels {
        if {$below != $under_c1b} {
            bar metal4 $below $inner_c0 $inner_c1
            continue
        }
        set y [expr {[cy $below] + $channel_half}]
        set start [expr {[cx $inner_c0] - 2.5}]
        foreach column $c1b_columns {
            rect metal4 $start [expr {$y - 0.5}] [expr {[cx $column]}] [expr {$y + 0.5}]
            set start [expr {[cx $column] + 4.5}]
        }
        rect metal4 $start [expr {$y - 0.5}] [expr {[cx $inner_c1] - 0.5}] [expr {$y + 0.5}]
    }

    # s2 over B. Every unit tabs both ways except into the vcm frame, and
    # bars run under and over the B rectangle.
    set c1a_row [expr {$c1b_row + 1}]
    set ab_column [lindex $c1a_columns end]
    for {set row $b_r0} {$row <= $b_r1} {incr row} {
        for {set column $b_c0} {$column <= $b_c1} {incr column} {
            if {[role $column $row] ne "b"} continue
            set beside_inner [expr {$column >= $inner_c0 && $column <= $inner_c1}]
            if {!$beside_inner || $row + 1 != $inner_r0} {tab $column $row up}
            if {!$beside_inner || $row - 1 != $inner_r1} {tab $column $row down}
        }
    }
    # The lower bar is cut where ab passes under it, because a femtofarad from
    # ab to S2 moves k2 by 8%. Each half still reaches a side of the ring.
    set y [expr {[cy [expr {$b_r0 - 1}]] + $channel_half}]
    rect metal4 [expr {[cx $b_c0] - 2.5}] [expr {$y - 0.5}] [expr {[cx $ab_column] + $via_x - 1.2}] [expr {$y + 0.5}]
    rect metal4 [expr {[cx $ab_column] + $via_x + 1.2}] [expr {$y - 0.5}] [expr {[cx $b_c1] - 0.5}] [expr {$y + 0.5}]
    if {$b_spare} {
        # the corner dummy's top plate joins the ring's left column in the channel above it
        bar metal4 $b_r1 [expr {$b_c0 + 1}] $b_c1
        tab $b_c0 $b_r1 up
        set y [expr {[cy $b_r1] + $channel_half}]
        rect metal4 [expr {[cx 0] - 2.5}] [expr {$y - 0.5}] [expr {[cx $b_c0] - 0.5}] [expr {$y + 0.5}]
    } else {
        bar metal4 $b_r1 $b_c0 $b_c1
    }

    # dummies
    set last_column [expr {$columns - 1}]
    set last_row [expr {$rows - 1}]
    ring_tabs 0 0 $last_column $last_row
    bar metal4 -1 0 $last_column
    bar metal4 $last_row 0 $last_column

    # BOTTOM PLATES
    # Metal3 links join neighbouring units whose bottom plates share a net.
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set net $bottom_net([role $column $row])
            if {$column + 1 < $columns && $bottom_net([role [expr {$column + 1}] $row]) eq $net} {
                rect metal3 [expr {[cx $column] + $plate_x - 0.1}] [expr {[cy $row] - 1.0}] \
                    [expr {[cx [expr {$column + 1}]] - $plate_x + 0.1}] [expr {[cy $row] + 1.0}]
            }
            if {$row + 1 < $rows && $bottom_net([role $column [expr {$row + 1}]]) eq $net} {
                rect metal3 [expr {[cx $column] + 0.5}] [expr {[cy $row] + $plate_y - 0.1}] \
                    [expr {[cx $column] + 2.5}] [expr {[cy [expr {$row + 1}]] - $plate_y + 0.1}]
            }
        }
    }

    # EXITS
    # Every net leaves the array southwards on metal2 under the bottom plates,
    # which shield it from the top plates. bt leaves down the first C1b
    # column and bb down the last, and buses under the row below the C1b row
    # collect the other units. The bt bus is metal1, above the bb bus on
    # metal2, so neither crosses a wire of its own layer. ab gathers on a bus
    # under the C1a row and leaves down the rightmost C1a column, right of
    # every C1b wire, and x and vcm leave down the inner block's last column.
    set array_bottom [expr {[cy 0] - $channel_half - 2.5}]
    set exits {}
    proc exit_down {net x y {via 1}} {
        global exits array_bottom
        if {$via} {via2 $x $y}
        rect metal2 [expr {$x - 0.21}] $y [expr {$x + 0.21}] [expr {$array_bottom - 0.5}]
        lappend exits [list $net $x]
    }
    proc plate_tab {column row y_to} {
        set x [cx $column]
        rect metal3 [expr {$x + 0.75}] [cy $row] [expr {$x + 1.75}] $y_to
    }

    # bt and bb: from each C1b into the channel below it, right of the tab
    # that joins the unit below to x. bt jogs left under that unit, so the
    # two wires run 6 um apart.
    set first [lindex $c1b_columns 0]
    set last [lindex $c1b_columns end]
    set y [expr {[cy $under_c1b] + $channel_half}]
    set bt_bus [expr {[cy $under_c1b] + 1.5}]
    set bb_bus [expr {[cy $under_c1b] - 1.5}]
    set jog_y [expr {[cy $under_c1b] + 2.8}]
    foreach column $c1b_columns {
        set x [cx $column]
        rect metal4 [expr {$x + 0.5}] [expr {[cy $c1b_row] - 3.0}] [expr {$x + 2.5}] [expr {$y - 0.5}]
        via3 [expr {$x + 1.5}] $y
        via2 [expr {$x + 1.5}] $y
        rect metal2 [expr {$x + 1.29}] [expr {$jog_y - 0.21}] [expr {$x + 1.71}] $y
        rect metal2 [expr {$x - 2.71}] [expr {$jog_y - 0.21}] [expr {$x + 1.71}] [expr {$jog_y + 0.21}]
        rect metal3 [expr {$x + 3.0}] [cy $c1b_row] [expr {$x + 4.0}] [expr {$y - 0.3}]
        if {$column == $first} {
            exit_down bt [expr {$x - 2.5}] $jog_y 0
        } else {
            rect metal2 [expr {$x - 2.71}] $bt_bus [expr {$x - 2.29}] $jog_y
        }
        if {$column == $last} {
            exit_down bb [expr {$x + 3.5}] $y
        } else {
            via2 [expr {$x + 3.5}] $y
            rect metal2 [expr {$x + 3.29}] $bb_bus [expr {$x + 3.71}] $y
        }
        if {$count_c1b > 1} {via1 [expr {$x - 2.5}] $bt_bus}
    }
    if {$count_c1b > 1} {
        rect metal1 [expr {[cx $first] - 2.7}] [expr {$bt_bus - 0.2}] [expr {[cx $last] - 2.3}] [expr {$bt_bus + 0.2}]
        rect metal2 [expr {[cx $first] + 3.29}] [expr {$bb_bus - 0.21}] [expr {[cx $last] + 3.71}] [expr {$bb_bus + 0.21}]
    }

    # ab: a bus under the C1a row. Its vias sit right of the top plate,
    # because via2 may not come within 0.1 um of the MIM layer.
    set ab_bus [expr {[cy $c1a_row] - 1.5}]
    foreach column $c1a_columns {via2 [expr {[cx $column] + $via_x}] $ab_bus}
    rect metal2 [expr {[cx [lindex $c1a_columns 0]] + $via_x - 0.21}] [expr {$ab_bus - 0.21}] \
        [expr {[cx $ab_column] + $via_x + 0.21}] [expr {$ab_bus + 0.21}]
    exit_down ab [expr {[cx $ab_column] + $via_x}] $ab_bus

    # vcm: a bus over the ab bus ties the C1c units of the C1a row, because
    # one between two C1a units has no C1c neighbour
    set vcm_bus [expr {[cy $c1a_row] + 1.5}]
    for {set column $inner_c0} {$column <= $inner_c1} {incr column} {
        if {[role $column $c1a_row] eq "c1c"} {via2 [expr {[cx $column] + $via_x}] $vcm_bus}
    }
    rect metal2 [expr {[cx $inner_c0] + $via_x - 0.21}] [expr {$vcm_bus - 0.21}] \
        [expr {[cx $inner_c1] + $via_x + 0.21}] [expr {$vcm_bus + 0.21}]

    # x from the lower bar, vcm from the C1c unit below it
    set y [expr {[cy $inner_r0] + $channel_half}]
    via3 [expr {[cx $inner_c1] - 1.5}] $y
    exit_down x [expr {[cx $inner_c1] - 1.5}] $y
    set y [expr {[cy [expr {$inner_r0 - 1}]] + $channel_half}]
    plate_tab $inner_c1 $inner_r0 [expr {$y - 0.3}]
    exit_down vcm [expr {[cx $inner_c1] + 1.25}] $y

    # s2 leaves on the left, where OTA2 and the C1b switch sit
    set y [expr {[cy [expr {$b_r0 - 1}]] + $channel_half}]
    via3 [expr {[cx $b_c0] - 1.5}] $y
    exit_down s2 [expr {[cx $b_c0] - 1.5}] $y
    plate_tab $b_c1 $b_r0 [expr {$y - 0.3}]
    exit_down vout [expr {[cx $b_c1] + 1.25}] $y

    # vcm guard frame on metal4 in the channels between the inner block and
    # the B ring. It takes the fringe field between the C1c and B top plates,
    # which would otherwise couple x to S2.
    set low_y [expr {[cy [expr {$inner_r0 - 1}]] + $channel_half}]
    set high_y [expr {[cy $inner_r1] + $channel_half}]
    set left_x [expr {[cx [expr {$inner_c0 - 1}]] + $pitch_x / 2.0}]
    set right_x [expr {[cx $inner_c1] + $pitch_x / 2.0}]
    rect metal4 [expr {$left_x - 0.5}] [expr {$low_y - 0.5}] [expr {$right_x + 0.5}] [expr {$low_y + 0.5}]
    rect metal4 [expr {$left_x - 0.5}] [expr {$high_y - 0.5}] [expr {$right_x + 0.5}] [expr {$high_y + 0.5}]
    rect metal4 [expr {$left_x - 0.5}] [expr {$low_y - 0.5}] [expr {$left_x + 0.5}] [expr {$high_y + 0.5}]
    rect metal4 [expr {$right_x - 0.5}] [expr {$low_y - 0.5}] [expr {$right_x + 0.5}] [expr {$high_y + 0.5}]
    via3 [expr {[cx $inner_c1] + 1.25}] $low_y

    # dummies: both plates tied, then to vss
    set y [expr {[cy 0] - $channel_half}]
    rect metal3 [expr {[cx 0] - 2.5}] [cy 0] [expr {[cx 0] - 0.5}] [expr {$y - 1.8}]
    via3 [expr {[cx 0] - 1.5}] $y
    exit_down vss [expr {[cx 0] - 1.5}] [expr {$y - 1.5}]
}

if {$variant ne "plain"} {
    foreach exit $exits {
        lassign $exit net x
        via2 $x [expr {$array_bottom - 0.3}]
        rect metal3 [expr {$x - 0.21}] [expr {$array_bottom - 0.3}] [expr {$x + 0.21}] $track_y($net)
        via2 $x $track_y($net)
        reach $net $x
        if {[info exists track_y(${net}_guard)]} {
            via2 $x $track_y(${net}_guard)
            reach ${net}_guard $x
        }
        lappend risers $x
    }
}

# SWITCHES
set row_top $switch_top
# Placed under the array in the order of its exits, so the x, bt and bb
# tracks stay short and no ab riser meets the bb or s2 track. The switches on
# s2, x and bb have 20% of their source and drain under contacts and metal1,
# because a full-width metal1 strip beside the gate carries most of the
# phase's coupling into the node.
tgate sbs  bb s2  p2e p2eb 0.42 0.42 20
tgate sbbr vcm bb p1  p1b  0.42 0.42 20
tgate sbtr vcm bt p2  p2b  0.42 0.42
tgate sbx  bt x   p1e p1eb 0.42 0.42 20
tgate sxr  vcm x p2  p2b  1 2 20
tgate sacm ab vcm p2  p2b  1 2
tgate sav  ab v1  p1  p1b  1 2

if {$variant ne "plain"} {
    draw_drops

    # the guards run the width of the switched tracks
    foreach guard {vcm_guard vss_guard} {
        foreach net {bb bt x ab} {
            foreach end $span($net) {reach $guard $end}
        }
    }

    # TRACK METAL AND LABELS
    set ports {v1 vout vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss}
    foreach net [concat $upper_band $lower_band] {
        if {![info exists span($net)]} {error "net $net has no connection"}
        lassign $span($net) low high
        set y $track_y($net)
        set half [expr {[track_width $net] / 2.0}]
        rect metal2 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
        box [grid_snap $low]um [grid_snap [expr {$y - 0.1}]]um [grid_snap [expr {$low + 0.2}]]um [grid_snap [expr {$y + 0.1}]]um
        if {[string match *_guard $net]} continue
        label $net c metal2
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
}

if {$variant ne "plain"} {
    foreach net {bb bt x ab s2 vout} {
        puts [format "SPAN %s %.2f %.2f" $net {*}$span($net)]
    }
}

# AREA
select top cell
lassign [box values] llx lly urx ury
set width [expr {($urx - $llx) * 0.005}]
set height [expr {($ury - $lly) * 0.005}]
puts [format "AREA %s %.1f x %.1f um = %.0f um2" $top $width $height [expr {$width * $height}]]
set site_x [expr {2 * $plate_x + $gap}]
set site_y [expr {2 * $plate_y + $gap}]
set site [expr {$site_x * $site_y}]
puts [format "UNIT_SITE %.2f x %.2f um = %.1f um2" $site_x $site_y $site]
puts [format "ARRAY_AREA %s %d sites = %.0f um2" $top [expr {$columns * $rows}] [expr {$columns * $rows * $site}]]

# OTA2 alone, the bounding box of its devices
set ota_names [concat [lmap {name - - - - - - - -} $ota2_devices {set name}] ota_rz ota_cc]
set ota_box {}
foreach name $ota_names {
    select cell $name
    lassign [box values] a b c d
    if {$ota_box eq ""} {set ota_box [list $a $b $c $d]}
    lassign $ota_box e f g h
    set ota_box [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
}
select top cell
lassign $ota_box a b c d
set ota_w [expr {($c - $a) * 0.005}]
set ota_h [expr {($d - $b) * 0.005}]
puts [format "OTA2_AREA %.1f x %.1f um = %.0f um2" $ota_w $ota_h [expr {$ota_w * $ota_h}]]

# Whole-biquad capacitor area at this site pitch, dummies left out. The plain
# F-type count is the range of the design review, finding 9.
set biquad_units [tcl::mathop::+ {*}[dict values $biquad::units]]
foreach {design units} {
    pct_e_type BIQUAD
    plain_e_type 547
    plain_f_type_low 322
    plain_f_type_high 341
} {
    if {$units eq "BIQUAD"} {set units $biquad_units}
    puts [format "BIQUAD_CAPS %s %d units = %.0f um2" $design $units [expr {$units * $site}]]
}

if {$variant ne "plain"} {
    drc catchup
    drc check
    puts "DRC_COUNT [drc list count total]"
}

save $top
gds write $top.gds
quit -noprompt
