# SIZES
set pair_count 8                 ;# npn13G2 a side
set pair_nx 2
set replica_count 8
set replica_nx 1
set cc_pieces 4                  ;# cross-coupling pieces a side, one for two devices
set cc_side 9.47                 ;# cap_cmim sides, um
set cin_side 6.1                 ;# two input pieces, one at each end
set cvb_side 44.7
set cload_side 36.5
set cct_side 25.8
set rb_size {0.5 3.6}            ;# rppd w and l, um
set rbr_count 2                  ;# in series from vb to base_r
set rbr_size {0.5 3.6}
set rer_count 4                  ;# in series from emitter_r_1
set rer_size {10 1.27}
set rhw_count 1                  ;# rsil, after the RER chain
set rhw_size {10 1.92}
set rl_size {40 0.5}
set rdrop_size {10 1.46}
set rct_size {10 1.27}

# PLACEMENT
# Upper half. The lower half is the upper one turned about the origin, which
# swaps the sides of the pair.
set stack_top 3.0                ;# base via stacks, below the emitter line
set stack_depth 2.5
set stack_half 1.9
set neck_half 1.0
set tier_gap 3.5                 ;# between the Metal5 plates of the two tiers
set bus_top 1.6                  ;# upper edge of the Metal3 to Metal5 emitter bus, over the collector strips
set plate_drop 3.0               ;# Metal5 plates below the emitter line
set strip_end 2.8                ;# rf strips stop this far above the far emitter line
set rl_gap 5.0                   ;# load resistor origin above the emitter line
set outer_strip 3.0              ;# width of the outer rf strip, which also feeds C_in

set root [pwd]
file mkdir build/layout build/gds

# DRAWING
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc size_name {prefix args} {
    return [string map {. p} [join [list $prefix {*}[lmap value $args {format %g $value}]] _]]
}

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
# Magic turns each cut area into an array on its own grid.
set cuts {}
proc cut {layers x1 y1 x2 y2} {
    foreach layer $layers {
        lappend ::cuts [list $layer {*}[turn_box $x1 $y1 $x2 $y2]]
    }
}

# Metal on every level from one to the other, with cut arrays 0.06 um inside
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
    return [string map {Q1_ Q2_ Q2_ Q1_ RL1 RL2 RL2 RL1 RB1 RB2 RB2 RB1 CC1 CC2 CC2 CC1 CIN1 CIN2 CIN2 CIN1} $name]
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
set cell(tie) [device [size_name ptap1 1 7.05] ptap1 w=1u l=7.05u]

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
# Offsets from the middle of a device on its emitter line, for Nx emitters,
# drawn unturned: collector strip above, base strip below.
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

# ROW
# Q1 fills the upper row and Q2, turned, the lower one, so that each row's
# collectors reach their own load resistor on Metal1 alone. The replica and the
# dummies close both ends; the pair and the replica have their centroids at the
# origin.
if {$pair_count != 8 || $cc_pieces != 4 || $replica_count % 4} {
    error "lna_core.tcl: the rows are drawn for 8 pair devices in 4 pieces a side and a replica in fours"
}
set pitch [expr {2 * [npn $pair_nx ring] - 0.5}]

# The two middle devices stand apart, so that both middle strips fit between
# their pieces, and at least 0.65 um a side, so that their implants clear pSD.b.
set spread [expr {max(0.65, $cc_side / 2 - 3.45)}]
set pair_x {}
for {set index 0} {$index < $pair_count / 2} {incr index} {
    set x [expr {$spread + $pitch / 2 + $index * $pitch}]
    set pair_x [concat [list [expr {-$x}]] $pair_x [list $x]]
}
set outer [lindex $pair_x end]
set replica_x {}
set x [expr {$outer + [npn $pair_nx ring] + [npn $replica_nx ring] - 0.5}]
for {set index 0} {$index < $replica_count / 4} {incr index} {
    lappend replica_x $x
    set x [expr {$x + 2 * [npn $replica_nx ring] - 0.5}]
}
set dummy_x [expr {[lindex $replica_x end] + [npn $replica_nx ring] + [npn $pair_nx ring] - 0.5}]
set edge [expr {$dummy_x + [npn $pair_nx ring]}]

