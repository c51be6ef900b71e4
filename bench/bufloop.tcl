# ----------------------------------------------------------------------------
# bufloop.tcl                       Phase margin of the buffer's duty loop
# ----------------------------------------------------------------------------
# A chain of series sources is placed in a copy of the buffer between the
# averager output (vavg) and the gate of the OTA input XM2 (vprobe). The
# averager's 10 kohm drives only that gate, so the impedance ratio there is
# about 0.05 at crossover and the voltage ratio alone gives the loop gain. The
# loop gain is T = -V(vavg) / V(vprobe) at each injected tone, taken with the
# real oscillator running at the corner.

source [file join [file dirname [file normalize [info script]]] release.tcl]

namespace eval bufloop {
    variable columns     {time va vb}
    variable injection   0.01
    variable settle      95e-9
    variable tolerance   0.02
    variable most        6

    # Most steps are set by the truncation error, not by this limit. Against
    # 5 ps the margin moved by less than 0.2 deg at tt and slow, and a run
    # costs a third less.
    variable step        10e-12

    # Every tone of a run has a whole number of periods in the run's window,
    # two or more, and its neighbours are two or more bins away, so that the
    # Hann-windowed components of the tones do not leak into one another. The
    # second run, with lower tones, is made only when the crossover lies
    # below the first run's lowest tone.
    variable runs {
        {300e-9 {2 4 9 20}}
        {450e-9 {2 4 9}}
    }
}

proc bufloop::fail {message} {
    return -code error -errorcode BUFLOOP $message
}

# ---------------------------------------------------------------- netlist

# the cells with one probe source for each tone inserted into rantank_buffer
proc bufloop::probe_netlist {text count} {
    if {![string is integer -strict $count] || $count < 1} {
        fail "'$count' is not a number of tones"
    }
    set lines [split $text "\n"]
    set start [lsearch -regexp -nocase $lines {^\.subckt\s+rantank_buffer\s}]
    if {$start < 0} {
        fail "the netlist holds no subcircuit rantank_buffer"
    }
    set stop [lsearch -start $start -regexp -nocase $lines {^\.ends(\s|$)}]
    if {$stop < 0} {
        fail "rantank_buffer has no .ends"
    }
    set body [lrange $lines $start $stop]
    if {[lsearch -regexp -nocase $body {\m(vprobe|vtone\d+)\M}] >= 0} {
        fail "rantank_buffer already has a node vprobe or vtone"
    }
    set found [lsearch -regexp -nocase $body {^xm2\s}]
    if {$found < 0} {
        fail "rantank_buffer has no OTA input XM2"
    }
    set words [regexp -all -inline {\S+} [lindex $body $found]]
    if {[string tolower [lindex $words 2]] ne "vavg"} {
        fail "the gate of XM2 is '[lindex $words 2]', not vavg, so the probe point has moved"
    }

    # vprobe, vtone1 ... vavg
    set sources {}
    set upper vprobe
    for {set k 1} {$k <= $count} {incr k} {
        set lower [expr {$k == $count ? "vavg" : "vtone$k"}]
        lappend sources "Vtone$k $upper $lower dc 0 sin(0 \{ainj\} \{finj$k\})"
        set upper $lower
    }
    set card [join [lreplace $words 2 2 vprobe] " "]
    set body [lreplace $body $found $found {*}$sources $card]
    return [join [concat [lrange $lines 0 [expr {$start - 1}]] $body [lrange $lines [expr {$stop + 1}] end]] "\n"]
}

# ---------------------------------------------------------------- deck

