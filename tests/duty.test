# ----------------------------------------------------------------------------
# duty.test                              Clock duty measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench duty.tcl]
set scratch [makeDirectory duty_scratch]

# level of the clock at time t from its edge times, starting low
proc level {edges t supply ramp} {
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

proc clock_edges {burst} {
    set duties [lassign $burst start period]
    set edges {}
    foreach duty $duties {
        lappend edges $start [expr {$start + $period * $duty / 100.0}]
        set start [expr {$start + $period}]
    }
    return $edges
}

# write a trace in the bench's wrdata form, times in s
proc write_trace {path case {columns {time clk vdd}}} {
    set case [dict merge {from 0.0 vdd 1.8 ramp 0.03} $case]
    set supply [dict get $case vdd]
    set ramp [dict get $case ramp]
    set from [dict get $case from]
    set edges [clock_edges [dict get $case clk]]
    set stop [expr {[lindex $edges end] + 0.2}]
    set times [list $from $stop]
    foreach edge $edges {
        lappend times [expr {$edge - $ramp / 2.0}] [expr {$edge + $ramp / 2.0}]
    }
    set f [open $path w]
    puts $f " [join $columns {   }]"
    foreach t [lsort -real -unique $times] {
        if {$t < $from} {
            continue
        }
        set row [dict create time [expr {$t * 1e-9}] clk [level $edges $t $supply $ramp] vdd $supply]
        set fields {}
        foreach column $columns {
            lappend fields [format %.12e [dict get $row $column]]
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

set cases [read [set f [open [file join $root tests cases duty.cases]]]][close $f]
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
            list $code [expr {$got ne "" && abs($got - $value) <= 0.01 + 1e-4 * abs($value)}]
        } -result {0 1}
    }
}

# ---------------------------------------------------------------- inputs

set good [dict get $cases even]

test missing-file {a missing trace fails} -body {
    lassign [run [file join $scratch nothing.txt]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-column {a trace without the supply fails} -body {
    set path [file join $scratch no_vdd.txt]
    write_trace $path $good {time clk}
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {vdd} $out]
} -result {1 1}

test garbled-line {a line that is not numbers fails} -body {
    set path [file join $scratch garbled.txt]
    write_trace $path $good
    set f [open $path a]
    puts $f " 9.0e-09 1.8x 1.8"
    close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {not a number} $out]
} -result {1 1}

test short-line {a cut line fails} -body {
    set path [file join $scratch cut.txt]
    write_trace $path $good
    set f [open $path a]
    puts $f " 9.0e-09"
    close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {fields} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
