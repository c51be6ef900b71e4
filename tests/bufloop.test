# ----------------------------------------------------------------------------
# bufloop.test                         Loop gain and phase margin testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set program [file join $root bench bufloop.tcl]
set scratch [makeDirectory bufloop_scratch]
set pi      [expr {acos(-1.0)}]
source $program

# ---------------------------------------------------------------- signals

# probe and return of a loop with gain T = gain at phase (degrees), driven
# by an injection of amplitude ainj at freq: vb = ainj / (1 + T), va = -T vb,
# each on a DC level with LO ripple, sampled every step from start to stop
proc write_loop {path freq gain phase args} {
    global pi
    set o [dict merge {ainj 0.01 start 64.9e-9 stop 207.8e-9 step 5e-12 lo 2.44e9 ripple 0.16 columns {time va vb}} $args]
    dict with o {}
    set w [expr {2 * $pi * $freq}]
    set tr [expr {$gain * cos($phase * $pi / 180.0)}]
    set ti [expr {$gain * sin($phase * $pi / 180.0)}]

    # B = ainj / (1 + T), A = -T B
    set dr [expr {1.0 + $tr}]
    set magnitude [expr {$dr * $dr + $ti * $ti}]
    set br [expr {$ainj * $dr / $magnitude}]
    set bi [expr {-$ainj * $ti / $magnitude}]
    set ar [expr {-($tr * $br - $ti * $bi)}]
    set ai [expr {-($tr * $bi + $ti * $br)}]

    set f [open $path w]
    puts $f " [join $columns {   }]"
    set count [expr {int(($stop - $start) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i == $count ? $stop : $start + $i * $step}]
        set lo [expr {$ripple * sin(2 * $pi * [dict get $o lo] * $t)}]
        set va [expr {0.9 + $lo + $ar * cos($w * $t) - $ai * sin($w * $t)}]
        set vb [expr {0.9 + $lo + $br * cos($w * $t) - $bi * sin($w * $t)}]
        set row [dict create time $t va $va vb $vb]
        puts $f " [join [lmap column $columns {format %.12e [dict get $row $column]}] { }]"
    }
    close $f
}

# several tones at once, each {freq gain phase}, on one DC level with LO
# ripple: vb sums ainj / (1 + T) over the tones, va sums -T vb
proc write_tones {path tones args} {
    global pi
    set o [dict merge {ainj 0.01 start 94.9e-9 stop 395e-9 step 10e-12 lo 2.44e9 ripple 0.16} $args]
    dict with o {}
    set parts {}
    foreach tone $tones {
        lassign $tone freq gain phase
        set tr [expr {$gain * cos($phase * $pi / 180.0)}]
        set ti [expr {$gain * sin($phase * $pi / 180.0)}]
        set dr [expr {1.0 + $tr}]
        set magnitude [expr {$dr * $dr + $ti * $ti}]
        set br [expr {$ainj * $dr / $magnitude}]
        set bi [expr {-$ainj * $ti / $magnitude}]
        set ar [expr {-($tr * $br - $ti * $bi)}]
        set ai [expr {-($tr * $bi + $ti * $br)}]
        lappend parts [list [expr {2 * $pi * $freq}] $ar $ai $br $bi]
    }

    set f [open $path w]
    puts $f " time   va   vb"
    set count [expr {int(($stop - $start) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i == $count ? $stop : $start + $i * $step}]
        set va [expr {0.9 + $ripple * sin(2 * $pi * $lo * $t)}]
        set vb $va
        foreach part $parts {
            lassign $part w ar ai br bi
            set va [expr {$va + $ar * cos($w * $t) - $ai * sin($w * $t)}]
            set vb [expr {$vb + $br * cos($w * $t) - $bi * sin($w * $t)}]
        }
        puts $f [format " %.12e %.12e %.12e" $t $va $vb]
    }
    close $f
}

proc near {got want tolerance} {
    expr {abs($got - $want) <= $tolerance}
}

# ---------------------------------------------------------------- fourier

test fourier-known {amplitude and phase of a sine between samples} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 20200} {incr i} {
        set t [expr {1e-9 + $i * 5e-12}]
        lappend times $t
        lappend values [expr {0.9 + 0.02 * cos(2 * $pi * 20e6 * $t + 0.5)}]
    }
    lassign [bufloop::fourier $times $values 20e6 1.0025e-9 [expr {1.0025e-9 + 100e-9}]] re im
    list [near [expr {hypot($re, $im)}] 0.02 1e-5] [near [expr {atan2($im, $re)}] 0.5 1e-3]
} -result {1 1}

