# ----------------------------------------------------------------------------
# release.test                       Wake and release measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench release.tcl]
set scratch [makeDirectory release_scratch]
set supply  1.8
set ramp    0.02

# level of a signal at time t from its rising and falling edge times
proc level {edges t} {
    global supply ramp
    set value 0.0
    set high 0
    foreach edge $edges {
        set start [expr {$edge - $ramp / 2.0}]
        set stop  [expr {$edge + $ramp / 2.0}]
        if {$t >= $stop} {
            set high [expr {!$high}]
            set value [expr {$high ? $supply : 0.0}]
        } elseif {$t > $start} {
            set share [expr {($t - $start) / $ramp}]
            return [expr {$high ? $supply * (1.0 - $share) : $supply * $share}]
        } else {
            break
        }
    }
    return $value
}

# clock bursts to edge times
proc clock_edges {bursts} {
    set edges {}
    foreach burst $bursts {
        set duties [lassign $burst start period]
        foreach duty $duties {
            lappend edges $start [expr {$start + $period * $duty / 100.0}]
            set start [expr {$start + $period}]
        }
    }
    return $edges
}

# square waves {start period cycles} to edge times
proc square_edges {waves} {
    set edges {}
    foreach wave $waves {
        lassign $wave start period cycles
        for {set k 0} {$k < $cycles} {incr k} {
            set rise [expr {$start + $k * $period}]
            lappend edges $rise [expr {$rise + $period / 2.0}]
        }
    }
    return $edges
}

# placed wake added to a case that has no refclk of its own
set standard_placed {
    en     {300 430}
    ready  {320}
    clk    {{414.5 0.4 50 40 50 50 50 50 50 50 50}}
    refclk {{288.72 31.25 6}}
}

proc complete {case} {
    global standard_placed
    if {[dict exists $case refclk]} {
        return $case
    }
    foreach name {en ready clk} {
        dict set case $name [concat [dict get $case $name] [dict get $standard_placed $name]]
    }
    dict set case refclk [dict get $standard_placed refclk]
    return $case
}

# write a trace in the bench's wrdata form, times in s
proc write_trace {path case {columns {time en ready clk vdd idd refclk}}} {
    global supply ramp
    set case   [complete $case]
    set en     [dict get $case en]
    set ready  [dict get $case ready]
    set clk    [clock_edges [dict get $case clk]]
    set refclk [square_edges [dict get $case refclk]]
    set times {0.0}
    foreach edge [concat $en $ready $clk $refclk] {
        lappend times [expr {$edge - $ramp / 2.0}] [expr {$edge + $ramp / 2.0}]
    }
    lappend times 500.0
    set times [lsort -real -unique $times]

    set f [open $path w]
    puts $f " [join $columns {   }]"
    foreach t $times {
        set row [dict create time [expr {$t * 1e-9}] en [level $en $t] \
            ready [level $ready $t] clk [level $clk $t] vdd $supply \
            idd [dict get $case idd] refclk [level $refclk $t]]
        set fields {}
        foreach column $columns {
            lappend fields [format %.9e [dict get $row $column]]
        }
        puts $f " [join $fields { }]"
    }
    close $f
}

proc run {path} {
    global program
    set code [catch {exec tclsh $program $path 2>@1} out]
    return [list $code $out]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} { return "" }
    return $value
}

# ---------------------------------------------------------------- cases

set cases [read [set f [open [file join $root tests cases release.cases]]]][close $f]
regsub -all -line {^#.*$} $cases {} cases

foreach {name case} $cases {
    set expect [dict get $case expect]
    set path [file join $scratch $name.txt]
    write_trace $path $case
    if {[dict exists $expect error]} {
        test case-$name "$name fails with a message" -body {
            lassign [run $path] code out
            list [expr {$code != 0}] [regexp -- [dict get $expect error] $out]
        } -result {1 1}
        continue
    }
    dict for {figure value} $expect {
        test case-$name-$figure "$name gives $figure = $value" -body {
            lassign [run $path] code out
            set got [figure $out $figure]
            list $code [expr {$got ne "" && abs($got - $value) <= 0.01 + 1e-3 * abs($value)}]
        } -result {0 1}
    }
}

# ---------------------------------------------------------------- inputs

set good [dict get $cases one_wake]

test missing-file {a missing trace fails} -body {
    lassign [run [file join $scratch nothing.txt]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-column {a trace without the supply current fails} -body {
    set path [file join $scratch no_idd.txt]
    write_trace $path $good {time en ready clk vdd}
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {idd} $out]
} -result {1 1}

test missing-refclk {a trace without the gated REFCLK fails} -body {
    set path [file join $scratch no_refclk.txt]
    write_trace $path $good {time en ready clk vdd idd}
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {refclk} $out]
} -result {1 1}

test garbled-line {a line that is not numbers fails} -body {
    set path [file join $scratch garbled.txt]
    write_trace $path $good
    set f [open $path a]
    puts $f " 5.0e-07 1.8 nan? 0.0 1.8 1e-3 0.0"
    close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {not a number} $out]
} -result {1 1}

test short-line {a cut line fails} -body {
    set path [file join $scratch cut.txt]
    write_trace $path $good
    set f [open $path a]
    puts $f " 5.0e-07 1.8"
    close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {fields} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
