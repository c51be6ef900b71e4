# ----------------------------------------------------------------------------
# rantank_core.tcl                      Layout of the complementary LC core
# ----------------------------------------------------------------------------
# Each device row has a channel below it: terminals drop on metal3 stubs to
# one metal4 track per net, and metal5 columns join a net's tracks.

drc off
snap internal
cellname rename (UNNAMED) rantank_core
load rantank_core
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# um to internal units
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- channels

# stubs of the current row, x and top y by net
set stubs [dict create]
set columns [dict create]
proc stub {net x y} {
    global stubs
    dict lappend stubs $net [list $x $y]
}

# via1 with metal1 wider than the cut's minimum on every side; over an mcon
# the metal1 goes first, since metal1 painted later spreads the mcon's li
proc via1 {x y {mcon 0}} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$mcon} { via mcon $x $y 0.17 }
    via via1 $x $y 0.26
}

# via1 on a metal1 point, metal2 pad, via2 0.5 um off, stub down from there
proc drop {net x y {dx 0} {dy -0.5} {mcon 0}} {
    via1 $x $y $mcon
    rect metal2 [expr {min($x, $x + $dx) - 0.2}] [expr {min($y, $y + $dy) - 0.2}] \
        [expr {max($x, $x + $dx) + 0.2}] [expr {max($y, $y + $dy) + 0.2}]
    via via2 [expr {$x + $dx}] [expr {$y + $dy}]
    stub $net [expr {$x + $dx}] [expr {$y + $dy}]
}

# tracks from top, via4 where a column crosses
proc channel {top nets} {
    global stubs columns
    set y [expr {$top - 1.2}]
    foreach net $nets {
        set xs {}
        if {[dict exists $stubs $net]} {
            foreach s [dict get $stubs $net] {
                lassign $s x ys
                rect metal3 [expr {$x - 0.2}] $ys [expr {$x + 0.2}] [expr {$y - 0.2}]
                via via3 $x $y
                lappend xs $x
            }
        }
        if {[dict exists $columns $net]} {
            set cx [dict get $columns $net]
            via via4 $cx $y 1.6
            lappend xs $cx
        }
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.9}] [expr {$y - 0.9}] [expr {[tcl::mathfunc::max {*}$xs] + 0.9}] [expr {$y + 0.9}]
        dict lappend ::tracks $net $y
        dict lappend ::track_left $net [expr {[tcl::mathfunc::min {*}$xs] - 0.9}]
        set y [expr {$y - 2.4}]
    }
    set stubs [dict create]
    return [expr {$y + 1.2}]
}
set tracks [dict create]
set track_left [dict create]

# ---------------------------------------------------------------- devices
# Kit MOS centred at cx cy. Its metal1 stripes alternate source (even) and
# drain (odd). The generator puts gate contacts on both sides, alternating
# at L = 0.15, so both rows get a metal1 bar and a joiner right of the cell.

# half width of a generated MOS, its guard ring included
proc half_width {type l nf} {
    set pitch [expr {max($l + 0.29, 0.48)}]
    return [expr {$nf * $pitch / 2.0 + ([string match *pfet* $type] ? 0.835 : 0.78)}]
}

