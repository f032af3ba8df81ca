# SIZES
set pair_count 8                 ;# npn13G2 a side
set pair_nx 2
set replica_count 8
set replica_nx 1
set cc_side 16.3                 ;# cap_cmim sides, um
set cin_side 10.6
set cvb_side 44.7
set cload_side 36.5
set cct_side 25.8
set rb_size {0.5 3.6}            ;# rppd w and l, um
set rbr_count 2                  ;# in series from vb to base_r
set rbr_size {0.5 3.6}
set rer_count 4                  ;# in series from emitter_r_1
set rer_size {10 1.27}
set rhw_count 1                  ;# rsil, after the RER chain
set rhw_size {10 2.02}
set rl_size {40 0.5}
set rdrop_size {10 1.46}
set rct_size {10 1.27}

# TRACKS
# y of the upper half, from the middle of the base channel. The lower half is
# the upper one turned about the origin.
set row_y 2.88                   ;# emitter line; the rows share their substrate rings
set base_p_track {1.0 1.4}
set base_r_track {-0.2 0.2}
set inn_track {0.98 1.98}        ;# Metal3 emitter buses, Metal4 bridges
set inp_track {3.78 4.78}
set outp_track {5.0 5.6}         ;# Metal2 collector buses, narrow to keep the tank's capacitance down
set vb_track {6.6 7.2}           ;# over the replica only
set outn_track {8.2 8.8}
set rl_y 9.0                     ;# body of the load resistor on the outer collector bus
set stub 0.6                     ;# half width of the collector straps
set vb_line {10.9 11.7}          ;# Metal4 round the core, clear of the collector buses
set chain_y 12.9                 ;# replica emitter chain
set pad_y {16.1 17.76}           ;# Metal5 pads of the top-plate taps under the decoupling row
set mim_y 18.4                   ;# lower edge of the decoupling plates

set root [pwd]
file mkdir build/layout build/gds

# DRAWING
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc size_name {prefix args} {
    return [string map {. p} [join [list $prefix {*}[lmap value $args {format %g $value}]] _]]
}

# Everything in draw_half is drawn twice, the second time turned about the
# origin, which swaps the two sides of the pair.
set turned 0
proc turn_box {x1 y1 x2 y2} {
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    if {$::turned} {
        lassign $box x1 y1 x2 y2
        set box [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]]
    }
    return $box
}