proc bufloop::deck {header cells root frequencies start stop trace} {
    variable injection
    variable step
    set params "ainj=$injection"
    set k 0
    foreach freq $frequencies {
        append params " finj[incr k]=$freq"
    }
    return [string map [list @HEADER@ $header @CELLS@ $cells @ROOT@ $root \
        @PARAMS@ $params @STEP@ $step @START@ $start @STOP@ $stop @TRACE@ $trace] {bufloop: duty loop gain by series injection of several tones at the OTA input
.include "@HEADER@"
.include "@CELLS@"
.include "@ROOT@/netlist/rantank.spice"
.include "@ROOT@/build/rantank_spiral.spice"
.param @PARAMS@

* supplies
Vdd     vdd     0       {vdd}
Vref    vref    0       {vdd}

* reference current from the bench's own supply
Iref0   mir     0       100u
XPM0    mir     mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPM1    iref    mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4

* EN through 100 ohm
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd})
Ren     enin    en      100

* bank code 7, gate held open so that the clock gate loads ck as it runs
Vhi     hi      0       {vdd}
Rc3     0       c3      1k
Rc2     hi      c2      1k
Rc1     hi      c1      1k
Rc0     hi      c0      1k
XGH     0       0 0 vdd vdd gate_en  sky130_fd_sc_hd__inv_1

Xdut    en iref c3 c2 c1 c0 gate_en ready clk eni vdd vdd vdd vdd vdd vdd vdd vdd 0  rantank_analog
Cclk    clk     0       50f

* 50 uV differential imbalance at the EN edge
Ikick   0       xdut.tp pwl(0 0 5n 0 5.01n 0.215u 6n 0.215u 6.01n 0)

.save v(xdut.xbuf.vavg) v(xdut.xbuf.vprobe)

* ngspice's default charge tolerance, in place of the 1e-16 C that the
* configuration sets, took 21 % less time and moved the margin by 0.6 deg
* (tt, schematic)
.option chgtol=1e-14

.control
tran @STEP@ @STOP@ @START@
let va = v(xdut.xbuf.vavg)
let vb = v(xdut.xbuf.vprobe)
set wr_singlescale
set wr_vecnames
wrdata @TRACE@ va vb
.endc

.end
}]
}

# ---------------------------------------------------------------- tones

# frequencies of the tones of a run, from its window and periods
proc bufloop::tones {window periods} {
    variable most
    if {![string is double -strict $window] || $window <= 0} {
        fail "'$window' is not a window in seconds"
    }
    if {[llength $periods] < 2 || [llength $periods] > $most} {
        fail "[llength $periods] tones in a run, from 2 to $most"
    }
    set previous 0
    foreach count $periods {
        if {![string is integer -strict $count] || $count < 2} {
            fail "'$count' is not a whole number of two or more periods"
        }
        if {$count < $previous + 2} {
            fail "the tones of $previous and $count periods are closer than two bins"
        }
        set previous $count
    }
    return [lmap count $periods {expr {$count / double($window)}}]
}

# below: every gain under one, the crossover lies under the lowest tone;
# above: every gain one or more; found otherwise
proc bufloop::bracket {points} {
    if {[llength $points] == 0} {
        fail "no points"
    }
    set points [lsort -real -index 1 [lmap p $points {list $p [dict get $p freq]}]]
    set gains [lmap p $points {dict get [lindex $p 0] gain}]
    if {[lindex $gains 0] < 1.0} {
        return below
    }
    foreach gain $gains {
        if {$gain < 1.0} {
            return found
        }
    }
    return above
}

# ---------------------------------------------------------------- arithmetic

proc bufloop::read_trace {path} {
    variable columns
    if {[catch {release::read_trace $path $columns} trace]} {
        fail $trace
    }
    return $trace
}

