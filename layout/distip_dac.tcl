# DEVICE SIZES
set source_w 2.0                ;# unit current source, um
set source_l 2.5
set switch_w 0.5                ;# steering devices to bus A and bus B
set switch_l 0.13
set keepalive_fingers 5         ;# fingers of the unit source in each keep-alive source

# ARRAY AND ROUTING
set units 64
set side 8
set track 0.45                  ;# metal3 pitch in the column channels
set tree_wire {0.2 0.2 0.4}     ;# bus H-tree levels on metal4 and metal5, from the leaves
set strap_wire 0.6
set stub 0.5                    ;# drain stub, out from the steering device
set drop 1.5                    ;# drain stub, down for bus A and up for bus B
set out build/layout

# HELPERS
proc snapped {value} {
    return [format %.3f [expr {round($value*200.0)/200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snapped $x1] [snapped $y1] [snapped $x2] [snapped $y2]
    paint $layer
}

proc pad {layers x y {half 0.2}} {
    foreach layer $layers { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
}

proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        pad metal$level $x $y
        if {$level < $to} { pad via$level $x $y 0.15 }
    }
}

# metal1 rail to a metal3 track
proc riser {x y} {
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect metal2 [expr {$x-0.1}] [expr {$y-0.375}] [expr {$x+0.1}] [expr {$y+0.375}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc round_up {value} {
    return [expr {ceil($value*100.0 - 1e-6)/100.0}]
}

proc portlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y {flip ""}} {
    box 0 0 0 0
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [snapped $x] [snapped $y]
    } else {
        getcell $cell $flip child 0 0 parent [snapped $x] [snapped $y]
    }
    return [box values]
}

# Read back the bounding box and terminal labels of a generator cell.
proc device {params} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$params guard 0 topc 1 botc 0]
    load $cell
    select top cell
    set info [dict create cell $cell bbox [box values]]
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] x1 y1 x2 y2
        dict set info $terminal [list $x1 $y1]
    }
    return $info
}

units microns
snap internal
set source [device [list w $source_w l $source_l nf 1 viagate 0]]
# Small metal2 pads on the steering drains would break the metal2 minimum area.
set switch [device [list w $switch_w l $switch_l nf 1 viagate 0 viasrc 0 viadrn 0]]
load distip_dac
units microns

# UNIT SLOT GEOMETRY
lassign [dict get $source bbox] sx1 sy1 sx2 sy2
lassign [dict get $source D] sdx sdy
lassign [dict get $source G] - sgy
lassign [dict get $switch bbox] wx1 wy1 wx2 wy2
lassign [dict get $switch D] wdx wdy
lassign [dict get $switch S] wsx
lassign [dict get $switch G] - wgy
set wgy [expr {$wgy - $wdy}]
set wy1 [expr {$wy1 - $wdy}]
set switch_pad [expr {max($switch_l/2.0 - 0.06, 0.215)}]
set switch_strip [expr {$switch_w/2.0 - 0.075}]
set pad_bottom [expr {$wgy - 0.105}]
set strip_pad [expr {$switch_w/2.0 - 0.03}]

set tracks [expr {4 + 2*$side}]         ;# vss, vbn, the gate lines between two shields
set channel [expr {0.4 + ($tracks-1)*$track + 0.1}]
set gap [expr {$wx2 - $wsx + 0.25}]
set stub [expr {max($stub, $switch_pad + 0.4 - abs($wdx))}]
set mid [round_up [expr {$channel + 0.6 + $gap + ($wsx - $wdx) + $stub + 0.2}]]
set rail_bottom 0.15
set rail_top 0.45
set source_y [round_up [expr {$rail_top + 0.45 - $sy1}]]
set vbn_y [expr {$source_y + $sgy}]
set switch_y [round_up [expr {max($source_y + $sy2 + 0.35 - $wy1, $vbn_y + 0.105 + 0.25 + 0.2 + $drop)}]]
set gate_a [round_up [expr {$switch_y + max($wgy + 0.28, $switch_strip + 0.5)}]]
set gate_b [expr {$gate_a + $track}]
# A bus B leaf must clear the bus A horizontals half a row above the bus A leaves.
set pitch_y [round_up [expr {max($gate_b + 0.1 + 0.5 + $rail_bottom, 4*$drop + 0.84 + [tcl::mathfunc::max {*}$tree_wire])}]]