proc rect {layers x1 y1 x2 y2} {
    lassign [turn_box $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    foreach layer $layers {
        paint $layer
    }
}

# Cuts are painted after all metal, since metal painted over a cut replaces it.
set cuts {}
proc cut {layers x1 y1 x2 y2} {
    foreach layer $layers {
        lappend ::cuts [list $layer {*}[turn_box $x1 $y1 $x2 $y2]]
    }
}

# Metal on every level from one to the other, with cuts 0.06 um inside
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        cut via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

proc place {cell name x y {orient 0}} {
    if {$::turned} {
        set x [expr {-$x}]
        set y [expr {-$y}]
        set orient [dict get {0 180 180 0} $orient]
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
    identify $name
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
}

proc twin {name} {
    if {!$::turned} {
        return $name
    }
    return [string map {Q1_ Q2_ Q2_ Q1_ RL1 RL2 RL2 RL1 RB1 RB2 RB2 RB1 CC1 CC2 CC2 CC1} $name]
}

# KIT DEVICES
# Each size is drawn once to GDS by layout/pcell.py and read as it is.
proc device {name args} {
    set path build/layout/$name.gds
    exec $::env(PYTHON_EXE) layout/pcell.py $path $name {*}$args
    gds read $path
    return $name
}

proc resistor {kind size} {
    lassign $size width length
    set name [size_name $kind $width $length]
    return [device $name $kind w=${width}u l=${length}u b=0]
}

proc mim {side} {
    return [device [size_name cmim $side] cmim w=${side}u l=${side}u]
}

drc off
gds readonly true
gds rescale false
set env(TMPDIR) [file join $root build layout]

proc transistor {nx} {
    if {$nx == 1} {
        return [device npn13G2_1 kit:npn13G2]
    }
    return [device npn13G2_$nx npn13G2 Nx=$nx]
}
set cell(pair) [transistor $pair_nx]
set cell(replica) [transistor $replica_nx]
foreach key {rb rbr rer rl rdrop rct} {
    set cell($key) [resistor rppd [set ${key}_size]]
}
set cell(rhw) [resistor rsil $rhw_size]
foreach key {cc cin cvb cload cct} {
    set cell($key) [mim [set ${key}_side]]
}

# Heads of a resistor placed at x y: {x1 x2 y1 y2} of its contact bars
proc heads {kind size x y} {
    lassign $size width length
    if {$kind eq "rsil"} {
        return [list [list $x [expr {$x + $width}] [expr {$y - 0.33}] [expr {$y - 0.07}]] \
                    [list $x [expr {$x + $width}] [expr {$y + $length + 0.07}] [expr {$y + $length + 0.33}]]]
    }
    return [list [list $x [expr {$x + $width}] [expr {$y - 0.43}] [expr {$y - 0.13}]] \
                [list $x [expr {$x + $width}] [expr {$y + $length + 0.13}] [expr {$y + $length + 0.43}]]]
}

# NPN13G2 GEOMETRY
# Offsets from the middle of a device on its emitter line, for Nx emitters.
proc npn {nx key} {
    set spread [expr {0.925 * ($nx - 1)}]
    return [dict get [list \
        origin $spread \
        ring [expr {3.15 + $spread}] \
        plate [expr {0.925 + $spread}] \
        strip [expr {0.975 + $spread}] \
        finger [expr {$spread + 0.35}] \
    ] $key]
}

# COMMON-CENTROID ROWS
# The upper row reads D A B A B R R B A B A D for eight a side. Turned about the
# origin it gives the lower row D B A B A R R A B A B D, so each side has its
# centroid at the origin. Neighbours share their substrate rings.
if {$pair_count % 2 || $replica_count % 2} {
    error "lna_core.tcl: the pair and the replica need even counts"
}
set half_row {}
for {set index 0} {$index < $pair_count / 2} {incr index} {
    lappend half_row [expr {$index % 2 ? "B" : "A"}]
}
set row [list D {*}$half_row {*}[lrepeat [expr {$replica_count / 2}] R] {*}[lreverse $half_row] D]
set slots [llength $row]
foreach kind $row {
    lappend row_nx [expr {$kind eq "R" ? $replica_nx : $pair_nx}]
}
set x 0.0
for {set index 0} {$index < $slots} {incr index} {
    if {$index} {
        set x [expr {$x + [npn [lindex $row_nx $index-1] ring] + [npn [lindex $row_nx $index] ring] - 0.5}]
    }
    lappend slot_x $x
}
set shift [expr {$x / 2}]
set slot_x [lmap x $slot_x {expr {$x - $shift}}]
set edge [expr {[lindex $slot_x end] + [npn $pair_nx ring]}]     ;# outer edge of the end rings
set first_r [lsearch $row R]
set r_edge [expr {-[lindex $slot_x $first_r] + [npn $replica_nx plate] + 0.9}]
set bridge_edge [expr {$r_edge + 3.0}]

# END COLUMNS
# From the end rings outwards: substrate tie, emitter strap, collector strap,
# vb strap, base resistor, replica base resistors and the coupling capacitor.
set tie_x [list [expr {-$edge - 1.25}] [expr {-$edge - 0.25}]]
set inp_x [list [expr {-$edge - 3.5}] [expr {-$edge - 1.5}]]
set outp_x [list [expr {-$edge - 5.0}] [expr {-$edge - 4.0}]]
set vb_x [list [expr {-$edge - 8.0}] [expr {-$edge - 6.5}]]
set rb_x [expr {-$edge - 10.0}]
set rbr_x [expr {-$edge - 11.75 - 1.5 * ($rbr_count - 1)}]       ;# leftmost of the replica base chain
set cc_right [expr {$rbr_x - 1.5}]                                ;# right edge of its Metal5 plate
set cc_plate [expr {$cc_side + 1.2}]
set ring_inner [expr {$cc_right - $cc_plate - 1.0}]
set rb_y [expr {[lindex $base_p_track 0] + 0.58}]

load lna_core -silent
select top cell

# HALF OF THE CORE
proc draw_half {} {
    global row slots slot_x row_nx row_y cell edge r_edge bridge_edge
    global base_p_track base_r_track inn_track inp_track outp_track vb_track outn_track
    global tie_x inp_x outp_x vb_x rb_x rb_y rb_size rl_y rl_size cc_side cc_right cc_plate vb_line

    # Devices
    for {set index 0} {$index < $slots} {incr index} {
        set kind [lindex $row $index]
        set nx [lindex $row_nx $index]
        set x [lindex $slot_x $index]
        set name [twin [dict get {A Q1_ B Q2_ R QR_ D QD_} $kind]]
        set device [expr {$kind eq "R" ? $cell(replica) : $cell(pair)}]
        place $device $name[incr ::count($name)] [expr {$x - [npn $nx origin]}] $row_y
        set plate [npn $nx plate]
        set strip [npn $nx strip]

        if {$kind eq "D"} {
            # Dummy: collector, base and emitter on the substrate tie, so LVS drops it
            set side [expr {$index ? 1 : -1}]
            set inner [expr {$x + $side * ([npn $nx finger] + 0.2)}]
            set outer [expr {$x + $side * ($strip + 0.45)}]
            rect m1 $inner [expr {$row_y - 1.26}] $outer [expr {$row_y + 1.25}]
            cut via1 [expr {$x + $side * ($plate - 0.05)}] [expr {$row_y - 0.6}] [expr {$inner + $side * 0.05}] [expr {$row_y + 0.6}]
            rect m1 $outer [expr {$row_y - 0.3}] [expr {$side * ($edge + 0.75)}] [expr {$row_y + 0.3}]
            continue
        }

        # Collector to its bus
        set track [dict get [list A $outp_track B $outn_track R $vb_track] $kind]
        lassign $track bottom top
        set half [expr {min($plate, $::stub)}]
        rect m1 [expr {$x - $half}] [expr {$row_y + 1.02}] [expr {$x + $half}] $top
        cut via1 [expr {$x - $half + 0.05}] [expr {$bottom + 0.05}] [expr {$x + $half - 0.05}] [expr {$top - 0.05}]

        # Base to its bus, right of the middle so that the turned row's stubs pass
        set track [dict get [list A $base_p_track B [list [expr {-[lindex $base_p_track 1]}] [expr {-[lindex $base_p_track 0]}]] R $base_r_track] $kind]
        lassign $track bottom top
        set right [expr {$strip - 0.2}]
        set left [expr {max(0.2, $right - 0.8)}]
        rect m1 [expr {$x + $left}] $bottom [expr {$x + $right}] [expr {$row_y - 1.02}]
        cut via1 [expr {$x + $left + 0.05}] [expr {$bottom + 0.05}] [expr {$x + $right - 0.05}] [expr {$top - 0.05}]

        # Emitter: A up to the upper bus, B down to the lower one, the replica to the middle.
        # The buses stay clear of the other side's plates to keep rf_inp and rf_inn apart.
        switch $kind {
            A {
                rect m3 [expr {$x - $plate}] [expr {$row_y + 0.35}] [expr {$x + $plate}] [lindex $inp_track 0]
                cut via2 [expr {$x - $plate + 0.05}] [expr {$row_y + 0.4}] [expr {$x + $plate - 0.05}] [expr {$row_y + 0.72}]
            }
            B {
                rect m3 [expr {$x - $plate}] [lindex $inn_track 1] [expr {$x + $plate}] [expr {$row_y - 0.35}]
                cut via2 [expr {$x - $plate + 0.05}] [expr {$row_y - 0.735}] [expr {$x + $plate - 0.05}] [expr {$row_y - 0.4}]
            }
            R {
                rect m3 [expr {$x - $plate}] -0.5 [expr {$x + $plate}] [expr {$row_y + 0.77}]
                cut via2 [expr {$x - $plate + 0.05}] [expr {$row_y - 0.735}] [expr {$x + $plate - 0.05}] [expr {$row_y + 0.72}]
            }
        }
    }

    # Emitter buses, bridged over the replica on Metal4
    set outer [expr {-$edge - 3.5}]
    rect m3 $outer {*}[lindex [list $inp_track] 0 0] -$r_edge [lindex $inp_track 1]
    rect m3 $r_edge [lindex $inp_track 0] [expr {$edge - 0.5}] [lindex $inp_track 1]
    rect m3 [expr {-$edge + 0.5}] [lindex $inn_track 0] -$r_edge [lindex $inn_track 1]
    rect m3 $r_edge [lindex $inn_track 0] [expr {-$outer}] [lindex $inn_track 1]
    foreach track [list $inp_track $inn_track] {
        lassign $track bottom top
        rect m4 -$bridge_edge $bottom $bridge_edge $top
        foreach side {-1 1} {
            cut via3 [expr {$side * ($bridge_edge - 0.05)}] [expr {$bottom + 0.05}] [expr {$side * ($r_edge + 0.05)}] [expr {$top - 0.05}]
        }
    }

    # Collector buses, and vb over the replica up to its line round the core
    rect m2 [lindex $outp_x 0] {*}[lindex [list $outp_track] 0 0] $edge [lindex $outp_track 1]
    rect m2 -$edge [lindex $outn_track 0] [expr {-[lindex $outp_x 0]}] [lindex $outn_track 1]
    set riser [list [expr {-$r_edge + 0.9}] [expr {-$r_edge + 0.9 + 2 * [npn $::replica_nx plate]}]]
    rect m2 [lindex $riser 0] [lindex $vb_track 0] $r_edge [lindex $vb_track 1]
    rect m3 [lindex $riser 0] [lindex $vb_track 0] [lindex $riser 1] [lindex $vb_line 1]
    cut via2 [expr {[lindex $riser 0] + 0.05}] [expr {[lindex $vb_track 0] + 0.05}] [expr {[lindex $riser 1] - 0.05}] [expr {[lindex $vb_track 1] - 0.05}]
    cut via3 [expr {[lindex $riser 0] + 0.05}] [expr {[lindex $vb_line 0] + 0.05}] [expr {[lindex $riser 1] - 0.05}] [expr {[lindex $vb_line 1] - 0.05}]
    rect m4 [lindex $vb_x 0] [lindex $vb_line 0] [expr {-[lindex $vb_x 0]}] [lindex $vb_line 1]

    # Base bus from the base resistor to the far coupling capacitor
    set stack_x [list [expr {-$cc_right + 1.0}] [expr {-$cc_right + 3.0}]]
    rect m2 [expr {$rb_x - 0.1}] [lindex $base_p_track 0] [lindex $stack_x 1] [lindex $base_p_track 1]

    # Substrate tie for the dummies
    lassign $tie_x left right
    set length [expr {2 * ($row_y + 3.58)}]
    place $cell(tie) TIE_END_$::turned $left [expr {-$length / 2}]
    rect m1 $left [expr {-$length / 2}] $right [expr {$length / 2}]

    # Emitter strap joining the two rows' rf_inp buses
    rect m4 {*}[lindex [list $inp_x] 0 0] [expr {-[lindex $inn_track 1]}] [lindex $inp_x 1] [lindex $inp_track 1]
    lassign $inp_track bottom top
    cut via3 [expr {[lindex $inp_x 0] + 0.05}] [expr {$bottom + 0.05}] [expr {[lindex $inp_x 1] - 0.05}] [expr {$top - 0.05}]
    lassign $inn_track bottom top
    cut via3 [expr {[lindex $inp_x 0] + 0.05}] [expr {-$top + 0.05}] [expr {[lindex $inp_x 1] - 0.05}] [expr {-$bottom - 0.05}]

    # Collector strap joining the upper row's rf_outp to the lower row's
    lassign $outp_x left right
    rect m3 $left [expr {-[lindex $outn_track 1]}] $right [lindex $outp_track 1]
    cut via2 [expr {$left + 0.05}] [expr {[lindex $outp_track 0] + 0.05}] [expr {$right - 0.05}] [expr {[lindex $outp_track 1] - 0.05}]
    cut via2 [expr {$left + 0.05}] [expr {-[lindex $outn_track 1] + 0.05}] [expr {$right - 0.05}] [expr {-[lindex $outn_track 0] - 0.05}]

    # vb strap joining the two vb lines, with the base resistor beside it
    lassign $vb_x left right
    rect m3 $left [expr {-[lindex $vb_line 1]}] $right [lindex $vb_line 1]
    cut via3 [expr {$left + 0.05}] [expr {[lindex $vb_line 0] + 0.05}] [expr {$right - 0.05}] [expr {[lindex $vb_line 1] - 0.05}]
    cut via3 [expr {$left + 0.05}] [expr {-[lindex $vb_line 1] + 0.05}] [expr {$right - 0.05}] [expr {-[lindex $vb_line 0] - 0.05}]
    lassign $rb_size width length
    place $cell(rb) [twin RB1] $rb_x $rb_y
    lassign [heads rppd $rb_size $rb_x $rb_y] low high
    lassign $low x1 x2 y1 y2
    rect {m1 m2} [expr {$x1 - 0.1}] [lindex $base_p_track 0] [expr {$x2 + 0.1}] $y2
    cut via1 [expr {$x1 - 0.05}] [expr {[lindex $base_p_track 0] + 0.05}] [expr {$x2 + 0.05}] [expr {$y2 - 0.05}]
    lassign $high x1 x2 y1 y2
    set jog [list [expr {$y1 - 0.2}] [expr {$y2 + 0.1}]]
    rect m1 [expr {$x1 - 0.1}] [lindex $jog 0] [expr {$x2 + 0.1}] [lindex $jog 1]
    rect m2 [expr {$x1 - 0.1}] [lindex $jog 0] $right [lindex $jog 1]
    cut via1 [expr {$x1 - 0.05}] [expr {[lindex $jog 0] + 0.05}] [expr {$x2 + 0.05}] [expr {[lindex $jog 1] - 0.05}]
    cut via2 [expr {$left + 0.05}] [expr {[lindex $jog 0] + 0.05}] [expr {$right - 0.05}] [expr {[lindex $jog 1] - 0.05}]
    set ::vb_jog $jog

    # Coupling capacitor of the other side: base_p on its plate, rf_inn on top
    set plate_left [expr {-$cc_right}]
    set mim_left [expr {$plate_left + 0.6}]
    place $cell(cc) [twin CC2] $mim_left [expr {-$cc_side / 2}]
    stack 2 4 {*}[lindex [list $stack_x] 0 0] [lindex $base_p_track 0] [lindex $stack_x 1] [lindex $base_p_track 1]
    cut via4 [expr {[lindex $stack_x 0] + 0.06}] [expr {[lindex $base_p_track 0] + 0.06}] [expr {[lindex $stack_x 1] - 0.06}] [expr {[lindex $base_p_track 1] - 0.06}]
    set tap [list [expr {$plate_left - 2.3}] [expr {$plate_left - 0.6}]]
    set link {1.9 2.7}
    rect m4 [expr {-[lindex $inp_x 1]}] [lindex $link 0] [lindex $tap 1] [lindex $link 1]
    top_tap {*}$tap {*}$link [expr {$mim_left + $cc_side / 2}]

    # Load resistor of the other side, on the outer collector bus
    lassign $rl_size width length
    set x [expr {-$width / 2}]
    place $cell(rl) [twin RL2] $x $rl_y
    lassign [heads rppd $rl_size $x $rl_y] low high
    lassign $low x1 x2 y1 y2
    rect m1 [expr {$x1 + 0.02}] [expr {[lindex $outn_track 0] + 0.05}] [expr {$x2 - 0.02}] $y2
    cut via1 [expr {$x1 + 0.1}] [expr {[lindex $outn_track 0] + 0.1}] [expr {$x2 - 0.1}] [expr {min($y2, [lindex $outn_track 1]) - 0.05}]
}

# Top-plate tap: Metal4 x1..x2 y1..y2 up to a Metal5 pad with TopVia1, and
# TopMetal1 from the pad into the plate, sideways to x or upwards to y.
proc top_tap {x1 x2 y1 y2 target {upwards 0}} {
    set middle [expr {($y1 + $y2) / 2}]
    set low [expr {$middle - 0.83}]
    set high [expr {$middle + 0.83}]
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $low $x2 $high
    cut via4 [expr {$x1 + 0.06}] [expr {max($y1, $low) + 0.06}] [expr {$x2 - 0.06}] [expr {min($y2, $high) - 0.06}]
    set centre [expr {($x1 + $x2) / 2}]
    cut via5 [expr {$centre - 0.32}] [expr {$middle - 0.32}] [expr {$centre + 0.32}] [expr {$middle + 0.32}]
    if {$upwards} {
        rect m6 $x1 $low $x2 $target
    } else {
        rect m6 [expr {min($x1, $target)}] $low [expr {max($x2, $target)}] $high
    }
}

# SUBSTRATE TIES
set length [expr {2 * ($row_y + 3.58)}]
set cell(tie) [device [size_name ptap1 1 $length] ptap1 w=1u l=${length}u]

set turned 0
draw_half
set turned 1
draw_half
set turned 0

# REPLICA EMITTER
# The replica plates join in the middle on Metal3 and leave upwards.
set r_x [lindex $slot_x [expr {$slots - 1 - $first_r}]]
set plate [npn $replica_nx plate]
rect m3 [expr {-$r_x - $plate}] -0.5 [expr {$r_x + $plate}] 0.5
lassign [heads rppd $rer_size [expr {$r_x - 1.0}] $chain_y] low high
rect m3 [expr {$r_x - $plate}] $row_y [expr {$r_x + $plate}] [lindex $low 3]

# INPUT SHUNT CAPACITOR
# Over the replica: rf_inn bridges under its Metal5 plate, rf_inp through the
# top plate to both rf_inp bridges.
set half [expr {$cin_side / 2}]
place $cell(cin) CIN -$half -$half
foreach track [list $inn_track [list [expr {-[lindex $inp_track 1]}] [expr {-[lindex $inp_track 0]}]]] {
    lassign $track bottom top
    cut via4 [expr {-$half - 0.3}] [expr {$bottom + 0.06}] [expr {$half + 0.3}] [expr {$top - 0.06}]
}
set tap_x [expr {$half + 1.2}]
top_tap $tap_x [expr {$tap_x + 1.6}] {*}$inp_track 0
set turned 1
top_tap $tap_x [expr {$tap_x + 1.6}] {*}$inn_track 0
set turned 0

# REPLICA EMITTER CHAIN
# RER1 takes emitter_r_1 from below, the chain runs leftwards with its joints
# alternately on top and below, and the last rsil ends on the vss plate of CLOAD.
set chain {}
for {set index 1} {$index <= $rer_count} {incr index} {
    lappend chain [list RER$index rppd $rer_size $cell(rer)]
}
for {set index 1} {$index <= $rhw_count} {incr index} {
    lappend chain [list [expr {$rhw_count > 1 ? "RHW$index" : "RHW"}] rsil $rhw_size $cell(rhw)]
}
set x [expr {$r_x + $plate}]
set previous {}
set side 0                       ;# 0 below, 1 on top: the head that takes the current in
foreach entry $chain {
    lassign $entry name kind size device
    set width [lindex $size 0]
    set x [expr {$x - $width}]
    set y [expr {$kind eq "rsil" ? $chain_y - 0.1 : $chain_y}]
    place $device $name $x $y
    set these [heads $kind $size $x $y]
    if {$previous eq ""} {
        lassign [lindex $these 0] x1 x2 y1 y2
        stack 1 3 [expr {$r_x - $plate}] [expr {$y1 - 0.3}] [expr {$r_x + $plate}] $y2
    } else {
        lassign [lindex $previous $side] x1 - y1 y2
        lassign [lindex $these $side] - x2 y3 y4
        rect m1 [expr {$x2 - 1.0}] [expr {min($y1, $y3)}] [expr {$x1 + 1.0}] [expr {max($y2, $y4)}]
    }
    set side [expr {1 - $side}]
    set previous $these
    set x [expr {$x - 1.5}]
}
lassign [lindex $previous $side] x1 x2 y1 y2
set ground_x [list $x1 [expr {$x1 + 1.5}]]
rect m1 {*}[lindex [list $ground_x] 0 0] $y1 [lindex $ground_x 1] $y2
rect m2 [lindex $ground_x 0] $y1 [lindex $ground_x 1] [expr {$mim_y + 0.9}]
cut via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.03}] [expr {$x1 + 1.44}] [expr {$y2 - 0.03}]
stack 2 5 [lindex $ground_x 0] [expr {$mim_y + 0.1}] [lindex $ground_x 1] [expr {$mim_y + 0.9}]

