# ----------------------------------------------------------------------------
# release.tcl                          Wake and release figures from a trace
# ----------------------------------------------------------------------------
# Reads a wrdata file with columns time, en, ready, clk, vdd and timeout, and
# also idd (the current drawn from the supply, positive) for the macro bench
# or refclk (the gated REFCLK at the sequencer) for the placed bench. Every EN
# rise starts a wake that lasts until the next EN fall. The macro bench's
# wakes all give worst-of figures. With --placed, the last wake is the one in
# which READY follows a REFCLK rise closely, and the earlier wakes are only
# its history.

namespace eval release {
    variable columns [dict create \
        macro  {time en ready clk vdd idd timeout} \
        placed {time en ready clk vdd refclk timeout}]
    variable cycles  8

    # The bench aims READY 35 ps after the REFCLK rise. 100 ps leaves room for
    # its prediction and keeps the figure within 0.1 ns of the slowest phase.
    variable gap_max 100e-12
}

proc release::fail {message} {
    return -code error -errorcode RELEASE $message
}

# ---------------------------------------------------------------- reading

# mode is macro or placed, or a list of columns for the other scripts
proc release::read_trace {path mode} {
    if {[dict exists $::release::columns $mode]} {
        set columns [dict get $::release::columns $mode]
    } else {
        set columns $mode
    }
    if {![file readable $path]} {
        fail "cannot read trace '$path'"
    }
    set f [open $path]
    set header [gets $f]
    set names [regexp -all -inline {\S+} $header]
    set index [dict create]
    foreach name $columns {
        set i [lsearch -exact $names $name]
        if {$i < 0} {
            close $f
            fail "trace '$path' has no column '$name' (header: $header)"
        }
        dict set index $name $i
    }

    set trace [dict create]
    foreach name $columns {
        dict set trace $name {}
    }
    set line_number 1
    while {[gets $f line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            close $f
            fail "trace '$path' line $line_number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $columns {
            set value [lindex $fields [dict get $index $name]]
            if {![string is double -strict $value]} {
                close $f
                fail "trace '$path' line $line_number: '$value' is not a number"
            }
            dict lappend trace $name $value
        }
    }
    close $f
    if {[llength [dict get $trace time]] < 2} {
        fail "trace '$path' holds fewer than two samples"
    }
    return $trace
}

# ---------------------------------------------------------------- crossings

# times where a column crosses half the supply in one direction
proc release::crossings {trace name direction} {
    set times [dict get $trace time]
    set values [dict get $trace $name]
    set supply [dict get $trace vdd]
    set result {}
    set previous_low [expr {[lindex $values 0] < [lindex $supply 0] / 2.0}]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set level [expr {[lindex $supply $i] / 2.0}]
        set value [lindex $values $i]
        set low [expr {$value < $level}]
        if {$low == $previous_low} {
            continue
        }
        set previous_low $low
        if {($direction eq "rise") == $low} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set v0 [lindex $values [expr {$i - 1}]]
        set t1 [lindex $times $i]
        lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($value - $v0)}]
    }
    return $result
}

proc release::first_after {times start stop} {
    foreach t $times {
        if {$t > $start && $t < $stop} {
            return $t
        }
    }
    return ""
}

# rise, fall and next rise of the first count whole CLK cycles, or of every
# whole cycle when count is empty, with at least least cycles required
proc release::cycle_edges {rises falls least {count ""} {prefix ""}} {
    set whole [expr {max(0, [llength $rises] - 1)}]
    if {$whole < $least} {
        fail "${prefix}$whole whole CLK cycles, $least needed"
    }
    if {$count eq ""} {
        set count $whole
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set rise [lindex $rises $k]
        set next [lindex $rises [expr {$k + 1}]]
        set fall [first_after $falls $rise $next]
        if {$fall eq ""} {
            fail "${prefix}CLK cycle [expr {$k + 1}] has no falling edge"
        }
        lappend result [list $rise $fall $next]
    }
    return $result
}

proc release::between {times start stop} {
    set result {}
    foreach t $times {
        if {$t >= $start && $t < $stop} {
            lappend result $t
        }
    }
    return $result
}

# supply energy from start to stop, trapezoids over the samples
proc release::energy {trace start stop} {
    set times [dict get $trace time]
    set supply [dict get $trace vdd]
    set current [dict get $trace idd]
    set total 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set p0 [expr {[lindex $supply [expr {$i - 1}]] * [lindex $current [expr {$i - 1}]]}]
        set p1 [expr {[lindex $supply $i] * [lindex $current $i]}]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set total [expr {$total + ($p0 + $p1) / 2.0 * ($b - $a)}]
    }
    return $total
}

# ---------------------------------------------------------------- wakes

proc release::ready_rise {trace enable stop number} {
    set ready [first_after [crossings $trace ready rise] $enable $stop]
    if {$ready eq ""} {
        fail "wake $number: no READY rise between EN rise and EN fall"
    }
    return $ready
}

