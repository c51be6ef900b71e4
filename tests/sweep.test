# ----------------------------------------------------------------------------
# sweep.test                           Release sweep measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench sweep.tcl]
set scratch [makeDirectory sweep_scratch]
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

# write one step in the bench's wrdata form, times in s
proc write_step {path step {columns {time gate_en clk vdd}}} {
    global supply ramp
    set enable [dict get $step gate_en]
    set clk    [clock_edges [dict get $step clk]]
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

# write every step of a case, named as the bench names them
proc write_case {name case} {
    global scratch
    set paths {}
    set k 0
    foreach step [dict get $case steps] {
        set path [file join $scratch ${name}_$k.txt]
        write_step $path $step
        lappend paths $path
        incr k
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

set cases [read [set f [open [file join $root tests cases sweep.cases]]]][close $f]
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

# ---------------------------------------------------------------- order

# steps past the ninth must still come in step order
test step-order {steps are read in their numeric order} -body {
    set good [lindex [dict get $cases one_step steps] 0]
    set paths {}
    foreach k {10 2 1} {
        set path [file join $scratch order_$k.txt]
        write_step $path $good
        lappend paths $path
    }
    lassign [run $paths] code out
    list $code [regexp {order_1\.txt.*order_2\.txt.*order_10\.txt} $out]
} -result {0 1}

# ---------------------------------------------------------------- inputs

set good [lindex [dict get $cases one_step steps] 0]

test no-trace {no trace at all fails} -body {
    lassign [run {}] code out
    list [expr {$code != 0}] [regexp {usage} $out]
} -result {1 1}

test missing-file {a missing step fails the sweep} -body {
    set path [file join $scratch present_0.txt]
    write_step $path $good
    lassign [run [list $path [file join $scratch absent_1.txt]]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-column {a trace without CLK fails} -body {
    set path [file join $scratch no_clk_0.txt]
    write_step $path $good {time gate_en vdd}
    lassign [run [list $path]] code out
    list [expr {$code != 0}] [regexp {clk} $out]
} -result {1 1}

test garbled-file {a value that is not a number fails} -body {
    set path [file join $scratch good_0.txt]
    write_step $path $good
    lassign [run [list $path [file join $root tests cases sweep.garbled.txt]]] code out
    list [expr {$code != 0}] [regexp {not a number} $out]
} -result {1 1}

test short-line {a cut line fails} -body {
    set path [file join $scratch cut_0.txt]
    write_step $path $good
    set f [open $path a]
    puts $f " 3.1e-08 1.62"
    close $f
    lassign [run [list $path]] code out
    list [expr {$code != 0}] [regexp {fields} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