# Pieces centred on device pairs, and the rf strips that pass between them
set piece_x {}
for {set index 0} {$index < $pair_count} {incr index 2} {
    lappend piece_x [expr {([lindex $pair_x $index] + [lindex $pair_x $index+1]) / 2}]
}
set mim_half [expr {$cc_side / 2}]
set row_y [expr {$plate_drop + 1.2 + $cc_side + $tier_gap / 2}]
set mim_top [expr {$row_y - $plate_drop - 0.6}]
set mim_bottom [expr {$mim_top - $cc_side}]
set patch [list [expr {-$mim_bottom}] [expr {-$row_y + $strip_end}]]   ;# far tier: top, strip end
set clear 1.7                    ;# TopMetal1 strip from a MIM of the other net

# rf_inp strips of the upper half: between the two pieces left of the middle,
# right of the middle, and beyond the outer right piece. Turned, they give the
# rf_inn strips, so the two nets never share a gap.
set left_gap [list [expr {[lindex $piece_x 0] + $mim_half + $clear}] [expr {[lindex $piece_x 1] - $mim_half - $clear}]]
set middle_gap [list 0.83 [expr {[lindex $piece_x 2] - $mim_half - $clear}]]
set outer_gap [list [expr {[lindex $piece_x 3] + $mim_half + $clear}] [expr {[lindex $piece_x 3] + $mim_half + $clear + $outer_strip}]]

# Replica and bias wiring at the row ends
set emitter_r_x [list [expr {([lindex $replica_x 0] + [lindex $replica_x 1]) / 2 - 0.9}] [expr {([lindex $replica_x 0] + [lindex $replica_x 1]) / 2 - 0.1}]]
set base_r_x [list [expr {[lindex $emitter_r_x 1] + 0.9}] [expr {[lindex $emitter_r_x 1] + 1.7}]]
set tie_x [list [expr {$edge + 0.23}] [expr {$edge + 1.23}]]
set vb_x [list [expr {$edge + 2.0}] [expr {$edge + 3.4}]]
set cin_x [expr {[lindex $outer_gap 1] + 0.6}]
set rb_x [expr {[lindex $outer_gap 0] + 0.8}]
set rl_y [expr {$row_y + $rl_gap}]
set rl_x [expr {-[lindex $rl_size 0] / 2}]

load lna_core -silent
select top cell