# slot-relative points of the unit
set switch_a [expr {$mid - $gap - $wsx}]
set switch_b [expr {$mid + $gap + $wsx}]
set drain_a [expr {$switch_a + $wdx}]
set drain_b [expr {$switch_b - $wdx}]
set leaf_ax [expr {$drain_a - $stub}]
set leaf_ay [expr {$switch_y - $drop}]
set leaf_bx [expr {$drain_b + $stub}]
set leaf_by [expr {$switch_y + $drop}]
set pitch_x [round_up [expr {max($mid - $sdx + $sx2, $switch_b + $wx2, $leaf_bx + 0.2) + 0.45}]]
set columns [expr {$side + 2}]
if {$keepalive_fingers > $columns/2} { error "keep-alive sources wider than half a row" }
set keepalive_first [expr {$columns/2 - $keepalive_fingers}]
set rows [expr {$side + 4}]
set width [expr {$columns*$pitch_x}]
set height [expr {$rows*$pitch_y}]

# length of every gate line, set by the upper lines reaching the fifth unit row
proc gate_line {} {
    global side pitch_y gate_a
    return [expr {($side + 4)*$pitch_y - ($side/2 + 1)*$pitch_y - $gate_a + 0.15}]
}

proc track_x {column t} {
    global pitch_x track
    return [expr {$column*$pitch_x + 0.4 + $t*$track}]
}

# COMMON-CENTROID ORDER
# Units go in point-symmetric pairs, so every even code has its centroid at the centre.
# A pair is taken only where the odd code before it stays within the one-unit error,
# and among those the one that keeps the running second moment nearest the array's,
# which balances a quadratic gradient along the code.
set centre [expr {($side-1)/2.0}]
set remaining {}
set moment_all 0.0
set nearest 1e9
for {set r 0} {$r < $side} {incr r} {
    for {set c 0} {$c < $side} {incr c} {
        lappend remaining [list $c $r]
        set d2 [expr {($c-$centre)**2 + ($r-$centre)**2}]
        set moment_all [expr {$moment_all + $d2}]
        set nearest [expr {min($nearest, sqrt($d2))}]
    }
}
set moment_all [expr {$moment_all/$units}]
set order {}
set balance 0.0
for {set i 0} {$i < $units} {incr i 2} {
    set bestcost 1e9
    foreach p $remaining {
        lassign $p c r
        set d2 [expr {($c-$centre)**2 + ($r-$centre)**2}]
        if {sqrt($d2)/($i+1) > $nearest + 1e-9} continue
        set cost [expr {abs($balance + 2*($d2 - $moment_all)) + 1e-3*$d2}]
        if {$cost < $bestcost - 1e-9} { set bestcost $cost; set best $p; set best_d2 $d2 }
    }
    lassign $best c r
    set mirror [list [expr {$side-1-$c}] [expr {$side-1-$r}]]
    lappend order $best $mirror
    set remaining [lsearch -all -inline -not -exact $remaining $best]
    set remaining [lsearch -all -inline -not -exact $remaining $mirror]
    set balance [expr {$balance + 2*($best_d2 - $moment_all)}]
}
set sum_x 0.0
set sum_y 0.0
set worst {0.0 0.0}
set balance 0.0
set worst_balance 0.0
for {set k 1} {$k <= $units} {incr k} {
    lassign [lindex $order $k-1] c r
    set place($c,$r) $k
    set sum_x [expr {$sum_x + ($c-$centre)*$pitch_x}]
    set sum_y [expr {$sum_y + ($r-$centre)*$pitch_y}]
    set error [expr {hypot($sum_x, $sum_y)/$k}]
    set balance [expr {$balance + ($c-$centre)**2 + ($r-$centre)**2 - $moment_all}]
    set worst_balance [expr {max($worst_balance, abs($balance))}]
    set odd [expr {$k % 2}]
    if {$error > [lindex $worst $odd]} { lset worst $odd $error; set worst_k($odd) $k }
}
for {set r [expr {$side-1}]} {$r >= 0} {incr r -1} {
    set line "ROW $r:"
    for {set c 0} {$c < $side} {incr c} { append line [format " %2d" [expr {$place($c,$r)-1}]] }
    puts $line
}
puts [format "CENTROID odd codes worst %.2f um at %d, even codes worst %.2f um" \
    [lindex $worst 1] $worst_k(1) [lindex $worst 0]]
