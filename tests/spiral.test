# ----------------------------------------------------------------------------
# spiral.test                            Inductor calculator testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root inductor spiral.tcl]
set scratch [makeDirectory spiral_scratch]

# run the calculator, return exit code, stdout and stderr
proc run {args} {
    global program scratch
    set errfile [file join $scratch stderr.txt]
    set code [catch {exec tclsh $program {*}$args 2> $errfile} out options]
    set err [string trim [read [set f [open $errfile]]]][close $f]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set exit [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    } else {
        set exit 0
    }
    return [list $exit $out $err]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} { error "no $name in output" }
    return $value
}

# six significant figures, as the paper's table prints
proc sig6 {value} { format %.6g $value }

# current-sheet figures of the paper's table
test table-16um {one turn, 5 um wide, 16 um inner radius} -body {
    lassign [run -turns 1 -width 5 -spacing 1 -inner 16.0] exit out
    list $exit [figure $out inductance_ph]
} -result {0 67.5416}

test table-23um {one turn, 5 um wide, 23 um inner radius} -body {
    lassign [run -turns 1 -width 5 -spacing 1 -inner 23.0] exit out
    list $exit [sig6 [figure $out inductance_ph]]
} -result {0 103.326}

test tank-2ghz {inductance for a 2 GHz tank on 3 pF} -body {
    lassign [run -tank-freq 2e9 -tank-cap 3e-12] exit out
    list $exit [format %.2f [figure $out inductance_nh]]
} -result {0 2.11}

# rejections leave no output file
set rejected {
    negative    {-turns 1 -width 5 -spacing 1 -inner -16}
    zero        {-turns 1 -width 5 -spacing 1 -inner 0}
    missing     {-turns 1 -width 5 -spacing 1}
    nonnumeric  {-turns 1 -width 5 -spacing 1 -inner abc}
    empty       {-turns 1 -width 5 -spacing 1 -inner {}}
}
foreach {name arguments} $rejected {
    test reject-$name "radius rejected: $name" -body {
        set file [file join $scratch out_$name.spice]
        file delete $file
        lassign [run {*}$arguments -out $file] exit out err
        list [expr {$exit != 0}] [regexp -nocase {inner} $err] [file exists $file]
    } -result {1 1 0}
}

test reject-option {unknown option rejected} -body {
    lassign [run -turns 1 -width 5 -spacing 1 -inner 16 -colour red] exit out err
    list [expr {$exit != 0}] [expr {$err ne ""}]
} -result {1 1}

# spacing: zero for one turn, never negative
test spacing-zero-one-turn {one turn needs no spacing} -body {
    lassign [run -turns 1 -width 5 -spacing 0 -inner 16.0] exit out
    list $exit [figure $out inductance_ph]
} -result {0 67.5416}

test spacing-zero-turns {zero spacing rejected for several turns} -body {
    set file [file join $scratch out_touching.spice]
    lassign [run -turns 3 -width 10 -spacing 0 -inner 57 -out $file] exit out err
    list [expr {$exit != 0}] [regexp -- {-spacing} $err] [file exists $file]
} -result {1 1 0}

test spacing-negative {negative spacing rejected} -body {
    set file [file join $scratch out_spacing.spice]
    lassign [run -turns 1 -width 5 -spacing -1 -inner 16 -out $file] exit out err
    list [expr {$exit != 0}] [regexp -- {-spacing} $err] [file exists $file]
} -result {1 1 0}

# written model
test model-ports {model has its ports and the kit's top-metal resistor} -body {
    set file [file join $scratch model.spice]
    lassign [run -turns 3 -width 10 -spacing 2 -inner 57 -out $file] exit
    set text [read [set f [open $file]]][close $f]
    list $exit [regexp -line {^\.subckt rantank_spiral p1 p2 sub$} $text] \
        [regexp -line {^Rs\s.*sky130_fd_pr__res_generic_m5} $text]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