# HALF OF THE CORE
proc draw_half {} {
    global pair_x replica_x dummy_x edge row_y cell pair_nx replica_nx cc_side cin_side mim_half
    global piece_x mim_top mim_bottom patch left_gap middle_gap outer_gap stack_depth stack_half neck_half
    global emitter_r_x base_r_x tie_x vb_x cin_x rb_x rb_size rl_x rl_y rl_size plate_drop stack_top tier_gap bus_top

    set plate [npn $pair_nx plate]
    set strip [npn $pair_nx strip]
    set bus [list [expr {[lindex $pair_x 0] - $plate}] [expr {[lindex $pair_x end] + $plate}]]
    set stack_high [expr {$row_y - $stack_top}]
    set stack_low [expr {$stack_high - $stack_depth}]
    set plate_top [expr {$row_y - $plate_drop}]

    # Pair devices, collectors up
    set index 0
    foreach x $pair_x {
        place $cell(pair) [twin Q1_][incr index] [expr {$x - [npn $pair_nx origin]}] $row_y

        # Base down to its coupling piece through arrays on every level. The
        # arrays start 1 um below the base strip, because the emitter bus
        # beside them would otherwise add to C_pi.
        set x1 [expr {$x - $stack_half}]
        set x2 [expr {$x + $stack_half}]
        rect m1 $x1 $stack_low $x2 $stack_high
        rect m1 [expr {$x - $neck_half}] $stack_high [expr {$x + $neck_half}] [expr {$row_y - 1.02}]
        foreach level {m2 m3 m4} {
            rect $level $x1 $stack_low $x2 $stack_high
        }
        rect m5 $x1 $stack_low $x2 [expr {min($stack_high, $plate_top)}]
        cut {via1 via2 via3 via4} [expr {$x1 + 0.06}] [expr {$stack_low + 0.06}] [expr {$x2 - 0.06}] [expr {min($stack_high, $plate_top) - 0.06}]

        # Collector straight up to the load resistor
        rect m1 [expr {$x - 0.5}] [expr {$row_y + 1.44}] [expr {$x + 0.5}] [expr {$rl_y - 0.13}]
    }

    # Emitter bus over the emitter line, Metal2 to TopMetal1
    lassign $bus x1 x2
    rect m2 $x1 [expr {$row_y - 0.785}] $x2 [expr {$row_y + 0.77}]
    foreach level {m3 m4 m5} {
        rect $level $x1 [expr {$row_y - 0.785}] $x2 [expr {$row_y + $bus_top}]
    }
    rect m6 $x1 [expr {$row_y - 1.05}] [expr {max($x2, [lindex $outer_gap 1])}] [expr {$row_y + $bus_top + 0.3}]
    cut via2 [expr {$x1 + 0.06}] [expr {$row_y - 0.725}] [expr {$x2 - 0.06}] [expr {$row_y + 0.71}]
    cut {via3 via4} [expr {$x1 + 0.06}] [expr {$row_y - 0.725}] [expr {$x2 - 0.06}] [expr {$row_y + $bus_top - 0.06}]
    cut via5 [expr {$x1 + 0.45}] [expr {$row_y - 0.73}] [expr {$x2 - 0.1}] [expr {$row_y + $bus_top - 0.1}]


    # Load resistor, rf_outp head down; the outer columns join it on a wider bar
    place $cell(rl) [twin RL1] $rl_x $rl_y
    set head [expr {-$rl_x - 0.5}]
    foreach side {-1 1} {
        set far [expr {$side * ([lindex $pair_x end] + 0.5)}]
        rect m1 [expr {min($far, $side * $head)}] [expr {$rl_y - 1.13}] [expr {max($far, $side * $head)}] [expr {$rl_y - 0.13}]
    }

    # Coupling pieces under the row, bottom plate on the bases above, with a
    # narrow Metal2 bias link between the stacks
    set index 0
    foreach x $piece_x {
        place $cell(cc) [twin CC2_][incr index] [expr {$x - $mim_half}] $mim_bottom
    }
    rect m2 [expr {[lindex $pair_x 0] - $stack_half}] $stack_low [expr {[lindex $pair_x end] + $stack_half}] [expr {$stack_low + 0.4}]

    # rf_inp strips down to the top plates of the far tier
    foreach gap [list $left_gap $middle_gap $outer_gap] {
        lassign $gap x1 x2
        rect m6 $x1 [lindex $patch 1] $x2 $row_y
    }
    lassign $left_gap x1 x2
    rect m6 [expr {[lindex $piece_x 0] + $mim_half - 0.39 - 1.0}] [lindex $patch 1] [expr {[lindex $piece_x 1] - $mim_half + 0.39 + 1.0}] [lindex $patch 0]
    lassign $middle_gap x1 x2
    rect m6 $x1 [lindex $patch 1] [expr {[lindex $piece_x 2] - $mim_half + 0.39 + 1.0}] [lindex $patch 0]
    lassign $outer_gap x1 x2
    rect m6 [expr {[lindex $piece_x 3] + $mim_half - 0.39 - 1.0}] [lindex $patch 1] $x2 [lindex $patch 0]

    # Input piece at the left end: bottom plate on this emitter bus, top plate
    # on the other side's outer strip
    set cin_left [expr {-$cin_x - $cin_side - 1.2}]
    set cin_top [expr {$plate_top - 0.6}]
    place $cell(cin) [twin CIN1] [expr {$cin_left + 0.6}] [expr {$cin_top - $cin_side}]
    foreach level {m5} {
        rect $level [expr {$cin_left}] [expr {$row_y - 0.785}] [lindex $bus 0] [expr {$row_y + 0.77}]
        rect $level [expr {$cin_left}] $plate_top [expr {-$cin_x}] [expr {$row_y - 0.785}]
    }
    rect m6 [expr {$cin_left + 1.5}] [expr {$cin_top - $cin_side}] [expr {-[lindex $outer_gap 0]}] $cin_top

    # Replica groups: emitters on a Metal3 strap, bases on Metal2, collectors
    # up to the vb strap; emitter_r and base_r run down to the middle line
    set plate [npn $replica_nx plate]
    foreach side {-1 1} {
        set xs [lmap x $replica_x {expr {$side * $x}}]
        set inner [lindex $xs 0]
        set far [lindex $xs end]
        foreach x $xs {
            place $cell(replica) QR_[expr {[incr ::replica_index]}] $x $row_y
            cut via2 [expr {$x - $plate + 0.06}] [expr {$row_y - 0.725}] [expr {$x + $plate - 0.06}] [expr {$row_y + 0.71}]
            rect m1 [expr {$x - 0.5}] [expr {$row_y - 2.9}] [expr {$x + 0.5}] [expr {$row_y - 1.02}]
            cut via1 [expr {$x - 0.44}] [expr {$row_y - 2.84}] [expr {$x + 0.44}] [expr {$row_y - 2.16}]
            rect m1 [expr {$x - 0.5}] [expr {$row_y + 1.0}] [expr {$x + 0.5}] [expr {$row_y + 2.4}]
            cut via1 [expr {$x - 0.44}] [expr {$row_y + 1.86}] [expr {$x + 0.44}] [expr {$row_y + 2.34}]
        }
        set x1 [expr {min($inner, $far) - $plate}]
        set x2 [expr {max($inner, $far) + $plate}]
        rect m3 $x1 [expr {$row_y - 0.785}] $x2 [expr {$row_y + 0.77}]
        rect m2 [expr {min($inner, $far) - 0.5}] [expr {$row_y - 2.9}] [expr {max($inner, $far) + 0.5}] [expr {$row_y - 2.1}]
        set strap [expr {$side < 0 ? -[lindex $vb_x 1] : [lindex $vb_x 1]}]
        rect m2 [expr {min($inner, $strap) - 0.5}] [expr {$row_y + 1.8}] [expr {max($inner, $strap) + 0.5}] [expr {$row_y + 2.4}]
        set x1 [expr {$side * [lindex $vb_x 0]}]
        cut via2 [expr {min($x1, $strap) + 0.06}] [expr {$row_y + 1.86}] [expr {max($x1, $strap) - 0.06}] [expr {$row_y + 2.34}]

        lassign [lmap x $emitter_r_x {expr {$side * $x}}] x1 x2
        rect m3 $x1 -0.2 $x2 $row_y
        lassign [lmap x $base_r_x {expr {$side * $x}}] x1 x2
        rect m2 $x1 -0.2 $x2 [expr {$row_y - 2.1}]
    }
    lassign $emitter_r_x x1 x2
    rect m3 [expr {-$x2}] -0.2 $x2 0.2
    lassign $base_r_x x1 x2
    rect m2 [expr {-$x2}] -0.2 $x2 0.2

    # Dummies: collector, base and emitter on the substrate tie, so LVS drops them
    foreach side {-1 1} {
        set x [expr {$side * $dummy_x}]
        place $cell(pair) QD_$::turned[expr {$side < 0 ? 1 : 2}] [expr {$x - [npn $pair_nx origin]}] $row_y
        # The strap stands 0.25 um from the outer emitter strip: both are over
        # 0.3 um wide and run 1.555 um side by side, where M1.e asks 0.22 um.
        set inner [expr {$x + $side * ([npn $pair_nx finger] + 0.25)}]
        set outer [expr {$x + $side * ([npn $pair_nx strip] + 0.45)}]
        rect m1 $inner [expr {$row_y - 1.26}] $outer [expr {$row_y + 1.46}]
        cut via1 [expr {$x + $side * ([npn $pair_nx plate] - 0.05)}] [expr {$row_y - 0.6}] [expr {$inner + $side * 0.05}] [expr {$row_y + 0.6}]
        rect m1 $outer [expr {$row_y - 0.3}] [expr {$side * ($edge + 0.75)}] [expr {$row_y + 0.3}]
        lassign [lmap x $tie_x {expr {$side * $x}}] x1 x2
        place $cell(tie) TIE_END_$::turned[expr {$side < 0 ? 1 : 2}] [expr {min($x1, $x2)}] [expr {$row_y - 3.3}]
    }

    # Base resistor from vb down to the base_p plates, beside the outer left strip
    lassign $rb_size width length
    set y [expr {$tier_gap / 2 + 0.9}]
    set x [expr {-$rb_x - $width}]
    place $cell(rb) [twin RB1] $x $y
    lassign [heads rppd $rb_size $x $y] low high
    lassign $high x1 x2 y1 y2
    rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$stack_low + 0.3}]
    rect m1 [expr {$x1 - 0.1}] $stack_low [expr {[lindex $pair_x 0] - $stack_half + 0.5}] [expr {$stack_low + 0.3}]
    lassign $low x1 x2 y1 y2
    stack 1 4 [expr {$x1 - 0.1}] [expr {$y1 - 0.35}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect m4 [expr {-[lindex $vb_x 1]}] [expr {$y1 - 0.35}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

set replica_index 0
set turned 0
draw_half
set turned 1
draw_half
set turned 0

# REPLICA EMITTER CHAIN
# emitter_r_1 rises on Metal4 from the inner left replica of the upper row;
# the chain runs rightwards with its joints alternately below and on top, and
# the rsil ends on the vss plate of CVB.
set chain_y [expr {$rl_y + 5.0}]
set vb_line [list [expr {$rl_y + 2.6}] [expr {$rl_y + 3.4}]]
set chain {}
for {set index 1} {$index <= $rer_count} {incr index} {
    lappend chain [list RER$index rppd $rer_size $cell(rer)]
}
for {set index 1} {$index <= $rhw_count} {incr index} {
    lappend chain [list [expr {$rhw_count > 1 ? "RHW$index" : "RHW"}] rsil $rhw_size $cell(rhw)]
}
set exit_x [lindex $replica_x 0]
set riser [list [expr {-$exit_x - 0.4}] [expr {-$exit_x + 0.4}]]
set x [expr {-$exit_x - 1.0}]
set previous {}
set side 0                       ;# 0 below, 1 on top: the head that takes the current in
foreach entry $chain {
    lassign $entry name kind size device
    set width [lindex $size 0]
    set y [expr {$kind eq "rsil" ? $chain_y - 0.1 : $chain_y}]
    place $device $name $x $y
    set these [heads $kind $size $x $y]
    if {$previous eq ""} {
        lassign [lindex $these 0] x1 x2 y1 y2
        rect m4 {*}[lindex [list $riser] 0 0] [expr {$row_y - 0.7}] [lindex $riser 1] $y2
        cut via3 [expr {[lindex $riser 0] + 0.06}] [expr {$row_y - 0.6}] [expr {[lindex $riser 1] - 0.06}] [expr {$row_y + 0.6}]
        stack 1 4 [lindex $riser 0] [expr {$y1 - 0.3}] [lindex $riser 1] $y2
    } else {
        lassign [lindex $previous $side] - x1 y1 y2
        lassign [lindex $these $side] x2 - y3 y4
        rect m1 [expr {$x1 - 1.0}] [expr {min($y1, $y3)}] [expr {$x2 + 1.0}] [expr {max($y2, $y4)}]
    }
    set side [expr {1 - $side}]
    set previous $these
    set x [expr {$x + $width + 1.5}]
}
lassign [lindex $previous $side] x1 x2 y1 y2
set ground_x [list [expr {$x2 - 1.5}] $x2]
set mim_y [expr {$chain_y + 5.5}]
rect m1 {*}[lindex [list $ground_x] 0 0] $y1 [lindex $ground_x 1] $y2
rect m2 [lindex $ground_x 0] $y1 [lindex $ground_x 1] [expr {$mim_y + 0.9}]
cut via1 [expr {$x2 - 1.44}] [expr {$y1 + 0.03}] [expr {$x2 - 0.06}] [expr {$y2 - 0.03}]
stack 2 5 [lindex $ground_x 0] [expr {$mim_y + 0.1}] [lindex $ground_x 1] [expr {$mim_y + 0.9}]

# REPLICA BASE CHAIN
# In the upper right end of the channel: RBR1 from vb, RBR2 up to base_r.
if {$rbr_count != 2} {
    error "lna_core.tcl: the replica base chain is drawn for two resistors"
}
lassign $rbr_size width length
set rbr_x [expr {[lindex $replica_x end] + 1.6}]
set y [expr {$row_y - 8.0}]
place $cell(rbr) RBR2 $rbr_x $y
place $cell(rbr) RBR1 [expr {$rbr_x + 1.5}] $y
lassign [heads rppd $rbr_size $rbr_x $y] low high
lassign $high x1 x2 y1 y2
rect m1 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] [expr {$row_y - 2.1}]
rect m2 [expr {[lindex $base_r_x 0]}] [expr {$row_y - 2.9}] [expr {$x2 + 0.1}] [expr {$row_y - 2.1}]
cut via1 [expr {$x1 - 0.05}] [expr {$row_y - 2.84}] [expr {$x2 + 0.05}] [expr {$row_y - 2.16}]
lassign $low x1 x2 y1 y2
rect m1 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 1.6}] $y2
lassign [heads rppd $rbr_size [expr {$rbr_x + 1.5}] $y] low high
lassign $high x1 x2 y1 y2
stack 1 4 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.35}]
rect m4 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [lindex $vb_x 1] [expr {$y2 + 0.35}]

