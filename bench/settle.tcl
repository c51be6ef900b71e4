# ----------------------------------------------------------------------------
# settle.tcl                          Bias settling time from a trace
# ----------------------------------------------------------------------------
# Reads a wrdata file whose columns are time en bias. The bias carries LO
# ripple larger than the band, so it is averaged over a centred window of
# several LO periods before the band is applied.

source [file join [file dirname [file normalize [info script]]] release.tcl]

namespace eval settle {
    variable columns {time en bias}
    variable band    0.01
    variable window  2e-9
    variable tail    20e-9
}

proc settle::fail {message} {
    return -code error -errorcode SETTLE $message
}

proc settle::read_trace {path} {
    variable columns
    if {[catch {release::read_trace $path $columns} trace]} {
        fail $trace
    }
    set times [dict get $trace time]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            fail "trace '$path': time does not increase at sample $i"
        }
    }
    return $trace
}

# ---------------------------------------------------------------- averaging

# integral of the bias from the first sample to each sample, trapezoids
proc settle::cumulative {times values} {
    set total 0.0
    set result [list 0.0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set dt [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        set total [expr {$total + $dt * ([lindex $values $i] + [lindex $values [expr {$i - 1}]]) / 2.0}]
        lappend result $total
    }
    return $result
}

# integral up to time t, with i the sample at or before t
proc settle::integral_at {times values sums i t} {
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i + 1 >= [llength $times]} {
        return [lindex $sums $i]
    }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    set vt [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $sums $i] + ($t - $t0) * ($v0 + $vt) / 2.0}]
}

# mean over [start, stop]
proc settle::mean {times values sums start stop} {
    set i [index_before $times $start]
    set j [index_before $times $stop]
    set a [integral_at $times $values $sums $i $start]
    set b [integral_at $times $values $sums $j $stop]
    return [expr {($b - $a) / ($stop - $start)}]
}

proc settle::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {[lindex $times $high] <= $t ? $high : $low}]
}

# running mean at every sample whose centred window lies inside the trace,
# as a list of time and mean pairs
proc settle::running_mean {times values width} {
    set sums [cumulative $times $values]
    set first [lindex $times 0]
    set last [lindex $times end]
    set half [expr {$width / 2.0}]
    set low 0
    set high 0
    set count [llength $times]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t - $half < $first || $t + $half > $last} {
            continue
        }
        while {$low + 1 < $count && [lindex $times [expr {$low + 1}]] <= $t - $half} {
            incr low
        }
        while {$high + 1 < $count && [lindex $times [expr {$high + 1}]] <= $t + $half} {
            incr high
        }
        set a [integral_at $times $values $sums $low [expr {$t - $half}]]
        set b [integral_at $times $values $sums $high [expr {$t + $half}]]
        lappend result $t [expr {($b - $a) / $width}]
    }
    return $result
}

# ---------------------------------------------------------------- figures

proc settle::figures {trace} {
    variable band
    variable window
    variable tail
    set times [dict get $trace time]
    set values [dict get $trace bias]
    set start [lindex $times 0]
    set end [lindex $times end]

    # EN edge at half its final level
    set en_high [lindex [dict get $trace en] end]
    if {$en_high <= 0} {
        fail "EN is not high at the end of the trace"
    }
    set enables [release::crossings [dict replace $trace vdd [lrepeat [llength $times] $en_high]] en rise]
    if {[llength $enables] == 0} {
        fail "no EN rise in the trace"
    }
    set enable [lindex $enables 0]

    if {$end - $tail < $enable || $end - $start < $tail + $window} {
        fail "the trace ends [format %.1f [expr {($end - $enable) * 1e9}]] ns after EN, too short for a final mean over [format %.1f [expr {$tail * 1e9}]] ns"
    }
    set sums [cumulative $times $values]
    set final [mean $times $values $sums [expr {$end - $tail}] $end]

    set averaged [running_mean $times $values $window]
    set last_out -1
    set points [expr {[llength $averaged] / 2}]
    for {set k 0} {$k < $points} {incr k} {
        set v [lindex $averaged [expr {2 * $k + 1}]]
        if {abs($v - $final) > $band} {
            set last_out $k
        }
    }
    if {$last_out < 0} {
        fail "the bias never leaves the band, so the trace does not hold its start-up"
    }
    set t_out [lindex $averaged [expr {2 * $last_out}]]
    if {$last_out == $points - 1 || $t_out >= $end - $tail} {
        fail "the bias is still outside the band [format %.1f [expr {($end - $t_out) * 1e9}]] ns before the end of the trace"
    }

    # a slow drift can stay inside the band over the final window
    set middle [expr {$end - $tail / 2.0}]
    set drift [expr {[mean $times $values $sums $middle $end] - [mean $times $values $sums [expr {$end - $tail}] $middle]}]
    if {abs($drift) > $band / 10.0} {
        fail "the bias still drifts by [format %.2f [expr {$drift * 1e3}]] mV over the last [format %.1f [expr {$tail * 1e9}]] ns"
    }

    # band edge between the last sample outside and the next one
    set v0 [lindex $averaged [expr {2 * $last_out + 1}]]
    set t1 [lindex $averaged [expr {2 * $last_out + 2}]]
    set v1 [lindex $averaged [expr {2 * $last_out + 3}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set t_cross [expr {$t_out + ($edge - $v0) * ($t1 - $t_out) / ($v1 - $v0)}]

    # raw ripple over the final window
    set low Inf
    set high -Inf
    foreach t $times v $values {
        if {$t >= $end - $tail} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }

    return [dict create \
        settle_ns      [expr {max(0.0, ($t_cross - $enable) * 1e9)}] \
        bias_final_v   $final \
        bias_ripple_mv [expr {($high - $low) * 1e3}]]
}

# ---------------------------------------------------------------- command

proc settle::main {argv} {
    variable band
    variable window
    variable tail
    set usage "usage: tclsh settle.tcl TRACE ?-band V? ?-window NS? ?-tail NS?"
    if {[llength $argv] % 2 != 1} {
        fail $usage
    }
    set path [lindex $argv 0]
    foreach {option value} [lrange $argv 1 end] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$option needs a positive number, not '$value'"
        }
        switch -- $option {
            -band   { set band $value }
            -window { set window [expr {$value * 1e-9}] }
            -tail   { set tail [expr {$value * 1e-9}] }
            default { fail $usage }
        }
    }
    set result [figures [read_trace $path]]
    puts "settle_ns = [format %.3f [dict get $result settle_ns]]"
    puts "bias_final_v = [format %.5f [dict get $result bias_final_v]]"
    puts "bias_ripple_mv = [format %.2f [dict get $result bias_ripple_mv]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $argv} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