proc mos {name type w l nf cx cy d g s b} {
    box 0 0 0 0
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u $cy] - ($y2 - $y1) / 2}]
    select clear

    # the generator's geometry
    set pfet [string match *pfet* $type]
    set pitch [expr {max($l + 0.29, 0.48)}]
    set hx [half_width $type $l $nf]
    if {$l >= 2} { set hx [expr {$pfet ? 1.98 : 1.925}] }
    set hy [expr {$w / 2.0 + ($pfet ? 1.095 : 0.995)}]
    set gx [expr {$cx - $hx + ($pfet ? 0.265 : 0.21)}]
    set jx [expr {$cx + $hx + 0.5}]

    if {$l >= 2} {
        # one long finger
        set gy [expr {$cy + ($pfet ? 0.53 : 0.485)}]
        rect metal1 [expr {$cx + 0.9}] [expr {$gy - 0.115}] [expr {$cx + 2.4}] [expr {$gy + 0.115}]
        drop $g [expr {$cx + 2.3}] [expr {$gy + 0.3}] 0 0.5
        drop $s [expr {$cx - 1.145}] $cy -1.6 0
        drop $d [expr {$cx + 1.145}] $cy 2.1 0
        drop $b $gx [expr {$cy - 0.6}]
        return
    }

    # gate bars
    set top [expr {$cy + $w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    set x0 [expr {$cx - ($nf - 1) * $pitch / 2.0}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$top - 0.115}] [expr {$jx + 0.2}] [expr {$top + 0.115}]
    set bot [expr {2 * $cy - $top}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$bot - 0.115}] [expr {$jx + 0.2}] [expr {$bot + 0.115}]
    rect metal1 [expr {$jx - 0.2}] [expr {$bot - 0.115}] [expr {$jx + 0.2}] [expr {$top + 0.115}]
    drop $g $jx $top 0 0.5

    # source and drain bars
    set xs [expr {$cx - $nf * $pitch / 2.0}]
    set ys [expr {$cy - $w / 4.0}]
    set yd [expr {$cy + $w / 4.0}]
    rect metal2 [expr {$xs - 0.2}] [expr {$ys - 0.25}] [expr {$xs + $nf * $pitch + 0.2}] [expr {$ys + 0.25}]
    rect metal2 [expr {$xs - 0.2}] [expr {$yd - 0.25}] [expr {$xs + $nf * $pitch + 0.2}] [expr {$yd + 0.25}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xs + $k * $pitch}]
        via1 $x [expr {$k % 2 ? $yd : $ys}]
    }
    # stubs at a quarter and three quarters
    foreach f {0.25 0.75} {
        set k [expr {2 * int($f * $nf / 2.0)}]
        set x [expr {$xs + ($k + 0.5) * $pitch}]
        via via2 $x $ys
        stub $s $x $ys
        via via2 [expr {$x + 0.8}] $yd
        stub $d [expr {$x + 0.8}] $yd
        if {$nf < 8} break
    }
    drop $b $gx $cy
}

# MIM centred at cx cy, sideways when flip. The generator brings the bottom
# plate up on a metal4 strip right of the top plate, 0.73 um off centre.
proc mim {name w cx cy {flip 0}} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u $cy] - ($y2 - $y1) / 2}]
    if {$flip} { sideways }
    select clear
}

# ---------------------------------------------------------------- placement
# The tank's axis is x = 0: TP on the left, TN on the right.

set row_gap 3.0                                 ;# stubs and guard rings clear

# cross-coupled pair as four units A B B A about the axis, 2 um apart for
# the gate joiner, with a two-finger dummy tied to the body at each end
proc pair {prefix type l nf y source body} {
    set unit  [half_width $type $l $nf]
    set dummy [half_width $type $l 2]
    set pitch [expr {2 * $unit + 2.0}]
    set i 0
    foreach {side x} [list A [expr {-1.5 * $pitch}] B [expr {-0.5 * $pitch}] B [expr {0.5 * $pitch}] A [expr {1.5 * $pitch}]] {
        if {$side eq "A"} { set d tp; set g tn } else { set d tn; set g tp }
        mos $prefix[incr i] $type 5 $l $nf $x $y $d $g $source $body
    }
    set xe [expr {1.5 * $pitch + $unit + 2.0 + $dummy}]
    mos ${prefix}DL $type 5 $l 2 [expr {-$xe}] $y $body $body $body $body
    mos ${prefix}DR $type 5 $l 2 $xe $y $body $body $body $body
    return [list $xe $dummy]
}

# PMOS pair
# MP1 and MP2 as two 200/0.35 units each in A B B A, so that both share one
# centroid on the axis and see the same gradient; a shorted dummy at each
# end gives the outer units the same neighbours as the inner ones.
set yp 0.0
lassign [pair MP sky130_fd_pr__pfet_01v8_lvt 0.35 40 $yp vdd vdd] xe dummy

# metal5 columns
set edge [expr {$xe + $dummy + 8}]
dict set columns tp  -4.0                      ;# trunks either side of the axis
dict set columns tn  4.0
dict set columns vdd [expr {-$edge - 6}]
dict set columns vss [expr {$edge + 6}]
dict set columns ns  [expr {-$edge - 10}]      ;# 1.6 um metal5 spacing to vdd
set y [channel [expr {$yp - 5.6}] {tp tn vdd}]