# VB
# Straps at both ends from the replica collectors and base resistors up to the
# Metal5 line over the core.
set vb_bottom [expr {-$rl_y - 2.0}]
foreach side {-1 1} {
    set left [expr {$side < 0 ? -[lindex $vb_x 1] : [lindex $vb_x 0]}]
    set right [expr {$left + [lindex $vb_x 1] - [lindex $vb_x 0]}]
    foreach level {m3 m4} {
        rect $level $left $vb_bottom $right [lindex $vb_line 1]
    }
    cut via3 [expr {$left + 0.06}] [expr {$vb_bottom + 0.06}] [expr {$right - 0.06}] [expr {[lindex $vb_line 1] - 0.06}]
    rect m5 $left [lindex $vb_line 0] $right [lindex $vb_line 1]
    cut via4 [expr {$left + 0.06}] [expr {[lindex $vb_line 0] + 0.06}] [expr {$right - 0.06}] [expr {[lindex $vb_line 1] - 0.06}]
}
rect m5 [expr {-[lindex $vb_x 1]}] {*}[lindex [list $vb_line] 0 0] [lindex $vb_x 1] [lindex $vb_line 1]

# DECOUPLING ROW
# CLOAD, CVB and CCT side by side above the core, with their vss plates
# joined to the top of the substrate ring.
set pad_y [list [expr {$chain_y + 3.2}] [expr {$chain_y + 4.86}]]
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
# R_drop stays left of the dummy tie column, which wider pieces push outwards
set rdrop_x [expr {min([lindex $mim_plate(cload) 0], -[lindex $tie_x 1] - 0.6 - [lindex $rdrop_size 0])}]
set ring_inner [expr {max(-$rdrop_x, -[lindex $mim_plate(cload) 0], [lindex $mim_plate(cct) 1], [lindex $vb_x 1]) + 1.0}]
set ring_top [expr {$mim_y + [lindex $plates 1] + 1.0}]
set ring_bottom [expr {$vb_bottom - 1.0}]
foreach key {cload cvb cct} {
    lassign $mim_plate($key) x1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    rect m5 [expr {$middle - 2.0}] $y2 [expr {$middle + 2.0}] [expr {$ring_top + 0.8}]
    stack 1 5 [expr {$middle - 2.0}] $ring_top [expr {$middle + 2.0}] [expr {$ring_top + 0.8}]
}