test fourier-window-outside {a window beyond the trace fails} -body {
    bufloop::fourier {0 1e-9 2e-9} {0 0 0} 1e8 0 3e-9
} -returnCodes error -match glob -result {*not inside the trace*}

# ---------------------------------------------------------------- points

foreach {name freq gain phase periods} {
    above_crossover 7e6  2.0  -95  2
    near_crossover  20e6 1.1  -110 2
    below_crossover 33e6 0.5  -150 2
    past_180        55e6 0.3  -200 3
} {
    test point-$name "loop gain $gain at $phase degrees is found" -body {
        set path [file join $scratch point_$name.txt]
        set stop [expr {65e-9 + $periods / $freq}]
        write_loop $path $freq $gain $phase stop $stop
        set p [bufloop::point [bufloop::read_trace $path] $freq $periods]
        set want [expr {$phase > 0 ? $phase - 360 : $phase}]
        list [near [dict get $p gain] $gain [expr {0.005 * $gain}]] [near [dict get $p phase] $want 0.3]
    } -result {1 1}
}

test point-sign {a loop of positive feedback reads 180 degrees off} -body {
    set path [file join $scratch point_sign.txt]
    write_loop $path 20e6 1.0 80 stop [expr {65e-9 + 2 / 20e6}]
    set p [bufloop::point [bufloop::read_trace $path] 20e6 2]
    near [dict get $p phase] -280 0.3
} -result 1

test point-wrong-frequency {a window that is not the injection's fails} -body {
    set path [file join $scratch point_wrong.txt]
    write_loop $path 20e6 2.0 -100 stop [expr {65e-9 + 4 / 20e6}]
    bufloop::point [bufloop::read_trace $path] 13e6 2
} -returnCodes error -match glob -result {*the probe reads*}

test point-wrong-injection {an injection of another size fails} -body {
    set path [file join $scratch point_size.txt]
    write_loop $path 20e6 2.0 -100 stop [expr {65e-9 + 2 / 20e6}] ainj 0.005
    bufloop::point [bufloop::read_trace $path] 20e6 2
} -returnCodes error -match glob -result {*the probe reads*}

test point-one-period {a window of one period fails} -body {
    set path [file join $scratch point_one.txt]
    write_loop $path 20e6 2.0 -100 stop [expr {65e-9 + 2 / 20e6}]
    bufloop::point [bufloop::read_trace $path] 20e6 1
} -returnCodes error -match glob -result {*two or more periods*}

test point-tones {four tones in one window are told apart} -body {
    set path [file join $scratch point_tones.txt]
    set window 300e-9
    set tones {}
    foreach count {2 4 9 20} gain {2.0 0.5 0.25 0.1} phase {-92 -100 -115 -150} {
        lappend tones [list [expr {$count / $window}] $gain $phase]
    }
    write_tones $path $tones
    set trace [bufloop::read_trace $path]
    set got {}
    foreach tone $tones count {2 4 9 20} {
        lassign $tone freq gain phase
        set p [bufloop::point $trace $freq $count]
        lappend got [near [dict get $p gain] $gain [expr {0.005 * $gain}]] [near [dict get $p phase] $phase 0.3]
    }
    set got
} -result {1 1 1 1 1 1 1 1}

test point-tones-margin {the margin of four tones in one window} -body {
    set path [file join $scratch point_margin.txt]
    set window 300e-9
    set tones {}
    foreach count {2 4 9 20} gain {1.6 0.8 0.35 0.16} phase {-95 -105 -120 -140} {
        lappend tones [list [expr {$count / $window}] $gain $phase]
    }
    write_tones $path $tones
    set trace [bufloop::read_trace $path]
    set points [lmap tone $tones count {2 4 9 20} {bufloop::point $trace [lindex $tone 0] $count}]
    set result [bufloop::margin $points]
    # x = ln 1.6 / ln 2
    set x [expr {log(1.6) / log(2.0)}]
    list [near [dict get $result crossover] [expr {2 / $window * 2 ** $x}] 0.02e6] \
         [near [dict get $result phase_margin] [expr {85 - 10 * $x}] 0.3]
} -result {1 1}

# ---------------------------------------------------------------- margin

proc points {args} {
    lmap {freq gain phase} $args {dict create freq $freq gain $gain phase $phase}
}

