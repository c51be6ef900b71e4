# ----------------------------------------------------------------------------
# window.tcl                         Release figures either side of the flip
# ----------------------------------------------------------------------------
# Reads the traces of the last gate_en delay before the retiming flip (early)
# and the first one after it (late), with the columns of the sweep's steps.

source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval window {}

# ---------------------------------------------------------------- figures

proc window::figures {early late} {
    set before [sweep::step $early]
    set after  [sweep::step $late]

    # the late bound must release one whole CK period after the early one
    set jump [expr {[dict get $after lag_ns] - [dict get $before lag_ns]}]
    set period [dict get $before period_ns]
    if {$jump < $period / 2.0} {
        release::fail "no flip between the bounds: first CLK edge moves by\
            [format %.4f $jump] ns, CK period [format %.4f $period] ns"
    }

    return [dict create \
        window_duty_pct       [release::worst_duty [list [dict get $before duty_pct] \
                                   [dict get $after duty_pct]]] \
        window_duty_early_pct [dict get $before duty_pct] \
        window_duty_late_pct  [dict get $after duty_pct] \
        window_runt_bounds    [expr {[dict get $before runt] + [dict get $after runt]}] \
        window_jump_ns        $jump]
}

# ---------------------------------------------------------------- command

proc window::main {argv} {
    if {[llength $argv] != 2} {
        release::fail "usage: tclsh window.tcl EARLY_TRACE LATE_TRACE"
    }
    set result [figures {*}$argv]
    puts "window_runt_bounds = [dict get $result window_runt_bounds]"
    foreach name {window_duty_pct window_duty_early_pct window_duty_late_pct window_jump_ns} {
        puts "$name = [format %.4f [dict get $result $name]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $argv} message]} {
        puts stderr "window: $message"
        exit 1
    }
}