# value at time t, with i the sample at or before t
proc bufloop::sample_at {times values i t} {
    if {$i + 1 >= [llength $times]} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# complex amplitude {re im} of the component at freq over [start, stop], so
# that a cos(w t + p) gives a cos p, a sin p. The window must hold two or
# more whole periods. A Hann window is applied, because the LO ripple on the
# averager output is ten times the injected signal and a plain window leaks
# a few percent of it into the result.
proc bufloop::fourier {times values freq start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        fail "the window [format %.3g $start] to [format %.3g $stop] s is not inside the trace"
    }
    set w [expr {2.0 * acos(-1.0) * $freq}]
    set span [expr {$stop - $start}]
    set ts {}
    set vs {}
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t <= $start} {
            set first $i
            continue
        }
        if {[llength $ts] == 0} {
            lappend ts $start
            lappend vs [sample_at $times $values $first $start]
        }
        if {$t >= $stop} {
            lappend ts $stop
            lappend vs [sample_at $times $values [expr {$i - 1}] $stop]
            break
        }
        lappend ts $t
        lappend vs [lindex $values $i]
    }

    set re 0.0
    set im 0.0
    set ta [lindex $ts 0]
    set ga 0.0
    set ha 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set tb [lindex $ts $k]
        set weight [expr {1.0 - cos(2.0 * acos(-1.0) * ($tb - $start) / $span)}]
        set x [expr {[lindex $vs $k] * $weight}]
        set gb [expr {$x * cos($w * $tb)}]
        set hb [expr {-$x * sin($w * $tb)}]
        set re [expr {$re + ($tb - $ta) * ($ga + $gb) / 2.0}]
        set im [expr {$im + ($tb - $ta) * ($ha + $hb) / 2.0}]
        set ta $tb
        set ga $gb
        set ha $hb
    }
    return [list [expr {$re * 2.0 / $span}] [expr {$im * 2.0 / $span}]]
}

# loop gain at one frequency from a trace of va (return) and vb (drive),
# with the window a whole number of periods that ends at the trace's end
proc bufloop::point {trace freq periods} {
    variable injection
    variable tolerance
    if {$periods < 2} {
        fail "the window needs two or more periods, not $periods"
    }
    set times [dict get $trace time]
    set stop [lindex $times end]
    set start [expr {$stop - $periods / double($freq)}]
    lassign [fourier $times [dict get $trace va] $freq $start $stop] ar ai
    lassign [fourier $times [dict get $trace vb] $freq $start $stop] br bi

    # the probe's own amplitude checks the window and the frequency
    set probe [expr {hypot($br - $ar, $bi - $ai)}]
    if {abs($probe - $injection) > $tolerance * $injection} {
        fail "at [format %.4g [expr {$freq * 1e-6}]] MHz the probe reads [format %.4g [expr {$probe * 1e3}]] mV, [format %.4g [expr {$injection * 1e3}]] mV was injected"
    }
    set drive [expr {$br * $br + $bi * $bi}]
    if {$drive == 0} {
        fail "no drive at [format %.4g [expr {$freq * 1e-6}]] MHz"
    }

    # T = -A / B
    set re [expr {-($ar * $br + $ai * $bi) / $drive}]
    set im [expr {-($ai * $br - $ar * $bi) / $drive}]
    set phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
    if {$phase > 0} {
        set phase [expr {$phase - 360.0}]
    }
    return [dict create freq $freq gain [expr {hypot($re, $im)}] phase $phase]
}

# crossover and phase margin from points, the first fall of the gain
# through one in frequency order
proc bufloop::margin {points} {
    set points [lsort -real -index 1 [lmap p $points {list $p [dict get $p freq]}]]
    set points [lmap p $points {lindex $p 0}]
    if {[llength $points] < 2} {
        fail "two or more frequencies are needed"
    }

    # phases kept within 180 degrees of the point before
    set previous [dict get [lindex $points 0] phase]
    set unwrapped {}
    foreach p $points {
        set phase [dict get $p phase]
        while {$phase - $previous > 180.0} {
            set phase [expr {$phase - 360.0}]
        }
        while {$phase - $previous < -180.0} {
            set phase [expr {$phase + 360.0}]
        }
        lappend unwrapped [dict replace $p phase $phase]
        set previous $phase
    }

    for {set k 0} {$k + 1 < [llength $unwrapped]} {incr k} {
        set a [lindex $unwrapped $k]
        set b [lindex $unwrapped [expr {$k + 1}]]
        set ga [dict get $a gain]
        set gb [dict get $b gain]
        if {$ga >= 1.0 && $gb < 1.0} {
            set x [expr {log($ga) / (log($ga) - log($gb))}]
            set fa [dict get $a freq]
            set fb [dict get $b freq]
            set crossover [expr {exp(log($fa) + $x * (log($fb) - log($fa)))}]
            set phase [expr {[dict get $a phase] + $x * ([dict get $b phase] - [dict get $a phase])}]
            return [dict create crossover $crossover phase_margin [expr {180.0 + $phase}]]
        }
    }
    set low [lindex $unwrapped 0]
    set high [lindex $unwrapped end]
    fail [format "no crossover between %.4g and %.4g MHz, the loop gain goes from %.3g to %.3g" \
        [expr {[dict get $low freq] * 1e-6}] [expr {[dict get $high freq] * 1e-6}] \
        [dict get $low gain] [dict get $high gain]]
}