puts [format "SECOND MOMENT worst running excess %.1f unit pitches squared" $worst_balance]
puts [format "PITCH %.3f x %.3f um, AREA %.1f x %.1f um" $pitch_x $pitch_y $width $height]

# SLOTS
# Rows 0 and 9 and columns 0 and 9 are dummies, rows 10 and 11 hold the keep-alive fingers.
proc slot {column row kind {unit -1}} {
    global source switch pitch_x pitch_y mid sdx source_y switch_a switch_b switch_y
    global drain_a drain_b leaf_ax leaf_ay leaf_bx leaf_by gate_a gate_b rail_top
    global switch_pad track side gap pad_bottom sdy wdy switch_strip strip_pad
    set x0 [expr {$column*$pitch_x}]
    set y0 [expr {$row*$pitch_y}]
    set xm [expr {$x0 + $mid}]
    set box [place [dict get $source cell] [expr {$xm - $sdx}] [expr {$y0 + $source_y}]]
    lassign $box bx1 by1 bx2 by2
    lassign [dict get $source S] ssx
    set sx [expr {$xm - $sdx + $ssx}]
    rect metal1 [expr {$sx-0.15}] [expr {$y0+$rail_top-0.1}] [expr {$sx+0.15}] [expr {$y0+$source_y}]

    if {$kind eq "keepalive"} {
        rect metal2 [expr {$xm-0.1}] [expr {$y0+$source_y+$sdy}] [expr {$xm+0.1}] [expr {$y0+$switch_y+0.15}]
        return
    }

    set a [place [dict get $switch cell] [expr {$x0+$switch_a}] [expr {$y0+$switch_y-$wdy}]]
    set b [place [dict get $switch cell] [expr {$x0+$switch_b}] [expr {$y0+$switch_y-$wdy}] h]

    if {$kind eq "dummy"} {
        # Every terminal of a dummy goes to the tap rail.
        rect metal1 [expr {[lindex $a 0]-0.05}] [expr {$y0+$rail_top-0.1}] [expr {max($bx2,[lindex $b 2])}] [expr {max([lindex $a 3],[lindex $b 3],$by2)}]
        return
    }

    # unit node: source drain up to both steering sources
    set ys [expr {$y0+$switch_y}]
    rect metal2 [expr {$xm-0.1}] [expr {$y0+$source_y+$sdy}] [expr {$xm+0.1}] [expr {$ys}]
    rect metal2 [expr {$xm-$gap-0.1}] [expr {$ys-$strip_pad}] [expr {$xm+$gap+0.1}] [expr {$ys+$strip_pad}]
    set cut [expr {max(0.1, $switch_strip-0.06)}]
    foreach x [list [expr {$xm-$gap}] [expr {$xm+$gap}]] inward {0.1 -0.1} {
        set cover [expr {min($cut+0.05, max($switch_strip, $cut+0.01))}]
        rect metal1 [expr {$x-0.15+min($inward,0)}] [expr {$ys-$cover}] [expr {$x+0.15+max($inward,0)}] [expr {$ys+$cover}]
        rect via1 [expr {$x-0.1}] [expr {$ys-$cut}] [expr {$x+0.1}] [expr {$ys+$cut}]
    }

    # drain stubs, equal in length
    set xa [expr {$x0+$drain_a}]
    set xb [expr {$x0+$drain_b}]
    set half [expr {min(0.15, max(0.08, $switch_strip))}]
    rect metal1 [expr {$x0+$leaf_ax-0.15}] [expr {$ys-$half}] [expr {$xa+0.15}] [expr {$ys+$half}]
    rect metal1 [expr {$x0+$leaf_ax-0.15}] [expr {$y0+$leaf_ay}] [expr {$x0+$leaf_ax+0.15}] [expr {$ys+$half}]
    rect metal1 [expr {$xb-0.15}] [expr {$ys-$half}] [expr {$x0+$leaf_bx+0.15}] [expr {$ys+$half}]
    rect metal1 [expr {$x0+$leaf_bx-0.15}] [expr {$ys-$half}] [expr {$x0+$leaf_bx+0.15}] [expr {$y0+$leaf_by}]
    stack [expr {$x0+$leaf_ax}] [expr {$y0+$leaf_ay}] 1 5
    stack [expr {$x0+$leaf_bx}] [expr {$y0+$leaf_by}] 1 5

    # gates up to metal2 and left to the unit's tracks
    # A gate line that swings beside the line of another unit moves that unit in a code
    # sweep, and its own load sets when its unit moves. Every line therefore has the same
    # length and a shield or a line of the other half on either side. Lines of the lower
    # four rows go to the bottom edge and the others to the top edge, on alternate tracks.
    set r [expr {$row - 1}]
    set upper [expr {$r >= $side/2}]
    set q [expr {$upper ? $side - 1 - $r : $r}]
    set height [expr {($side + 4)*$pitch_y}]
    set line [gate_line]
    set sa_track [expr {3 + 2*$q + $upper}]
    foreach centre [list $switch_a $switch_b] level [list $gate_a $gate_b] t [list $sa_track [expr {$sa_track + $side}]] polarity {sa sb} {
        set gx [expr {$x0+$centre}]
        set gy [expr {$y0+$level}]
        rect metal1 [expr {$gx-$switch_pad}] [expr {$ys+$pad_bottom}] [expr {$gx+$switch_pad}] [expr {$gy+0.15}]
        rect via1 [expr {$gx-0.1}] [expr {$gy-0.1}] [expr {$gx+0.1}] [expr {$gy+0.1}]
        set tx [track_x $column $t]
        rect metal2 [expr {$tx-0.15}] [expr {$gy-0.1}] [expr {$gx+0.15}] [expr {$gy+0.1}]
        rect via2 [expr {$tx-0.1}] [expr {$gy-0.1}] [expr {$tx+0.1}] [expr {$gy+0.1}]
        if {$upper} {
            rect metal3 [expr {$tx-0.1}] [expr {$height-$line}] [expr {$tx+0.1}] $height
            portlabel $polarity$unit metal3 [expr {$tx-0.1}] [expr {$height-0.2}] [expr {$tx+0.1}] $height
        } else {
            rect metal3 [expr {$tx-0.1}] 0 [expr {$tx+0.1}] $line
            portlabel $polarity$unit metal3 [expr {$tx-0.1}] 0 [expr {$tx+0.1}] 0.2
        }
    }
}

