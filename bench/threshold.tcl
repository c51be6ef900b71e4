# ----------------------------------------------------------------------------
# threshold.tcl                      READY thresholds as tank amplitudes
# ----------------------------------------------------------------------------
# Reads the detector's ladder, with the columns time amp vdiff, and two
# offset sweeps, with the columns time offset vdiff ready vdd, where vdiff is
# vpk less vref. Each sweep gives one trip point where READY crosses half the
# supply, and the ladder maps it to a peak differential amplitude.

source [file join [file dirname [file normalize [info script]]] release.tcl]

namespace eval threshold {
    variable sweep_columns  {time offset vdiff ready vdd}
    variable ladder_columns {time amp vdiff}
}

proc threshold::fail {message} {
    return -code error -errorcode THRESHOLD $message
}

proc threshold::read_trace {path columns} {
    if {[catch {release::read_trace $path $columns} trace]} {
        fail $trace
    }
    return $trace
}

# ---------------------------------------------------------------- trip points

# direction of the sweep and vdiff where READY crosses half the supply
proc threshold::trip {path} {
    variable sweep_columns
    set trace [read_trace $path $sweep_columns]
    set name [file tail $path]
    set offsets [dict get $trace offset]
    set vdiffs [dict get $trace vdiff]
    set readys [dict get $trace ready]
    set supplies [dict get $trace vdd]

    set span [expr {[lindex $offsets end] - [lindex $offsets 0]}]
    if {$span == 0} {
        fail "$name: the offset does not move"
    }
    set direction [expr {$span > 0 ? "up" : "down"}]

    set crossings {}
    for {set i 1} {$i < [llength $readys]} {incr i} {
        set r0 [lindex $readys [expr {$i - 1}]]
        set r1 [lindex $readys $i]
        set level [expr {[lindex $supplies $i] / 2.0}]
        if {($r0 < $level) == ($r1 < $level)} {
            continue
        }
        set v0 [lindex $vdiffs [expr {$i - 1}]]
        set v1 [lindex $vdiffs $i]
        set edge [expr {$r1 >= $level ? "rise" : "fall"}]
        lappend crossings $edge [expr {$v0 + ($level - $r0) * ($v1 - $v0) / ($r1 - $r0)}]
    }

    set count [expr {[llength $crossings] / 2}]
    if {$count == 0} {
        fail "$name: no READY transition in the sweep $direction"
    }
    if {$count > 1} {
        fail "$name: READY crosses half the supply $count times in the sweep $direction, once expected"
    }
    lassign $crossings edge vdiff
    set expected [expr {$direction eq "up" ? "rise" : "fall"}]
    if {$edge ne $expected} {
        fail "$name: READY has a $edge in the sweep $direction, a $expected expected"
    }
    return [list $direction $vdiff]
}

# ---------------------------------------------------------------- ladder

proc threshold::read_ladder {path} {
    variable ladder_columns
    set trace [read_trace $path $ladder_columns]
    set amps [dict get $trace amp]
    set vdiffs [dict get $trace vdiff]
    for {set i 1} {$i < [llength $amps]} {incr i} {
        set k [expr {$i - 1}]
        if {[lindex $amps $i] <= [lindex $amps $k] || [lindex $vdiffs $i] <= [lindex $vdiffs $k]} {
            fail "ladder '$path': amp and vdiff do not both rise from level $i to [expr {$i + 1}]"
        }
    }
    return $trace
}

# amplitude whose vdiff is the trip point, linear between ladder levels
proc threshold::amplitude {ladder vdiff} {
    set amps [dict get $ladder amp]
    set vdiffs [dict get $ladder vdiff]
    set lowest [lindex $vdiffs 0]
    set highest [lindex $vdiffs end]
    if {$vdiff < $lowest || $vdiff > $highest} {
        fail [format "trip point %.4f mV lies outside the ladder's %.4f to %.4f mV (%.3f to %.3f V)" \
            [expr {$vdiff * 1e3}] [expr {$lowest * 1e3}] [expr {$highest * 1e3}] \
            [lindex $amps 0] [lindex $amps end]]
    }
    for {set i 1} {$i < [llength $vdiffs]} {incr i} {
        if {$vdiff <= [lindex $vdiffs $i]} {
            break
        }
    }
    set k [expr {$i - 1}]
    set a0 [lindex $amps $k]
    set v0 [lindex $vdiffs $k]
    set a1 [lindex $amps $i]
    set v1 [lindex $vdiffs $i]
    return [expr {$a0 + ($vdiff - $v0) * ($a1 - $a0) / ($v1 - $v0)}]
}

# ---------------------------------------------------------------- figures

proc threshold::figures {ladder_path sweep_paths} {
    set ladder [read_ladder $ladder_path]
    set trips [dict create]
    foreach path $sweep_paths {
        lassign [trip $path] direction vdiff
        dict lappend trips $direction $vdiff
    }
    foreach direction {up down} {
        if {![dict exists $trips $direction] || [llength [dict get $trips $direction]] != 1} {
            fail "one sweep up and one sweep down are needed"
        }
    }

    set rise [dict get $trips up]
    set fall [dict get $trips down]
    set v_rise [amplitude $ladder $rise]
    set v_fall [amplitude $ladder $fall]
    return [dict create \
        v_rise_v      $v_rise \
        v_fall_v      $v_fall \
        hysteresis_v  [expr {$v_rise - $v_fall}] \
        trip_rise_mv  [expr {$rise * 1e3}] \
        trip_fall_mv  [expr {$fall * 1e3}]]
}

# ---------------------------------------------------------------- command

proc threshold::main {argv} {
    if {[llength $argv] != 3} {
        fail "usage: tclsh threshold.tcl LADDER SWEEP SWEEP"
    }
    set result [figures [lindex $argv 0] [lrange $argv 1 end]]
    foreach name {v_rise_v v_fall_v hysteresis_v} {
        puts "$name = [format %.6f [dict get $result $name]]"
    }
    foreach name {trip_rise_mv trip_fall_mv} {
        puts "$name = [format %.4f [dict get $result $name]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {threshold::main $argv} message]} {
        puts stderr "threshold: $message"
        exit 1
    }
}