test margin-known {log interpolation between two points} -body {
    set result [bufloop::margin [points 10e6 2.0 -100 20e6 0.5 -120]]
    list [near [dict get $result crossover] 14.1421e6 1e3] [near [dict get $result phase_margin] 70 1e-6]
} -result {1 1}

test margin-unsorted {the order of the points does not matter} -body {
    set result [bufloop::margin [points 40e6 0.2 -140 20e6 0.5 -120 5e6 4.0 -92 10e6 2.0 -100]]
    list [near [dict get $result crossover] 14.1421e6 1e3] [near [dict get $result phase_margin] 70 1e-6]
} -result {1 1}

test margin-wrapped {a phase past -180 read as positive is unwrapped} -body {
    set result [bufloop::margin [points 10e6 2.0 -170 20e6 0.5 170]]
    near [dict get $result phase_margin] 0 1e-6
} -result 1

test margin-uneven {a crossover off the middle of its interval} -body {
    set result [bufloop::margin [points 10e6 1.25 -95 30e6 0.4 -125]]
    # x = ln 1.25 / ln 3.125
    set x [expr {log(1.25) / log(3.125)}]
    list [near [dict get $result crossover] [expr {10e6 * 3 ** $x}] 1e3] \
         [near [dict get $result phase_margin] [expr {85 - 30 * $x}] 1e-6]
} -result {1 1}

test margin-all-above {no crossover below the highest frequency fails} -body {
    bufloop::margin [points 7e6 4.0 -92 55e6 1.2 -130]
} -returnCodes error -match glob -result {*no crossover between 7 and 55 MHz*}

test margin-all-below {no crossover above the lowest frequency fails} -body {
    bufloop::margin [points 7e6 0.9 -92 55e6 0.1 -130]
} -returnCodes error -match glob -result {*no crossover*}

test margin-one-point {one frequency is not enough} -body {
    bufloop::margin [points 7e6 2.0 -92]
} -returnCodes error -match glob -result {*two or more*}

# ---------------------------------------------------------------- tones

test tones-known {tones on whole periods of the window} -body {
    set got [bufloop::tones 300e-9 {2 4 9 20}]
    list [llength $got] {*}[lmap freq $got want {6.6667e6 13.333e6 30e6 66.667e6} {near $freq $want 1e3}]
} -result {4 1 1 1 1}

test tones-window {a window twice as long halves every tone} -body {
    set short [bufloop::tones 300e-9 {2 4}]
    set long [bufloop::tones 600e-9 {2 4}]
    lmap a $short b $long {near [expr {$a / $b}] 2.0 1e-9}
} -result {1 1}

test tones-defaults {every run of the bench has valid tones} -body {
    lmap run $bufloop::runs {llength [bufloop::tones {*}$run]}
} -result {4 3}

foreach {name window periods message} {
    one-period    300e-9 {1 4}          {*two or more periods*}
    fraction      300e-9 {2 4.5}        {*whole number*}
    garbled       300e-9 {2 x}          {*whole number*}
    adjacent      300e-9 {2 3}          {*closer than two bins*}
    unsorted      300e-9 {4 2}          {*closer than two bins*}
    repeated      300e-9 {4 4}          {*closer than two bins*}
    single        300e-9 {2}            {*from 2 to 6*}
    too-many      300e-9 {2 4 6 8 10 12 14} {*from 2 to 6*}
    no-window     0      {2 4}          {*not a window*}
    word-window   short  {2 4}          {*not a window*}
} {
    test tones-$name "tones of $periods periods in $window fail" -body {
        bufloop::tones $window $periods
    } -returnCodes error -match glob -result $message
}

test bracket-found {a fall through one between the tones} -body {
    list [bufloop::bracket [points 6.7e6 1.05 -92 13.3e6 0.52 -94 30e6 0.22 -100]] \
         [bufloop::bracket [points 30e6 0.22 -100 13.3e6 0.52 -94 6.7e6 1.05 -92]]
} -result {found found}

test bracket-below {every gain under one asks for lower tones} -body {
    list [bufloop::bracket [points 6.7e6 0.95 -92 13.3e6 0.5 -94]] \
         [bufloop::bracket [points 13.3e6 0.5 -94 6.7e6 0.95 -92]]
} -result {below below}

test bracket-above {every gain of one or more} -body {
    list [bufloop::bracket [points 6.7e6 4.0 -92 66.7e6 1.0 -130]] \
         [bufloop::bracket [points 66.7e6 1.0 -130 6.7e6 4.0 -92]]
} -result {above above}