for {set column 0} {$column < $side + 2} {incr column} {
    for {set row 0} {$row < $side + 2} {incr row} {
        if {$row == 0 || $row == $side + 1 || $column == 0 || $column == $side + 1} {
            slot $column $row dummy
        }
    }
}
for {set j 0} {$j < $units} {incr j} {
    lassign [lindex $order $j] c r
    slot [expr {$c+1}] [expr {$r+1}] unit $j
}
for {set column 0} {$column < $columns} {incr column} {
    set kind keepalive
    if {$column < $keepalive_first || $column >= $keepalive_first + 2*$keepalive_fingers} { set kind dummy }
    slot $column [expr {$side+2}] $kind
    slot $column [expr {$side+3}] $kind
}

# VSS MESH
# A tap rail under every slot row, joined by metal3 in every channel.
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row*$pitch_y}]
    rect psd 0 [expr {$y0+$rail_bottom-0.07}] $width [expr {$y0+$rail_top+0.07}]
    rect psc 0.07 [expr {$y0+$rail_bottom}] [expr {$width-0.07}] [expr {$y0+$rail_top}]
    rect metal1 0.02 [expr {$y0+$rail_bottom}] [expr {$width-0.02}] [expr {$y0+$rail_top}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [track_x $column 0]
        set y [expr {$y0+$rail_top+0.3}]
        rect metal1 [expr {$x-0.15}] [expr {$y0+$rail_top-0.05}] [expr {$x+0.15}] [expr {$y+0.15}]
        riser $x $y
    }
}
for {set column 0} {$column < $columns} {incr column} {
    set x [track_x $column 0]
    rect metal3 [expr {$x-0.1}] 0 [expr {$x+0.1}] $height
}