# NMOS pair, the same A B B A order in 100/0.15 units
set yn [expr {$y - $row_gap - 4}]
pair MN sky130_fd_pr__nfet_01v8_lvt 0.15 20 $yn ns vss
set y [channel [expr {$yn - 4.6}] {tp tn ns vss}]

# tail
# Two 300/0.5 halves either side of the axis: a gradient across the row
# moves them by equal and opposite amounts, and both feed the common source.
set yt   [expr {$y - $row_gap - 7}]
set half [expr {30 * 0.79 / 2.0 + 0.78}]       ;# half width, 30 fingers of 10 um
mos MTA sky130_fd_pr__nfet_01v8 10 0.5 30 [expr {-$half - 1.5}] $yt ns vtail vss vss
mos MTB sky130_fd_pr__nfet_01v8 10 0.5 30 [expr {$half + 1.5}] $yt ns vtail vss vss
set y [channel [expr {$yt - 6.6}] {ns vtail vss}]

# ---------------------------------------------------------------- fixed capacitor
# The crossed halves sit one above the other, the upper one mirrored, so
# that each plate lies under its own trunk and meets it through one via4.

proc fixed {name cx cy flip top bottom} {
    mim $name 13.0 $cx $cy $flip
    set s [expr {$flip ? -1 : 1}]
    via via4 [expr {$cx - $s * 1.0}] $cy 1.6
    rect metal4 [expr {$cx + $s * 6.93}] [expr {$cy - 0.8}] [expr {$cx + $s * 8.6}] [expr {$cy + 0.8}]
    via via4 [expr {$cx + $s * 7.75}] $cy 1.6
}
set ya [expr {$yp + 3.6 + 3.0 + 6.7}]          ;# above the PMOS guard rings
set yb [expr {$ya + 13.4 + 2.0}]
fixed CFA -3.0 $ya 0 tp tn
fixed CFB 3.0 $yb 1 tn tp

# ---------------------------------------------------------------- bank arrays
# Each side's 15 units of bits 0 to 3 fill a 4 x 4 common-centroid block:
# bit 3 on the edges, bit 2 in the corners, bit 1 on one inner diagonal, and
# bit 0 with a shorted dummy on the other, so bits 1 to 3 share the block's
# centroid and bit 0 lies half a pitch off it. A ring of shorted dummies
# gives every active unit the same neighbours, and the TN side is the TP
# side mirrored about the axis.

set bit_map {
    {2 3 3 2}
    {3 1 0 3}
    {3 D 1 3}
    {2 3 3 2}
}
set px     10.96                               ;# 9.46 um unit, 1.5 um plate spacing
set py     14.0                                ;# 8 um unit, five tracks, capm.11 to the stubs
set x_in   8.0                                 ;# clear of the trunks
set y_bank [expr {$yb + 6.7 + 2.0 + 8.6 + 4.0}]
set bank_stubs {}
foreach {side plate tag} {-1 tp p 1 tn n} {
    set outer [expr {$x_in + 6 * $px + 0.5}]
    set strap_x {}
    for {set r 0} {$r < 6} {incr r} {
        set cy [expr {$y_bank + $r * $py}]
        for {set c 0} {$c < 6} {incr c} {
            set cx [expr {$side * ($x_in + 4.73 + $c * $px)}]
            set bit D
            if {$r >= 1 && $r <= 4 && $c >= 1 && $c <= 4} {
                set bit [lindex $bit_map [expr {4 - $r}] [expr {$c - 1}]]
            }
            mim C$tag$r$c 7.6 $cx $cy [expr {$side > 0}]
            set tx [expr {$cx + $side * 0.73}]

            # dummy top plate shorted to its bottom plate
            if {$bit eq "D"} {
                rect metal4 [expr {$cx - $side * 2.8}] [expr {$cy - 1.0}] [expr {$cx - $side * 4.3}] [expr {$cy + 1.0}]
                set net vss
                set t 4
            } else {
                via via4 $tx $cy 1.6
                lappend strap_x $tx
                set net b$bit$tag
                set t $bit
            }

            # bottom plate down to its track
            set ty [expr {$cy - 4.75 - $t * 0.9}]
            rect metal3 [expr {$cx - 0.25}] $ty [expr {$cx + 0.25}] [expr {$cy - 3.9}]
            via via2 $cx $ty
        }

        # top plates to the trunk
        if {[llength $strap_x]} {
            set far [expr {$side * [tcl::mathfunc::max {*}[lmap v $strap_x {expr {abs($v)}}]]}]
            rect metal5 [expr {$far + $side * 0.8}] [expr {$cy - 1.0}] [expr {$side * 4.0}] [expr {$cy + 1.0}]
            set strap_x {}
        }

        # bit tracks out to the side
        foreach t {0 1 2 3 4} {
            set ty [expr {$cy - 4.75 - $t * 0.9}]
            set kx [expr {$side * ($outer + 1.5 + $t * 1.0)}]
            rect metal2 [expr {$side * $x_in}] [expr {$ty - 0.25}] [expr {$kx + $side * 0.3}] [expr {$ty + 0.25}]
            via via2 $kx $ty
        }
    }

    # bit columns down the side
    foreach t {0 1 2 3 4} {
        set kx [expr {$side * ($outer + 1.5 + $t * 1.0)}]
        set ty [expr {$y_bank + 5 * $py - 4.75 - $t * 0.9}]
        rect metal3 [expr {$kx - 0.2}] [expr {$ty + 0.2}] [expr {$kx + 0.2}] [expr {$y_bank - 4.75 - $t * 0.9}]
        lappend bank_stubs [expr {$t == 4 ? "vss" : "b$t$tag"}] $kx
    }
}
set bank_top_track [expr {$y_bank - 4.75}]
set trunk_top [expr {$y_bank + 6 * $py}]

