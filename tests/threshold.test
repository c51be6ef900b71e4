# ----------------------------------------------------------------------------
# threshold.test                       READY threshold measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench threshold.tcl]
set scratch [makeDirectory threshold_scratch]
set supply  1.8
set spacing 0.01
set width   0.1

# READY at vdiff, toggling across width mV around each trip point
proc ready_level {vdiff trips invert} {
    global supply width
    set share 0.0
    set sign 1
    foreach trip $trips {
        set step [expr {min(1.0, max(0.0, 0.5 + ($vdiff - $trip) / $width))}]
        set share [expr {$share + $sign * $step}]
        set sign [expr {-$sign}]
    }
    if {$invert} {
        set share [expr {1.0 - $share}]
    }
    return [expr {$supply * $share}]
}

proc write_rows {path columns rows} {
    set f [open $path w]
    puts $f " [join $columns {   }]"
    foreach row $rows {
        set fields {}
        foreach column $columns {
            lappend fields [format %.12e [dict get $row $column]]
        }
        puts $f " [join $fields { }]"
    }
    close $f
}

# one sweep in the bench's wrdata form, vdiff in V
proc write_sweep {path sweep {columns {time offset vdiff ready vdd}}} {
    global supply spacing
    set sweep [dict merge {invert 0} $sweep]
    set from [dict get $sweep from]
    set to [dict get $sweep to]
    set count [expr {int(round(abs($to - $from) / $spacing))}]
    set step [expr {($to - $from) / double($count)}]
    set rows {}
    for {set k 0} {$k <= $count} {incr k} {
        set vdiff [expr {$from + $k * $step}]
        lappend rows [dict create \
            time   [expr {$k * 10e-9}] \
            offset [expr {0.45 + 2.4e-3 * $vdiff}] \
            vdiff  [expr {$vdiff * 1e-3}] \
            ready  [ready_level $vdiff [dict get $sweep trip] [dict get $sweep invert]] \
            vdd    $supply]
    }
    write_rows $path $columns $rows
}

proc write_ladder {path ladder {columns {time amp vdiff}}} {
    set rows {}
    set k 0
    foreach {amp vdiff} $ladder {
        incr k
        lappend rows [dict create time [expr {$k * 6e-9}] amp $amp vdiff [expr {$vdiff * 1e-3}]]
    }
    write_rows $path $columns $rows
}

# ladder and sweep files of a case, sweeps in the case's order
proc write_case {name case} {
    global scratch
    set ladder [file join $scratch ${name}_ladder.txt]
    write_ladder $ladder [dict get $case ladder]
    set paths [list $ladder]
    set k 0
    foreach sweep [dict get $case sweeps] {
        set path [file join $scratch ${name}_sweep_$k.txt]
        write_sweep $path $sweep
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

set cases [read [set f [open [file join $root tests cases threshold.cases]]]][close $f]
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
            list $code [expr {$got ne "" && abs($got - $value) <= 1e-5 + 1e-5 * abs($value)}]
        } -result {0 1}
    }
}

# ---------------------------------------------------------------- inputs

set good [dict get $cases known_hysteresis]
lassign [write_case good $good] ladder up down

test usage {a missing sweep fails} -body {
    lassign [run [list $ladder $up]] code out
    list [expr {$code != 0}] [regexp {usage} $out]
} -result {1 1}

test missing-sweep {a missing sweep file fails} -body {
    lassign [run [list $ladder $up [file join $scratch absent.txt]]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-ladder {a missing ladder file fails} -body {
    lassign [run [list [file join $scratch absent.txt] $up $down]] code out
    list [expr {$code != 0}] [regexp {cannot read} $out]
} -result {1 1}

test missing-column {a sweep without READY fails} -body {
    set path [file join $scratch no_ready.txt]
    write_sweep $path [lindex [dict get $good sweeps] 0] {time offset vdiff vdd}
    lassign [run [list $ladder $path $down]] code out
    list [expr {$code != 0}] [regexp {no column 'ready'} $out]
} -result {1 1}

test missing-ladder-column {a ladder without vdiff fails} -body {
    set path [file join $scratch no_vdiff.txt]
    write_ladder $path [dict get $good ladder] {time amp}
    lassign [run [list $path $up $down]] code out
    list [expr {$code != 0}] [regexp {no column 'vdiff'} $out]
} -result {1 1}

test garbled-sweep {a value that is not a number fails} -body {
    lassign [run [list $ladder $up [file join $root tests cases threshold.garbled.txt]]] code out
    list [expr {$code != 0}] [regexp {not a number} $out]
} -result {1 1}

test short-line {a cut line fails} -body {
    set path [file join $scratch cut.txt]
    write_sweep $path [lindex [dict get $good sweeps] 0]
    set f [open $path a]
    puts $f " 3.1e-06 0.48"
    close $f
    lassign [run [list $ladder $path $down]] code out
    list [expr {$code != 0}] [regexp {fields} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