# REPLICA BASE CHAIN
# RBR1 hangs from the vb jog beside RB1, the last one feeds base_r.
if {$rbr_count % 2} {
    error "lna_core.tcl: the replica base chain is drawn for an even count"
}
lassign $rbr_size width length
set y [expr {-$length - 0.28}]
for {set index 1} {$index <= $rbr_count} {incr index} {
    set x [expr {$rbr_x + 1.5 * ($index - 1)}]
    place $cell(rbr) RBR$index $x $y
    lassign [heads rppd $rbr_size $x $y] low high
    if {$index > 1} {
        lassign [expr {$index % 2 ? $high : $low}] - - y1 y2
        rect m1 [expr {$x - 1.5}] $y1 [expr {$x + $width}] $y2
    }
}
lassign $high x1 x2 y1 y2
rect {m1 m2} [expr {$x1 - 0.1}] [lindex $base_r_track 0] [expr {$x2 + 0.1}] [lindex $base_r_track 1]
cut via1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
rect m2 [expr {$x1 - 0.1}] [lindex $base_r_track 0] [expr {$r_x + [npn $replica_nx strip]}] [lindex $base_r_track 1]
lassign [heads rppd $rbr_size $rbr_x $y] low high
lassign $high x1 x2 y1 y2
rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
rect m2 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [lindex $vb_jog 1]
rect m2 [expr {$x1 - 0.1}] {*}[lindex [list $vb_jog] 0 0] $rb_x [lindex $vb_jog 1]
cut via1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]