# ---------------------------------------------------------------- bank periphery
# Switches and pull-downs in one row, bias PMOS and kit inverters in the next.
# Each kit cell sits between well taps, since the hd cells carry none.

# gate columns, paired about the axis like the trunks
dict set columns g0 10.0
dict set columns g1 14.0
dict set columns g2 -10.0
dict set columns g3 -14.0

# next device at cursor
proc place_mos {name type w l nf d g s b} {
    global cursor row_y
    if {$l >= 2} {
        set left 2.95; set right 3.45
    } else {
        set hx [half_width $type $l $nf]
        set left [expr {$hx + 0.3}]; set right [expr {$hx + 0.9}]
    }
    set cx [expr {$cursor + $left}]
    mos $name $type $w $l $nf $cx $row_y $d $g $s $b
    set cursor [expr {$cx + $right + 0.8}]
}

# kit cell with its lower left at cursor, row_y - 1.36; pins as in the kit's LEF
array set cell_width {tapvpwrvgnd_1 0.46 inv_1 1.38 inv_2 1.38 inv_4 2.3}
array set cell_a     {inv_1 {0.485 1.195} inv_2 {0.27 1.2} inv_4 {0.4 1.2}}
array set cell_y     {inv_1 {0.885 1.9} inv_2 {0.69 1.9} inv_4 {0.73 2.0}}
proc place_cell {name type {a ""} {y ""}} {
    global cursor row_y kit cell_width cell_a cell_y
    set x0 $cursor
    set y0 [expr {$row_y - 1.36}]
    box [u $x0] [u $y0] [u $x0] [u $y0]
    getcell $kit/sky130_fd_sc_hd__$type.mag child 0 0
    identify $name
    if {$type eq "tapvpwrvgnd_1"} {
        if {$a eq "vss"} { drop vss [expr {$x0 + 0.23}] $y0 }
        if {$a eq "vdd"} { drop vdd [expr {$x0 + 0.23}] [expr {$y0 + 2.72}] 0.5 0 }
    } else {
        lassign $cell_a($type) ax ay
        drop $a [expr {$x0 + $ax}] [expr {$y0 + $ay}] 0 -0.5 1
        lassign $cell_y($type) yx yy
        drop $y [expr {$x0 + $yx}] [expr {$y0 + $yy}] 0.5 0 1
    }
    set cursor [expr {$x0 + $cell_width($type)}]
}

# switches and pull-downs
set row_y [expr {$y - $row_gap - 4}]
set cursor -52.0
foreach k {0 1 2 3} {
    set nf [expr {4 << $k}]
    place_mos S$k sky130_fd_pr__nfet_01v8_lvt 4 0.15 $nf b${k}n g$k b${k}p vss
    place_mos B${k}P sky130_fd_pr__nfet_01v8 0.42 2 1 b${k}p g$k vss vss
    place_mos B${k}N sky130_fd_pr__nfet_01v8 0.42 2 1 b${k}n g$k vss vss
}
set bank_nets {}
foreach k {0 1 2 3} { lappend bank_nets b${k}p b${k}n }
set bank_top [expr {$row_y - 4.6}]
foreach {net x} $bank_stubs { stub $net $x $bank_top_track }
set y [channel $bank_top [list vss g0 g1 g2 g3 {*}$bank_nets]]