test bracket-merged {points of a lower run join the first run's} -body {
    bufloop::bracket [points 6.7e6 0.95 -92 13.3e6 0.5 -94 4.4e6 1.4 -91 8.9e6 0.7 -93]
} -result found

test bracket-empty {no points fail} -body {
    bufloop::bracket {}
} -returnCodes error -match glob -result {*no points*}

# ---------------------------------------------------------------- netlist

set buffer {* cells
.subckt rantank_buffer tp en enb ck vdd vss
XM1 da vref sa vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
+ ps=1
XM2 vctl vavg sb vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
+ ps=1
.ends rantank_buffer
.subckt rantank_clkgate ck gate_en en enb clk vdd vss
XM2 a vavg b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends rantank_clkgate}

test netlist-probe {three tones in series between vavg and the gate of XM2} -body {
    set text [bufloop::probe_netlist $buffer 3]
    list [regexp -line {^Vtone1 vprobe vtone1 dc 0 sin\(0 \{ainj\} \{finj1\}\)$} $text] \
         [regexp -line {^Vtone2 vtone1 vtone2 dc 0 sin\(0 \{ainj\} \{finj2\}\)$} $text] \
         [regexp -line {^Vtone3 vtone2 vavg dc 0 sin\(0 \{ainj\} \{finj3\}\)$} $text] \
         [regexp -line {^XM2 vctl vprobe sb vss } $text] \
         [regexp -line {^XM2 a vavg b vss } $text] \
         [regexp -line {^\+ ps=1$} $text] \
         [regexp -all -line {^Vtone} $text]
} -result {1 1 1 1 1 1 3}

test netlist-one-tone {one tone goes straight from vprobe to vavg} -body {
    set text [bufloop::probe_netlist $buffer 1]
    list [regexp -line {^Vtone1 vprobe vavg dc 0 sin\(0 \{ainj\} \{finj1\}\)$} $text] \
         [regexp -all -line {^Vtone} $text]
} -result {1 1}

test netlist-no-tones {a number of tones that is not one or more fails} -body {
    bufloop::probe_netlist $buffer 0
} -returnCodes error -match glob -result {*not a number of tones*}

test netlist-probed-twice {a buffer that already holds the probe fails} -body {
    bufloop::probe_netlist [bufloop::probe_netlist $buffer 2] 2
} -returnCodes error -match glob -result {*already has a node*}

test netlist-no-buffer {a netlist without the buffer fails} -body {
    bufloop::probe_netlist [string map {rantank_buffer rantank_other} $buffer] 2
} -returnCodes error -match glob -result {*no subcircuit rantank_buffer*}

test netlist-moved {an OTA input on another node fails} -body {
    bufloop::probe_netlist [string map {{XM2 vctl vavg} {XM2 vctl vref}} $buffer] 2
} -returnCodes error -match glob -result {*probe point has moved*}

# ---------------------------------------------------------------- inputs

test trace-missing {a missing trace fails} -body {
    bufloop::read_trace [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*cannot read*}

test trace-no-column {a trace without the probe fails} -body {
    set path [file join $scratch no_vb.txt]
    write_loop $path 20e6 2.0 -100 stop 70e-9 columns {time va}
    bufloop::read_trace $path
} -returnCodes error -match glob -result {*no column 'vb'*}

test trace-garbled {a line that is not numbers fails} -body {
    set path [file join $scratch garbled.txt]
    write_loop $path 20e6 2.0 -100 stop 70e-9
    set f [open $path a]
    puts $f " 7.1e-08 0.9 ?"
    close $f
    bufloop::read_trace $path
} -returnCodes error -match glob -result {*not a number*}

test trace-short-row {a row with a missing column fails} -body {
    bufloop::read_trace [file join $root tests cases bufloop.garbled.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3*}

test command-outside-signoff {the command fails without its netlist} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh $program 2>@1} out]
    array set ::env $saved
    list $code [regexp {SIGNOFF_\w+ is not set} $out]
} -result {1 1}

test command-too-many {more tones than allowed fail} -body {
    set code [catch {exec tclsh $program 300e-9 2 4 6 8 10 12 14 2>@1} out]
    list $code [regexp {from 2 to 6} $out]
} -result {1 1}

test command-adjacent {tones in neighbouring bins fail before any run} -body {
    set code [catch {exec tclsh $program 300e-9 2 3 2>@1} out]
    list $code [regexp {closer than two bins} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