# DECOUPLING ROW
# CLOAD, CVB and CCT side by side above the core, with their vss plates
# joined to the top of the substrate ring.
set gap 1.5
set plates {}
foreach key {cload cvb cct} {
    lappend plates [expr {[set ${key}_side] + 1.2}]
}
set x [expr {-[lindex $plates 1] / 2 - $gap - [lindex $plates 0]}]
foreach key {cload cvb cct} name {CLOAD CVB CCT} size $plates {
    place $cell($key) $name [expr {$x + 0.6}] [expr {$mim_y + 0.6}]
    set mim_plate($key) [list $x [expr {$x + $size}] [expr {$mim_y + $size}]]
    set x [expr {$x + $size + $gap}]
}
set ring_top [expr {$mim_y + [lindex $plates 1] + 1.0}]
set ring_bottom [expr {-[lindex $vb_line 1] - 1.0}]
foreach key {cload cvb cct} {
    lassign $mim_plate($key) x1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    rect m5 [expr {$middle - 2.0}] $y2 [expr {$middle + 2.0}] [expr {$ring_top + 0.8}]
    stack 1 5 [expr {$middle - 2.0}] $ring_top [expr {$middle + 2.0}] [expr {$ring_top + 0.8}]
}

# vb up to the top plate of CVB
set x [expr {[lindex $mim_plate(cvb) 0] + 10.0}]
set riser [list $x [expr {$x + 1.7}]]
rect m4 {*}[lindex [list $riser] 0 0] [lindex $vb_line 0] [lindex $riser 1] [lindex $pad_y 1]
top_tap {*}$riser {*}$pad_y [expr {$mim_y + 3.0}] 1

