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

# trace columns of each mode
set columns [dict create \
    macro  {time en ready clk vdd idd timeout} \
    placed {time en ready clk vdd refclk timeout}]

# write a trace in the bench's wrdata form, times in s
proc write_trace {path case mode {names ""}} {
    global supply ramp columns
    if {$names eq ""} {
        set names [dict get $columns $mode]
    }
    set en      [dict get $case en]
    set ready   [dict get $case ready]
    set clk     [clock_edges [dict get $case clk]]
    set refclk  {}
    set timeout {}
    set idd     1e-3
    if {[dict exists $case refclk]} {
        set refclk [square_edges [dict get $case refclk]]
    }
    if {[dict exists $case timeout]} {
        set timeout [dict get $case timeout]
    }
    if {[dict exists $case idd]} {
        set idd [dict get $case idd]
    }
    set times {0.0}
    foreach edge [concat $en $ready $clk $refclk $timeout] {
        lappend times [expr {$edge - $ramp / 2.0}] [expr {$edge + $ramp / 2.0}]
    }
    lappend times 500.0
    set times [lsort -real -unique $times]

    set f [open $path w]
    puts $f " [join $names {   }]"
    foreach t $times {
        set row [dict create time [expr {$t * 1e-9}] en [level $en $t] \
            ready [level $ready $t] clk [level $clk $t] vdd $supply \
            idd $idd refclk [level $refclk $t] timeout [level $timeout $t]]
        set fields {}
        foreach name $names {
            lappend fields [format %.9e [dict get $row $name]]
        }
        puts $f " [join $fields { }]"
    }
    close $f
}

proc run {mode path} {
    global program
    set options [expr {$mode eq "placed" ? {--placed} : {}}]
    set code [catch {exec tclsh $program {*}$options $path 2>@1} out]
    return [list $code $out]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} { return "" }
    return $value
}

# ---------------------------------------------------------------- cases

proc read_cases {name} {
    global root
    set f [open [file join $root tests cases $name]]
    set text [read $f]
    close $f
    regsub -all -line {^#.*$} $text {} text
    return $text
}

set cases [dict create macro [read_cases release.cases] placed [read_cases release_placed.cases]]

dict for {mode list} $cases {
    foreach {name case} $list {
        set expect [dict get $case expect]
        set path [file join $scratch $mode-$name.txt]
        write_trace $path $case $mode
        if {[dict exists $expect error]} {
            test $mode-$name "$mode $name fails with a message" -body {
                lassign [run $mode $path] code out
                list [expr {$code != 0}] [regexp -- [dict get $expect error] $out]
            } -result {1 1}
            continue
        }
        dict for {figure value} $expect {
            test $mode-$name-$figure "$mode $name gives $figure = $value" -body {
                lassign [run $mode $path] code out
                set got [figure $out $figure]
                list $code [expr {$got ne "" && abs($got - $value) <= 0.01 + 1e-3 * abs($value)}]
            } -result {0 1}
        }
    }
}

# figures of one mode only
test macro-names {the macro mode prints no placed figure} -body {
    set path [file join $scratch macro-names.txt]
    write_trace $path [dict get $cases macro two_wakes] macro
    lassign [run macro $path] code out
    list $code [regexp {placed|refclk} $out]
} -result {0 0}

test placed-names {the placed mode prints no worst-wake figure} -body {
    set path [file join $scratch placed-names.txt]
    write_trace $path [dict get $cases placed placed] placed
    lassign [run placed $path] code out
    list $code [regexp {t_ready_ns|release_|e_wake|wakes} $out]
} -result {0 0}

# ---------------------------------------------------------------- inputs

set good [dict create macro [dict get $cases macro two_wakes] placed [dict get $cases placed placed]]

foreach mode {macro placed} {
    set case [dict get $good $mode]

    test $mode-missing-file "$mode: a missing trace fails" -body {
        lassign [run $mode [file join $scratch nothing.txt]] code out
        list [expr {$code != 0}] [regexp {cannot read} $out]
    } -result {1 1}

    test $mode-missing-timeout "$mode: a trace without TIMEOUT fails" -body {
        set path [file join $scratch $mode-no-timeout.txt]
        write_trace $path $case $mode {time en ready clk vdd idd refclk}
        lassign [run $mode $path] code out
        list [expr {$code != 0}] [regexp {timeout} $out]
    } -result {1 1}

    test $mode-garbled-line "$mode: a line that is not numbers fails" -body {
        set path [file join $scratch $mode-garbled.txt]
        write_trace $path $case $mode
        set f [open $path a]
        puts $f " 5.0e-07 1.8 nan? 0.0 1.8 1e-3 0.0"
        close $f
        lassign [run $mode $path] code out
        list [expr {$code != 0}] [regexp {not a number} $out]
    } -result {1 1}

    test $mode-short-line "$mode: a cut line fails" -body {
        set path [file join $scratch $mode-cut.txt]
        write_trace $path $case $mode
        set f [open $path a]
        puts $f " 5.0e-07 1.8"
        close $f
        lassign [run $mode $path] code out
        list [expr {$code != 0}] [regexp {fields} $out]
    } -result {1 1}

    test $mode-empty "$mode: a trace with a header only fails" -body {
        set path [file join $scratch $mode-empty.txt]
        set f [open $path w]
        puts $f " [join [dict get $columns $mode] {   }]"
        close $f
        lassign [run $mode $path] code out
        list [expr {$code != 0}] [regexp {fewer than two samples} $out]
    } -result {1 1}
}

test macro-missing-idd {a macro trace without the supply current fails} -body {
    set path [file join $scratch no-idd.txt]
    write_trace $path [dict get $good macro] macro {time en ready clk vdd timeout}
    lassign [run macro $path] code out
    list [expr {$code != 0}] [regexp {idd} $out]
} -result {1 1}

test placed-missing-refclk {a placed trace without the gated REFCLK fails} -body {
    set path [file join $scratch no-refclk.txt]
    write_trace $path [dict get $good placed] placed {time en ready clk vdd timeout}
    lassign [run placed $path] code out
    list [expr {$code != 0}] [regexp {refclk} $out]
} -result {1 1}

test no-trace {no trace named fails} -body {
    set code [catch {exec tclsh $program --placed 2>@1} out]
    list [expr {$code != 0}] [regexp {usage} $out]
} -result {1 1}

test two-traces {two traces named fail} -body {
    set path [file join $scratch macro-two_wakes.txt]
    set code [catch {exec tclsh $program $path $path 2>@1} out]
    list [expr {$code != 0}] [regexp {usage} $out]
} -result {1 1}

test unknown-option {an unknown option fails} -body {
    set path [file join $scratch macro-two_wakes.txt]
    set code [catch {exec tclsh $program --place $path 2>@1} out]
    list [expr {$code != 0}] [regexp {usage} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