# GATE LINE SHIELDS
# Track 2 and the last track run the whole height. Every gate track carries a vss
# shield where its own line is absent, tied to the tap rail of the bottom or the top
# row, so that the risers of one half sit 0.9 um apart.
set line [gate_line]
set last_track [expr {$tracks - 1}]
for {set column 1} {$column <= $side} {incr column} {
    for {set t 2} {$t <= $last_track} {incr t} {
        set x [track_x $column $t]
        if {$t == 2} {
            set y1 0
            set y2 $height
            set row 0
        } elseif {$t == $last_track} {
            set y1 0
            set y2 $height
            set row [expr {$rows - 1}]
        } elseif {$t % 2 == 0} {
            set y1 0
            set y2 [expr {$height - $line - 0.3}]
            set row 0
        } else {
            set y1 [expr {$line + 0.3}]
            set y2 $height
            set row [expr {$rows - 1}]
        }
        rect metal3 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2
        set y0 [expr {$row*$pitch_y}]
        set y [expr {$y0+$rail_top+0.3}]
        rect metal1 [expr {$x-0.15}] [expr {$y0+$rail_top-0.05}] [expr {$x+0.15}] [expr {$y+0.15}]
        riser $x $y
    }
}

set x [track_x 1 0]
portlabel vss metal3 [expr {$x-0.1}] 0 [expr {$x+0.1}] 0.2

# VBN MESH
# Rails through the source gate contacts, cut short of every dummy.
for {set row 0} {$row < $rows} {incr row} {
    if {$row == 0 || $row == $side + 1} continue
    set first 1
    set last $side
    if {$row > $side} {
        set first $keepalive_first
        set last [expr {$keepalive_first + 2*$keepalive_fingers - 1}]
    }
    set y [expr {$row*$pitch_y + $vbn_y}]
    set left [expr {$first*$pitch_x}]
    set right [expr {[track_x [expr {$last+1}] 1] + 0.3}]
    if {$last == $columns - 1} { set right $width }
    rect metal1 $left [expr {$y-0.105}] $right [expr {$y+0.105}]
    for {set column [expr {max($first, 1)}]} {$column <= min($last + 1, $columns - 1)} {incr column} {
        set x [track_x $column 1]
        riser $x $y
    }
}
for {set column 1} {$column < $columns} {incr column} {
    set x [track_x $column 1]
    rect metal3 [expr {$x-0.1}] 0 [expr {$x+0.1}] $height
}
set x [track_x 1 1]
portlabel vbn metal3 [expr {$x-0.1}] 0 [expr {$x+0.1}] 0.2

