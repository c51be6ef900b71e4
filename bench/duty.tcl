# ----------------------------------------------------------------------------
# duty.tcl                              Clock duty cycle from a trace
# ----------------------------------------------------------------------------
# Reads a wrdata file whose columns are time clk vdd. Every whole CLK cycle,
# rise to rise, is measured at half the supply. The figure is the cycle
# farthest from 50 %, so that an alternating or wandering duty is not hidden
# by the mean.

source [file join [file dirname [file normalize [info script]]] release.tcl]

namespace eval duty {
    variable columns {time clk vdd}
    variable cycles  16
}

proc duty::fail {message} {
    return -code error -errorcode DUTY $message
}

proc duty::read_trace {path} {
    variable columns
    if {[catch {release::read_trace $path $columns} trace]} {
        fail $trace
    }
    return $trace
}

proc duty::figures {trace} {
    variable cycles
    set rises [release::crossings $trace clk rise]
    set falls [release::crossings $trace clk fall]

    set duties {}
    foreach edges [release::cycle_edges $rises $falls $cycles] {
        lassign $edges rise fall next
        lappend duties [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
    }

    set count [llength $duties]
    set mean [expr {[tcl::mathop::+ {*}$duties] / $count}]
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / $count}]
    return [dict create \
        duty_pct      [release::worst_duty $duties] \
        duty_mean_pct $mean \
        duty_min_pct  [tcl::mathfunc::min {*}$duties] \
        duty_max_pct  [tcl::mathfunc::max {*}$duties] \
        duty_cycles   $count \
        clk_period_ps [expr {$period * 1e12}]]
}

proc duty::main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: tclsh duty.tcl TRACE"
    }
    set result [figures [read_trace [lindex $argv 0]]]
    puts "duty_cycles = [dict get $result duty_cycles]"
    foreach name {duty_pct duty_mean_pct duty_min_pct duty_max_pct clk_period_ps} {
        puts "$name = [format %.4f [dict get $result $name]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {duty::main $argv} message]} {
        puts stderr "duty: $message"
        exit 1
    }
}
