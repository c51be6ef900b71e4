# ----------------------------------------------------------------------------
# tune.test                           Band figures measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench tune.tcl]
set scratch [makeDirectory tune_scratch]

# write a table as tune.sp does, frequencies in MHz
proc write_table {path freqs order {header "code freq_hz"}} {
    set rows {}
    set code 0
    foreach freq $freqs {
        lappend rows "$code [format %g [expr {$freq * 1e6}]]"
        incr code
    }
    if {$order eq "reverse"} {
        set rows [lreverse $rows]
    }
    set f [open $path w]
    puts $f $header
    puts $f [join $rows \n]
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

set cases [read [set f [open [file join $root tests cases tune.cases]]]][close $f]
regsub -all -line {^#.*$} $cases {} cases

foreach {name case} $cases {
    set path [file join $scratch $name.txt]
    write_table $path [dict get $case freq] [dict get $case order]
    dict for {figure value} [dict get $case expect] {
        test case-$name-$figure "$name gives $figure = $value" -body {
            lassign [run $path] code out
            set got [figure $out $figure]
            list $code [expr {$got ne "" && abs($got - $value) <= 1e-4 * max(abs($value), 1.0)}]
        } -result {0 1}
    }
}

# ---------------------------------------------------------------- inputs

set good [dict get $cases falling freq]

proc fails_with {name freqs pattern {header "code freq_hz"} {extra ""}} {
    global scratch
    set path [file join $scratch $name.txt]
    write_table $path $freqs forward $header
    if {$extra ne ""} {
        set f [open $path a]
        puts $f $extra
        close $f
    }
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp -- $pattern $out]
}

test missing-file {a missing table fails} -body {
    lassign [run [file join $scratch nothing.txt]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-code {a table without code 15 fails} -body {
    fails_with missing [lrange $good 0 14] {no row for code 15}
} -result {1 1}

test repeated-code {a code written twice fails} -body {
    fails_with repeated $good {twice} "code freq_hz" "3 2.5e9"
} -result {1 1}

test failed-measure {a row whose measure failed fails} -body {
    set path [file join $scratch failed.txt]
    write_table $path $good forward
    set text [read [set f [open $path]]][close $f]
    regsub -line {^9 \S+$} $text {9 } text
    set f [open $path w]; puts -nonewline $f $text; close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {fields} $out]
} -result {1 1}

test garbled-frequency {a frequency that is not a number fails} -body {
    set path [file join $scratch garbled.txt]
    write_table $path $good forward
    set text [read [set f [open $path]]][close $f]
    regsub -line {^4 \S+$} $text {4 nan} text
    set f [open $path w]; puts -nonewline $f $text; close $f
    lassign [run $path] code out
    list [expr {$code != 0}] [regexp {not a frequency} $out]
} -result {1 1}

test wrong-header {a table with another header fails} -body {
    fails_with header $good {expected 'code freq_hz'} "code freq_ghz"
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