# BUS H-TREES
# Three levels of H from the array centre to every leaf, so each unit sees the same
# length on either bus. Bus B is bus A moved by the leaf offset.
proc htree {x y level} {
    global pitch_x pitch_y tree_wire
    set half [expr {[lindex $tree_wire $level-1]/2.0}]
    set end [expr {$half + 0.05}]
    set hx [expr {(1 << ($level-1))*$pitch_x/2.0}]
    set hy [expr {(1 << ($level-1))*$pitch_y/2.0}]
    rect metal4 [expr {$x-$hx-$end}] [expr {$y-$half}] [expr {$x+$hx+$end}] [expr {$y+$half}]
    foreach dx [list -$hx $hx] {
        set xv [expr {$x+$dx}]
        rect metal5 [expr {$xv-$half}] [expr {$y-$hy-$end}] [expr {$xv+$half}] [expr {$y+$hy+$end}]
        pad via4 $xv $y 0.1
        if {$level > 1} {
            foreach dy [list -$hy $hy] {
                pad via4 $xv [expr {$y+$dy}] 0.1
                htree $xv [expr {$y+$dy}] [expr {$level-1}]
            }
        }
    }
}

set top_keepalive [expr {($side+2)*$pitch_y + $switch_y}]
foreach bus {busa busb} lx [list $leaf_ax $leaf_bx] ly [list $leaf_ay $leaf_by] {
    set rx [expr {$pitch_x*(1 + $centre) + $lx}]
    set ry [expr {$pitch_y*(1 + $centre) + $ly}]
    htree $rx $ry 3
    pad via4 $rx $ry 0.1
    set half [expr {$strap_wire/2.0}]
    rect metal5 [expr {$rx-$half}] [expr {$ry-$half}] [expr {$rx+$half}] $height
    pad via4 $rx $top_keepalive 0.1
    set root($bus) $rx
    portlabel $bus metal5 [expr {$rx-$half}] [expr {$height-0.4}] [expr {$rx+$half}] $height
}

# KEEP-ALIVE SOURCES
# Row 10 feeds busa from the left half and busb from the right on metal4, which clears
# the channel tracks wherever the straps fall. Row 11 takes the two tails out to the
# left and right edges on metal2.
set fingers $keepalive_fingers
foreach row [list [expr {$side+2}] [expr {$side+3}]] nets [list {busa busb} {tailna tailnb}] {
    set y [expr {$row*$pitch_y + $switch_y}]
    foreach net $nets first [list $keepalive_first [expr {$keepalive_first + $fingers}]] {
        set left [expr {$first*$pitch_x + $mid - 0.2}]
        set right [expr {($first+$fingers-1)*$pitch_x + $mid + 0.2}]
        if {$net eq "tailna"} {
            rect metal2 0 [expr {$y-0.15}] $right [expr {$y+0.15}]
            portlabel $net metal2 0 [expr {$y-0.15}] 0.4 [expr {$y+0.15}]
            continue
        }
        if {$net eq "tailnb"} {
            rect metal2 $left [expr {$y-0.15}] $width [expr {$y+0.15}]
            portlabel $net metal2 [expr {$width-0.4}] [expr {$y-0.15}] $width [expr {$y+0.15}]
            continue
        }
        if {$net eq "busa"} { set right [expr {max($right, $root(busa)+0.2)}] }
        if {$net eq "busb"} { set left [expr {min($left, $root(busb)-0.2)}] }
        rect metal4 $left [expr {$y-0.2}] $right [expr {$y+0.2}]
        for {set finger $first} {$finger < $first + $fingers} {incr finger} {
            stack [expr {$finger*$pitch_x + $mid}] $y 2 4
        }
    }
}

# OUTPUT
box 0 0 $width $height
file delete -force $out
file mkdir $out
cd $out
writeall force distip_dac [dict get $source cell] [dict get $switch cell]
gds write distip_dac.gds
quit -noprompt
