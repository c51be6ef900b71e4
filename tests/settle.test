# ----------------------------------------------------------------------------
# settle.test                           Bias settling measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench settle.tcl]
set scratch [makeDirectory settle_scratch]
set supply  1.8
set pi      [expr {acos(-1.0)}]

# bias and EN at time t (ns) for one case
proc bias_at {signal t} {
    global pi
    set s [dict merge {off 0.0 ring 0.0 ripple 0.0 lo 2.44} $signal]
    dict with s {}
    if {$t < $en} {
        return $off
    }
    if {$t < $step} {
        return $hold
    }
    set x [expr {$t - $step}]
    return [expr {$final + ($hold - $final) * exp(-$x / $tau) * cos(2 * $pi * $ring * 1e-3 * $x)
                  + $ripple * sin(2 * $pi * $lo * $t)}]
}

proc en_at {signal t} {
    global supply
    set en [dict get $signal en]
    if {$t <= $en} {
        return 0.0
    }
    return [expr {$t >= $en + 0.1 ? $supply : $supply * ($t - $en) / 0.1}]
}

# write a trace in the bench's wrdata form, times in s
proc write_trace {path signal {columns {time en bias}}} {
    set stop [expr {[dict exists $signal stop] ? [dict get $signal stop] : 120}]
    set f [open $path w]
    puts $f " [join $columns {   }]"
    set steps [expr {int(round($stop / 0.005))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * 0.005}]
        set row [dict create time [expr {$t * 1e-9}] en [en_at $signal $t] bias [bias_at $signal $t]]
        set fields {}
        foreach column $columns {
            lappend fields [format %.10e [dict get $row $column]]
        }
        puts $f " [join $fields { }]"
    }
    close $f
}

proc run {path args} {
    global program
    set code [catch {exec tclsh $program $path {*}$args 2>@1} out]
    return [list $code $out]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} { return "" }
    return $value
}

# ---------------------------------------------------------------- cases

set cases [read [set f [open [file join $root tests cases settle.cases]]]][close $f]
regsub -all -line {^#.*$} $cases {} cases

foreach {name case} $cases {
    set expect [dict get $case expect]
    set options [expr {[dict exists $case options] ? [dict get $case options] : {}}]
    set path [file join $scratch $name.txt]
    write_trace $path [dict get $case signal]
    if {[dict exists $expect error]} {
        test case-$name "$name fails with a message" -body {
            lassign [run $path {*}$options] code out
            list [expr {$code != 0}] [regexp -- [dict get $expect error] $out]
        } -result {1 1}
        continue
    }
    dict for {figure value} $expect {
        test case-$name-$figure "$name gives $figure = $value" -body {
            lassign [run $path {*}$options] code out
            set got [figure $out $figure]
            list $code [expr {$got ne "" && abs($got - $value) <= 0.02 + 1e-4 * abs($value)}]
        } -result {0 1}
    }
}

# ---------------------------------------------------------------- inputs

set good [dict get $cases fall_from_above signal]

test missing-file {a missing trace fails} -body {
    lassign [run [file join $scratch nothing.txt]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-column {a trace without the bias fails} -body {
    set path [file join $scratch no_bias.txt]
    write_trace $path $good {time en}
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {bias} $out]
} -result {1 1}

test garbled-line {a line that is not numbers fails} -body {
    set path [file join $scratch garbled.txt]
    write_trace $path $good
    set f [open $path a]
    puts $f " 1.3e-07 1.8 nan?"
    close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {not a number} $out]
} -result {1 1}

test time-backwards {a trace whose time steps back fails} -body {
    set path [file join $scratch backwards.txt]
    write_trace $path $good
    set f [open $path a]
    puts $f " 1.0e-07 1.8 0.786"
    close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {does not increase} $out]
} -result {1 1}

test bad-option {an unknown option fails} -body {
    set path [file join $scratch fall_from_above.txt]
    lassign [run $path -width 2] code out
    list [expr {$code != 0}] [regexp {usage} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