# SUPPLY DROP
lassign $rdrop_size width length
set x [lindex $mim_plate(cload) 0]
set y [expr {[lindex $pad_y 0] - $length - 0.43}]
place $cell(rdrop) RDROP $x $y
lassign [heads rppd $rdrop_size $x $y] low high
set rdrop_low $low
lassign $high x1 x2 y1 y2
set tap [list [expr {$x1 + 2.0}] [expr {$x1 + 3.7}]]
stack 1 3 [lindex $tap 0] $y1 [lindex $tap 1] [lindex $pad_y 1]
cut via3 [expr {[lindex $tap 0] + 0.06}] [expr {[lindex $pad_y 0] + 0.06}] [expr {[lindex $tap 1] - 0.06}] [expr {[lindex $pad_y 1] - 0.06}]
top_tap {*}$tap {*}$pad_y [expr {$mim_y + 3.0}] 1
set vload_head $high

# CENTRE TAP
lassign $rct_size width length
set x [expr {[lindex $mim_plate(cct) 1] - $width - 1.0}]
set y [expr {[lindex $pad_y 0] - $length - 0.43}]
place $cell(rct) RCT $x $y
lassign [heads rppd $rct_size $x $y] low high
set rct_high $high
lassign $high x1 x2 y1 y2
set tap [list [expr {$x1 + 2.0}] [expr {$x1 + 3.7}]]
stack 1 3 [lindex $tap 0] $y1 [lindex $tap 1] [lindex $pad_y 1]
cut via3 [expr {[lindex $tap 0] + 0.06}] [expr {[lindex $pad_y 0] + 0.06}] [expr {[lindex $tap 1] - 0.06}] [expr {[lindex $pad_y 1] - 0.06}]
top_tap {*}$tap {*}$pad_y [expr {$mim_y + 3.0}] 1
lassign $low x1 x2 y1 y2
rect m1 $x1 $y1 [expr {-$ring_inner}] $y2

