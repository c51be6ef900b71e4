# ----------------------------------------------------------------------------
# sweep.tcl                            Release sweep figures from CLK traces
# ----------------------------------------------------------------------------
# Reads one wrdata file per step of the sweep, with the columns time gate_en
# clk vdd. Every step must release at least eight whole CLK cycles.

source [file join [file dirname [file normalize [info script]]] release.tcl]

namespace eval sweep {
    variable columns {time gate_en clk vdd}
}

# ---------------------------------------------------------------- one step

proc sweep::step {path} {
    variable columns
    set trace [release::read_trace $path $columns]
    set cycles $release::cycles
    set name [file tail $path]

    set enable [lindex [release::crossings $trace gate_en rise] 0]
    if {$enable eq ""} {
        release::fail "$name: no gate_en rise"
    }
    set rises [release::crossings $trace clk rise]
    set falls [release::crossings $trace clk fall]
    if {[llength $rises] == 0} {
        release::fail "$name: no CLK rise"
    }

    # high and low phase of each released cycle
    set duties {}
    set highs {}
    set lows {}
    set periods {}
    foreach edges [release::cycle_edges $rises $falls $cycles $cycles "$name: "] {
        lassign $edges rise fall next
        lappend highs [expr {$fall - $rise}]
        lappend lows [expr {$next - $fall}]
        lappend periods [expr {$next - $rise}]
        lappend duties [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
    }

    # a runt is a phase shorter than a third of the median period
    set period [lindex [lsort -real $periods] [expr {$cycles / 2}]]
    set runt 0
    foreach phase [concat $highs $lows] {
        if {$phase < $period / 3.0} {
            set runt 1
        }
    }

    # CLK before gate_en gives a negative lag
    return [dict create \
        name      $name \
        lag_ns    [expr {([lindex $rises 0] - $enable) * 1e9}] \
        duty_pct  [release::worst_duty $duties] \
        period_ns [expr {$period * 1e9}] \
        runt      $runt]
}

# ---------------------------------------------------------------- all steps

proc sweep::figures {paths} {
    set steps {}
    foreach path [lsort -dictionary $paths] {
        lappend steps [step $path]
    }

    set lags {}
    set duties {}
    set runts 0
    foreach s $steps {
        lappend lags [dict get $s lag_ns]
        lappend duties [dict get $s duty_pct]
        incr runts [dict get $s runt]
    }
    return [dict create \
        steps           $steps \
        duty_worst_pct  [release::worst_duty $duties] \
        runt_steps      $runts \
        lag_min_ns      [tcl::mathfunc::min {*}$lags] \
        lag_max_ns      [tcl::mathfunc::max {*}$lags]]
}

# ---------------------------------------------------------------- command

proc sweep::main {argv} {
    if {[llength $argv] == 0} {
        release::fail "usage: tclsh sweep.tcl TRACE..."
    }
    set result [figures $argv]

    puts [format "%-24s %8s %9s %5s" trace lag_ns duty_pct runt]
    foreach s [dict get $result steps] {
        puts [format "%-24s %8.4f %9.4f %5d" [dict get $s name] [dict get $s lag_ns] \
            [dict get $s duty_pct] [dict get $s runt]]
    }
    puts "steps = [llength [dict get $result steps]]"
    puts "runt_steps = [dict get $result runt_steps]"
    foreach name {duty_worst_pct lag_min_ns lag_max_ns} {
        puts "$name = [format %.4f [dict get $result $name]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