# Top-plate tap: Metal4 x1..x2 y1..y2 up to a Metal5 pad with TopVia1, and
# TopMetal1 from the pad upwards into the plate.
proc top_tap {x1 x2 y1 y2 target} {
    set middle [expr {($y1 + $y2) / 2}]
    set low [expr {$middle - 0.83}]
    set high [expr {$middle + 0.83}]
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $low $x2 $high
    cut via4 [expr {$x1 + 0.06}] [expr {max($y1, $low) + 0.06}] [expr {$x2 - 0.06}] [expr {min($y2, $high) - 0.06}]
    set centre [expr {($x1 + $x2) / 2}]
    cut via5 [expr {$centre - 0.32}] [expr {$middle - 0.32}] [expr {$centre + 0.32}] [expr {$middle + 0.32}]
    rect m6 $x1 $low $x2 $target
}

# vb up to the top plate of CVB
set x [expr {[lindex $mim_plate(cvb) 0] + 10.0}]
set riser [list $x [expr {$x + 1.7}]]
rect m4 {*}[lindex [list $riser] 0 0] [lindex $vb_line 0] [lindex $riser 1] [lindex $pad_y 1]
cut via4 [expr {[lindex $riser 0] + 0.06}] [expr {[lindex $vb_line 0] + 0.06}] [expr {[lindex $riser 1] - 0.06}] [expr {[lindex $vb_line 1] - 0.06}]
top_tap {*}$riser {*}$pad_y [expr {$mim_y + 3.0}]