# bias PMOS
set row_y [expr {$y - $row_gap - 2}]
set cursor -52.0
set drive {0 inv_2 1 inv_2 2 inv_4 3 inv_4}
foreach k {0 1 2 3} {
    place_mos P${k}P sky130_fd_pr__pfet_01v8 0.42 2 1 b${k}p g$k tp vdd
    place_mos P${k}N sky130_fd_pr__pfet_01v8 0.42 2 1 b${k}n g$k tn vdd
}

# pin buffers and gate drivers; 2 um apart for the nwell spacing
foreach k {0 1 2 3} {
    set cursor [expr {$cursor + 2.0}]
    place_cell T${k}A tapvpwrvgnd_1 vss
    place_cell XD${k}A inv_1 code$k c${k}b
    place_cell T${k}B tapvpwrvgnd_1
    place_cell XD${k}B [dict get $drive $k] c${k}b g$k
    place_cell T${k}C tapvpwrvgnd_1 vdd
}

# start kick
set cursor [expr {$cursor + 2.0}]
place_cell TKA tapvpwrvgnd_1 vss
place_cell XK1 inv_1 biasok kickb
place_cell TKB tapvpwrvgnd_1
place_cell XK2 inv_1 kickb kick
place_cell TKC tapvpwrvgnd_1 vdd

# The kick's top plate leaves on metal4 and drops 1.57 um from the capm,
# past capm.11's 1.34 um to unrelated metal3.
set cx [expr {$cursor + 5.0}]
mim CK 2.2 $cx $row_y
rect metal4 [expr {$cx - 1.6}] [expr {$row_y - 0.5}] [expr {$cx - 3.9}] [expr {$row_y + 0.5}]
via via3 [expr {$cx - 3.6}] $row_y
stub kick [expr {$cx - 3.6}] $row_y
stub tp $cx [expr {$row_y - 1.2}]
foreach {net x} $bank_stubs { stub $net $x $bank_top_track }
set y [channel [expr {$row_y - 3.0}] [list tp tn vdd vss biasok kickb kick g0 g1 g2 g3 code0 code1 code2 code3 c0b c1b c2b c3b {*}$bank_nets]]

# ---------------------------------------------------------------- columns
# TP and TN run on 4 um metal5 trunks either side of the axis to the top
# edge, where the spiral's pads are, over the same span, with the gate
# columns paired beside them.

set tank_bottom [expr {min([tcl::mathfunc::min {*}[dict get $tracks tp]], [tcl::mathfunc::min {*}[dict get $tracks tn]])}]
foreach net [dict keys $columns] {
    set ys [dict get $tracks $net]
    set cx [dict get $columns $net]
    if {$net in {tp tn}} {
        rect metal5 [expr {$cx - 2.0}] [expr {$tank_bottom - 0.9}] [expr {$cx + 2.0}] $trunk_top
    } else {
        rect metal5 [expr {$cx - 1.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.9}] [expr {$cx + 1.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.9}]
    }
}

# ---------------------------------------------------------------- ports
# in the schematic's order

set n 0
foreach net {tp tn vtail biasok code3 code2 code1 code0 vdd vss} {
    if {[dict exists $columns $net]} {
        set cx [dict get $columns $net]
        set yl [expr {$net in {tp tn} ? $trunk_top - 1.0 : [lindex [dict get $tracks $net] 0]}]
        rect metal5 [expr {$cx - 0.5}] [expr {$yl - 0.5}] [expr {$cx + 0.5}] [expr {$yl + 0.5}]
        label $net c metal5
    } else {
        set yl [lindex [dict get $tracks $net] 0]
        set xl [lindex [dict get $track_left $net] 0]
        rect metal4 $xl [expr {$yl - 0.5}] [expr {$xl + 1.0}] [expr {$yl + 0.5}]
        label $net c metal4
    }
    port make [incr n]
}

# the GDS wants the saved cell
select top cell
save rantank_core
gds write $::env(GDS_OUT)
quit -noprompt