# SUBSTRATE RING
set outer [expr {-$ring_inner + 0.8}]
set width [expr {2 * $outer}]
set height [expr {$ring_top - $ring_bottom}]
set cell(ring_x) [device [size_name ptap1 $width 0.8] ptap1 w=${width}u l=0.8u]
set cell(ring_y) [device [size_name ptap1 0.8 $height] ptap1 w=0.8u l=${height}u]
place $cell(ring_x) TIE_BOTTOM -$outer [expr {$ring_bottom - 0.8}]
place $cell(ring_x) TIE_TOP -$outer $ring_top
place $cell(ring_y) TIE_LEFT -$outer $ring_bottom
place $cell(ring_y) TIE_RIGHT [expr {-$ring_inner}] $ring_bottom
rect m1 -$outer [expr {$ring_bottom - 0.8}] $outer $ring_bottom
rect m1 -$outer $ring_top $outer [expr {$ring_top + 0.8}]
rect m1 -$outer $ring_bottom $ring_inner $ring_top
rect m1 [expr {-$ring_inner}] $ring_bottom $outer $ring_top

# Dummy ties down to the ring
lassign $tie_x left right
rect m1 $left $ring_bottom $right [expr {-$row_y - 3.58}]
rect m1 [expr {-$right}] $ring_bottom [expr {-$left}] [expr {-$row_y - 3.58}]