# ---------------------------------------------------------------- simulation

proc bufloop::simulate {deck log} {
    set status [catch {exec ngspice -b -o $log $deck 2>@1} output options]
    set text ""
    if {[file readable $log]} {
        set text [read [set f [open $log]]][close $f]
    }
    if {$status} {
        fail "ngspice failed on $deck: [string range $output 0 300]"
    }
    foreach pattern {{(?m)^\s*Error\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal}} {
        if {[regexp -- $pattern $text line]} {
            fail "ngspice reports '$line' in $log"
        }
    }
}

proc bufloop::main {argv} {
    variable runs
    variable settle
    if {[llength $argv] > 0} {
        set runs [list [list [lindex $argv 0] [lrange $argv 1 end]]]
    }
    set plans [lmap run $runs {tones {*}$run}]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            fail "$name is not set, so the bench runs only under signoff"
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder $::env(SIGNOFF_DIR)
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set text [read [set f [open $::env(SIGNOFF_NETLIST)]]][close $f]

    # one transient for each run, the second only for a crossover below the
    # first run's tones
    set points {}
    set table [open [file join $folder bufloop_points.txt] w]
    puts $table "run freq_mhz gain phase_deg"
    set number 0
    foreach run $runs frequencies $plans {
        incr number
        lassign $run window periods
        set tag loop_$number
        set cells [file join $folder cells_$tag.spice]
        set f [open $cells w]
        puts $f [probe_netlist $text [llength $frequencies]]
        close $f
        set stop [expr {$settle + $window}]
        set f [open [file join $folder $tag.sp] w]
        puts $f [deck $header $cells $root $frequencies [expr {$settle - 0.1e-9}] $stop $tag.txt]
        close $f
        set here [pwd]
        cd $folder
        set status [catch {simulate $tag.sp $tag.log} message]
        cd $here
        if {$status} {
            fail $message
        }
        set trace [read_trace [file join $folder $tag.txt]]
        foreach freq $frequencies count $periods {
            set p [point $trace $freq $count]
            lappend points $p
            puts $table [format "%d %.4g %.5g %.3f" $number [expr {$freq * 1e-6}] [dict get $p gain] [dict get $p phase]]
        }
        flush $table
        if {[bracket $points] ne "below"} {
            break
        }
    }
    close $table

    if {[bracket $points] eq "above"} {
        set top [lindex [lsort -real -index 1 [lmap p $points {list $p [dict get $p freq]}]] end 0]
        fail [format "the loop gain is %.3g at %.4g MHz, the highest tone, so the crossover lies above it" \
            [dict get $top gain] [expr {[dict get $top freq] * 1e-6}]]
    }
    set result [margin $points]
    puts "phase_margin_deg = [format %.2f [dict get $result phase_margin]]"
    puts "crossover_mhz = [format %.3f [expr {[dict get $result crossover] * 1e-6}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bufloop::main $argv} message]} {
        puts stderr "bufloop: $message"
        exit 1
    }
}