proc release::wake {trace enable stop number} {
    variable cycles
    set ready [ready_rise $trace $enable $stop $number]
    set rises [between [crossings $trace clk rise] $enable $stop]
    set falls [between [crossings $trace clk fall] $enable $stop]
    if {[llength $rises] == 0} {
        fail "wake $number: no CLK edge between EN rise and EN fall"
    }
    set first [lindex $rises 0]

    set duties {}
    foreach edges [cycle_edges $rises $falls $cycles $cycles "wake $number: "] {
        lassign $edges rise fall next
        lappend duties [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
    }

    return [dict create \
        ready            $ready \
        first            $first \
        t_ready_ns       [expr {($ready - $enable) * 1e9}] \
        release_lag_ns   [expr {($first - $ready) * 1e9}] \
        release_duty_pct [worst_duty $duties] \
        t_clk_ns         [expr {($first - $enable) * 1e9}]]
}

# the duty farthest from 50 %, with its sign
proc release::worst_duty {duties} {
    set worst [lindex $duties 0]
    foreach duty $duties {
        if {abs($duty - 50.0) > abs($worst - 50.0)} {
            set worst $duty
        }
    }
    return $worst
}

# The placed wake must have READY at most gap_max after a REFCLK rise, and its
# first CLK edge after the third REFCLK rise that follows READY, which shows
# that the sequencer missed READY on the rise before it. Only then is it the
# slowest phase.
proc release::placed {trace enable stop number} {
    variable gap_max
    set figures [wake $trace $enable $stop $number]
    set ready [dict get $figures ready]
    set first [dict get $figures first]

    set rises [between [crossings $trace refclk rise] $enable $stop]
    set edge ""
    set later {}
    foreach rise $rises {
        if {$rise < $ready} {
            set edge $rise
        } else {
            lappend later $rise
        }
    }
    if {$edge eq ""} {
        fail "placed wake: no REFCLK rise between EN rise and READY"
    }
    set gap [expr {$ready - $edge}]
    if {$gap > $gap_max} {
        fail [format "placed wake: READY %.1f ps after the REFCLK rise at %.4f ns, more than %.0f ps" \
            [expr {$gap * 1e12}] [expr {$edge * 1e9}] [expr {$gap_max * 1e12}]]
    }
    if {[llength $later] < 3} {
        fail "placed wake: fewer than three REFCLK rises after READY"
    }
    set third [lindex $later 2]
    if {$first < $third} {
        fail [format "placed wake: first CLK edge at %.4f ns comes before the third REFCLK rise at %.4f ns, so READY was taken on the rise at %.4f ns" \
            [expr {$first * 1e9}] [expr {$third * 1e9}] [expr {$edge * 1e9}]]
    }

    return [dict create \
        t_clk_worst_ns          [dict get $figures t_clk_ns] \
        t_ready_placed_ns       [dict get $figures t_ready_ns] \
        t_refclk_placed_ns      [expr {($edge - $enable) * 1e9}] \
        ready_after_refclk_ps   [expr {$gap * 1e12}]]
}

# TIMEOUT must stay low through every wake
proc release::timeout_low {trace} {
    set times [dict get $trace time]
    set supply [dict get $trace vdd]
    set i 0
    foreach value [dict get $trace timeout] {
        if {$value > [lindex $supply $i] / 2.0} {
            fail [format "TIMEOUT high at %.4f ns" [expr {[lindex $times $i] * 1e9}]]
        }
        incr i
    }
}

# EN rise and the next EN fall (or the end of the trace) of every wake
proc release::wakes {trace} {
    set disables [crossings $trace en fall]
    set end [lindex [dict get $trace time] end]
    set result {}
    foreach enable [crossings $trace en rise] {
        set stop [first_after $disables $enable Inf]
        if {$stop eq ""} {
            set stop $end
        }
        lappend result [list $enable $stop]
    }
    return $result
}

# worst of every wake, which must include one after a sleep
proc release::figures {trace} {
    timeout_low $trace
    set spans [wakes $trace]
    if {[llength $spans] < 2} {
        fail "[llength $spans] EN rises in the trace, a wake and a wake after a sleep needed"
    }

    set wakes {}
    set number 0
    foreach span $spans {
        lassign $span enable stop
        set wake_figures [wake $trace $enable $stop [incr number]]
        set first [dict get $wake_figures first]
        dict set wake_figures e_wake_pj [expr {[energy $trace $enable $first] * 1e12}]
        lappend wakes $wake_figures
    }

    set result [dict create wakes [llength $wakes]]
    foreach {name pick} {t_ready_ns max release_lag_ns min t_clk_ns max e_wake_pj max} {
        set values {}
        foreach w $wakes {
            lappend values [dict get $w $name]
        }
        dict set result $name [tcl::mathfunc::$pick {*}$values]
    }
    set duties {}
    foreach w $wakes {
        lappend duties [dict get $w release_duty_pct]
    }
    dict set result release_duty_pct [worst_duty $duties]
    return $result
}

# the last wake placed on REFCLK, after at least one wake of history
proc release::placed_figures {trace} {
    timeout_low $trace
    set spans [wakes $trace]
    if {[llength $spans] < 2} {
        fail "[llength $spans] EN rises in the trace, a wake of history and the placed wake needed"
    }
    set number 0
    foreach span [lrange $spans 0 end-1] {
        lassign $span enable stop
        ready_rise $trace $enable $stop [incr number]
    }
    lassign [lindex $spans end] enable stop
    return [placed $trace $enable $stop [incr number]]
}

# ---------------------------------------------------------------- command

proc release::main {argv} {
    set mode macro
    if {[lindex $argv 0] eq "--placed"} {
        set mode placed
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 1 || [string match -* [lindex $argv 0]]} {
        fail "usage: tclsh release.tcl ?--placed? TRACE"
    }
    set trace [read_trace [lindex $argv 0] $mode]
    if {$mode eq "placed"} {
        set result [placed_figures $trace]
        set names {t_clk_worst_ns t_ready_placed_ns t_refclk_placed_ns ready_after_refclk_ps}
    } else {
        set result [figures $trace]
        puts "wakes = [dict get $result wakes]"
        set names {t_ready_ns release_lag_ns release_duty_pct t_clk_ns e_wake_pj}
    }
    foreach name $names {
        puts "$name = [format %.4f [dict get $result $name]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {release::main $argv} message]} {
        puts stderr "release: $message"
        exit 1
    }
}
