# ----------------------------------------------------------------------------
# window.test                      Retiming flip measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench window.tcl]
set scratch [makeDirectory window_scratch]
set supply  1.62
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

# write one bound in the bench's wrdata form, times in s
proc write_bound {path bound {columns {time gate_en clk vdd}}} {
    global supply ramp
    set enable [dict get $bound gate_en]
    set clk    [clock_edges [dict get $bound clk]]
    set times {0.0}
    foreach edge [concat $enable $clk] {
        lappend times [expr {$edge - $ramp / 2.0}] [expr {$edge + $ramp / 2.0}]
    }
    lappend times 30.0
    set times [lsort -real -unique $times]

    set f [open $path w]
    puts $f " [join $columns {   }]"
    foreach t $times {
        set row [dict create time [expr {$t * 1e-9}] gate_en [level $enable $t] \
            clk [level $clk $t] vdd $supply]
        set fields {}
        foreach column $columns {
            lappend fields [format %.9e [dict get $row $column]]
        }
        puts $f " [join $fields { }]"
    }
    close $f
}

proc write_case {name case} {
    global scratch
    set paths {}
    foreach side {early late} {
        set path [file join $scratch ${name}_$side.txt]
        write_bound $path [dict get $case $side]
        lappend paths $path
    }
    return $paths
}

proc run {paths} {
    global program
    set code [catch {exec tclsh $program {*}$paths 2>@1} out]
    return [list $code $out]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} { return "" }
    return $value
}

# ---------------------------------------------------------------- cases

set cases [read [set f [open [file join $root tests cases window.cases]]]][close $f]
regsub -all -line {^#.*$} $cases {} cases

foreach {name case} $cases {
    set expect [dict get $case expect]
    set paths [write_case $name $case]
    if {[dict exists $expect error]} {
        test case-$name "$name fails with a message" -body {
            lassign [run $paths] code out
            list [expr {$code != 0}] [regexp -- [dict get $expect error] $out]
        } -result {1 1}
        continue
    }
    dict for {figure value} $expect {
        test case-$name-$figure "$name gives $figure = $value" -body {
            lassign [run $paths] code out
            set got [figure $out $figure]
            list $code [expr {$got ne "" && abs($got - $value) <= 0.01 + 1e-3 * abs($value)}]
        } -result {0 1}
    }
}

# ---------------------------------------------------------------- inputs

set early [dict get $cases clean_flip early]
set late  [dict get $cases clean_flip late]

test one-trace {a single bound fails} -body {
    set path [file join $scratch single_early.txt]
    write_bound $path $early
    lassign [run [list $path]] code out
    list [expr {$code != 0}] [regexp {usage} $out]
} -result {1 1}

test missing-file {a missing late bound fails} -body {
    set path [file join $scratch present_early.txt]
    write_bound $path $early
    lassign [run [list $path [file join $scratch absent_late.txt]]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-column {a bound without CLK fails} -body {
    set first [file join $scratch column_early.txt]
    set second [file join $scratch column_late.txt]
    write_bound $first $early
    write_bound $second $late {time gate_en vdd}
    lassign [run [list $first $second]] code out
    list [expr {$code != 0}] [regexp {clk} $out]
} -result {1 1}

test garbled-file {a value that is not a number fails} -body {
    set path [file join $scratch garbled_early.txt]
    write_bound $path $early
    lassign [run [list $path [file join $root tests cases sweep.garbled.txt]]] code out
    list [expr {$code != 0}] [regexp {not a number} $out]
} -result {1 1}

test short-line {a cut line fails} -body {
    set first [file join $scratch cut_early.txt]
    set second [file join $scratch cut_late.txt]
    write_bound $first $early
    write_bound $second $late
    set f [open $second a]
    puts $f " 3.1e-08 1.62"
    close $f
    lassign [run [list $first $second]] code out
    list [expr {$code != 0}] [regexp {fields} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