# CUTS
foreach entry $cuts {
    lassign $entry layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# PORTS
lassign $rdrop_low x1 x2 y1 y2
pin vdda metal1 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
lassign $vload_head x1 x2 y1 y2
pin vload metal1 [expr {$x1 + 7.0}] [expr {($y1 + $y2) / 2}]
lassign $rct_high x1 x2 y1 y2
pin rf_ct metal1 [expr {$x1 + 7.0}] [expr {($y1 + $y2) / 2}]
pin vss metal1 0 [expr {$ring_bottom - 0.4}]
pin vb metal4 0 [expr {([lindex $vb_line 0] + [lindex $vb_line 1]) / 2}]
pin rf_inp metal4 [expr {[lindex $inp_x 0] + 1.0}] 0
pin rf_inn metal4 [expr {-[lindex $inp_x 0] - 1.0}] 0
pin rf_outp metal3 [expr {[lindex $outp_x 0] + 1.0}] 0
pin rf_outn metal3 [expr {-[lindex $outp_x 0] - 1.0}] 0
set y [expr {$rl_y + [lindex $rl_size 1] + 0.28}]
pin ln metal1 0 $y
pin lp metal1 0 -$y

# CHECK AND WRITE
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "lna_core: Magic DRC count [drc list count total]"
drc off
gds write build/gds/lna_core.gds
puts "lna_core: wrote build/gds/lna_core.gds"
quit -noprompt