# Resistor under the decoupling row, its upper head tapped to the plate above
proc under_plate {key name size x} {
    global cell pad_y mim_y
    set y [expr {[lindex $pad_y 0] - [lindex $size 1] - 0.43}]
    place $cell($key) $name $x $y
    lassign [heads rppd $size $x $y] low high
    lassign $high x1 x2 y1 y2
    set tap [list [expr {$x1 + 2.0}] [expr {$x1 + 3.7}]]
    stack 1 3 [lindex $tap 0] $y1 [lindex $tap 1] [lindex $pad_y 1]
    cut via3 [expr {[lindex $tap 0] + 0.06}] [expr {[lindex $pad_y 0] + 0.06}] [expr {[lindex $tap 1] - 0.06}] [expr {[lindex $pad_y 1] - 0.06}]
    top_tap {*}$tap {*}$pad_y [expr {$mim_y + 3.0}]
    return [list $low $high]
}

# SUPPLY DROP
lassign [under_plate rdrop RDROP $rdrop_size $rdrop_x] rdrop_low vload_head

# CENTRE TAP
set x [expr {[lindex $mim_plate(cct) 1] - [lindex $rct_size 0] - 1.0}]
lassign [under_plate rct RCT $rct_size $x] low rct_high
lassign $low x1 x2 y1 y2
rect m1 $x1 $y1 $ring_inner $y2

# SUBSTRATE RING
set outer [expr {$ring_inner + 0.8}]
set width [expr {2 * $outer}]
set height [expr {$ring_top - $ring_bottom}]
set cell(ring_x) [device [size_name ptap1 $width 0.8] ptap1 w=${width}u l=0.8u]
set cell(ring_y) [device [size_name ptap1 0.8 $height] ptap1 w=0.8u l=${height}u]
place $cell(ring_x) TIE_BOTTOM -$outer [expr {$ring_bottom - 0.8}]
place $cell(ring_x) TIE_TOP -$outer $ring_top
place $cell(ring_y) TIE_LEFT -$outer $ring_bottom
place $cell(ring_y) TIE_RIGHT $ring_inner $ring_bottom
rect m1 -$outer [expr {$ring_bottom - 0.8}] $outer $ring_bottom
rect m1 -$outer $ring_top $outer [expr {$ring_top + 0.8}]
rect m1 -$outer $ring_bottom -$ring_inner $ring_top
rect m1 $ring_inner $ring_bottom $outer $ring_top

# Dummy ties up and down to the ring
lassign $tie_x left right
foreach side {-1 1} {
    set x1 [expr {$side * $left}]
    set x2 [expr {$side * $right}]
    rect m1 [expr {min($x1, $x2)}] [expr {$row_y - 3.3}] [expr {max($x1, $x2)}] $ring_top
    rect m1 [expr {min($x1, $x2)}] $ring_bottom [expr {max($x1, $x2)}] [expr {-$row_y + 3.3}]
}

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
pin vb metal5 0 [expr {([lindex $vb_line 0] + [lindex $vb_line 1]) / 2}]
pin rf_inp metal6 0 $row_y
pin rf_inn metal6 0 -$row_y
pin rf_outp metal1 0 [expr {$rl_y - 0.28}]
pin rf_outn metal1 0 [expr {-$rl_y + 0.28}]
pin lp metal1 0 [expr {$rl_y + [lindex $rl_size 1] + 0.28}]
pin ln metal1 0 [expr {-$rl_y - [lindex $rl_size 1] - 0.28}]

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
