# ----------------------------------------------------------------------------
# noise.tcl                        Phase noise estimate at 1 MHz offset
# ----------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so this is an estimate. The noise
# current across the tank comes from .noise at the running bias point, the
# tank capacitance from the slope of its susceptance there, and the amplitude
# and frequency from a transient. With a sinusoidal impulse sensitivity
# (rms 1/sqrt 2) the phase noise is
#   L(df) = in^2 / (4 C^2 A^2 (2 pi df)^2)
# which is Leeson's form with Q = 2 pi f0 C Rp. Tail noise folded down from
# 2 f0 and flicker noise carried up by the pair are not in it.
#
# Newton finds no operating point for the whole macro with EN high, and the
# pseudo-transient one keeps oscillating, so the bias point is first settled
# in a transient with the tank damped and then handed to .noise as nodesets.
# A resistor across the tank at equal DC on both sides moves no bias.
#
# Without an LO the buffer's duty loop never settles in a transient. Its
# eight inverters and the integrator make a bang-bang loop that swings CK
# from rail to rail about every 130 ns at tt, and its only DC solution has
# every stage at its trip point, too far from any point of that cycle for
# Newton. The settling transient therefore also has 1 kohm across each
# stage, which lowers the loop gain until the loop settles near the trip
# points. The stage resistors and the damping resistor only shape the
# nodesets. The operating point of .ac and .noise is solved without them.

namespace eval noise {
    variable offset   1e6
    variable damping  20
    variable stage    1e3
    variable chain    {xbuf.xin xbuf.out1 xbuf.out2 xbuf.out3 ck
                       xbuf.ckd1 xbuf.ckd2 xbuf.ckd3 xbuf.rep}
    variable pi       3.14159265358979
    variable root     [file dirname [file dirname [file normalize [info script]]]]
}

proc noise::fail {message} {
    return -code error -errorcode NOISE $message
}

# ---------------------------------------------------------------- figures

proc noise::phase_noise_dbc {in2 c_tank amp offset} {
    variable pi
    foreach {name value} [list in2 $in2 c_tank $c_tank amp $amp offset $offset] {
        if {![string is double -strict $value] || !($value > 0)} {
            fail "$name must be a positive number, got '$value'"
        }
    }
    set omega [expr {2 * $pi * $offset}]
    return [expr {10 * log10($in2 / (4 * $c_tank**2 * $amp**2 * $omega**2))}]
}

# capacitance across the tank from two points of its susceptance
proc noise::tank_capacitance {f1 b1 f2 b2} {
    variable pi
    if {$f2 == $f1} {
        fail "susceptance taken at one frequency only"
    }
    return [expr {abs(($b2 - $b1) / (2 * $pi * ($f2 - $f1))) / 2}]
}

# "name = number" lines of a log, every name required
proc noise::read_figures {path names} {
    if {![file readable $path]} {
        fail "cannot read log '$path'"
    }
    set text [read [set f [open $path]]][close $f]
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            fail "log '$path' has no line '$name = number'"
        }
        if {![string is double -strict $value]} {
            fail "log '$path': $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# ---------------------------------------------------------------- bias point

# node voltages at the last point of an ASCII raw file
proc noise::read_raw {path} {
    if {![file readable $path]} {
        fail "cannot read raw file '$path'"
    }
    set lines [split [read [set f [open $path]]][close $f] \n]

    set count ""
    set start [lsearch -exact $lines "Variables:"]
    foreach line [lrange $lines 0 $start] {
        regexp {^No\. Variables:\s*(\d+)} $line -> count
    }
    if {$count eq "" || $start < 0} {
        fail "raw file '$path' has no variable list"
    }
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + $count}]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "raw file '$path': bad variable line '$line'"
        }
        lappend names [lindex $fields 1]
    }

    set values_at [lsearch -exact $lines "Values:"]
    if {$values_at < 0} {
        fail "raw file '$path' has no values"
    }
    set tokens [regexp -all -inline {\S+} [join [lrange $lines [expr {$values_at + 1}] end] " "]]
    set width [expr {$count + 1}]
    if {[llength $tokens] == 0 || [llength $tokens] % $width != 0} {
        fail "raw file '$path' holds [llength $tokens] values, not a whole number of points of $count"
    }
    set last [lrange $tokens end-[expr {$count - 1}] end]

    set voltages [dict create]
    foreach name $names value $last {
        if {![string is double -strict $value]} {
            fail "raw file '$path': '$value' is not a number"
        }
        if {[string match v(* $name] && ![string match *#* $name]} {
            dict set voltages $name $value
        }
    }
    return $voltages
}

proc noise::write_nodesets {voltages path} {
    set f [open $path w]
    puts $f "* bias point settled with the tank damped, written by noise.tcl"
    dict for {name value} $voltages {
        puts $f ".nodeset $name=$value"
    }
    close $f
}

# The operating point must be the one the damped transient settled at. Where
# Newton fails, ngspice falls back to a transient operating point without a
# word in the figures, and it can land with the tail off.
proc noise::check_bias {op_tail settled_tail log_text} {
    if {[string first "Transient op started" $log_text] >= 0} {
        fail "ngspice fell back to a transient operating point"
    }
    if {abs($op_tail - $settled_tail) > 0.05} {
        fail "the operating point is not the running one, tail node at $op_tail V against $settled_tail V in the transient"
    }
}

# ---------------------------------------------------------------- decks

# resistors of the settling transient, across the tank and each loop stage
proc noise::settling_aids {damping stage chain} {
    foreach value [list $damping $stage] {
        if {![string is double -strict $value] || !($value > 0)} {
            fail "an aid resistance must be a positive number, got '$value'"
        }
    }
    if {[llength $chain] < 2} {
        fail "the loop chain needs two nodes at least, got '$chain'"
    }
    set lines [list "Rdamp xdut.tp xdut.tn $damping"]
    foreach from [lrange $chain 0 end-1] to [lrange $chain 1 end] {
        lappend lines "Rstage[llength $lines] xdut.$from xdut.$to $stage"
    }
    return [join $lines \n]
}

proc noise::deck {dir name title body} {
    global env
    variable root
    set f [open [file join $dir $name.sp] w]
    puts $f $title
    puts $f ".include $env(SIGNOFF_HEADER)"
    puts $f ".include $env(SIGNOFF_NETLIST)"
    puts $f ".include [file join $root bench noise.cir]"
    puts $f $body
    puts $f ".end"
    close $f
}

proc noise::simulate {dir name} {
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        fail "ngspice failed on $name.sp, see $log: $message"
    }
    return $log
}

proc noise::main {} {
    global env
    variable offset
    variable damping
    variable stage
    variable chain
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            fail "$name is not set; this bench runs under signoff"
        }
    }
    set dir $env(SIGNOFF_DIR)
    cd $dir

    # amplitude and frequency of the running oscillator
    deck $dir wake "noise bench: settled amplitude and frequency" {
.save v(xdut.tp) v(xdut.tn)
.control
tran 5p 36n
let vd = v(xdut.tp) - v(xdut.tn)
meas tran vd_max max vd from=30n to=36n
meas tran vd_min min vd from=30n to=36n
meas tran t_first when vd=0 rise=1  td=28n
meas tran t_last  when vd=0 rise=13 td=28n
let amp_v = (vd_max - vd_min) / 2
let f0_hz = 12 / (t_last - t_first)
echo "amp_v = $&amp_v"
echo "f0_hz = $&f0_hz"
.endc}
    set wake [read_figures [simulate $dir wake] {amp_v f0_hz}]
    set f0 [dict get $wake f0_hz]

    # bias point with the tank damped and the duty loop's gain lowered
    deck $dir bias "noise bench: bias point with the tank and duty loop damped" "
[settling_aids $damping $stage $chain]
.control
set filetype=ascii
tran 100p 30n 29.9n
write bias.raw
.endc"
    simulate $dir bias
    set settled [read_raw [file join $dir bias.raw]]
    write_nodesets $settled [file join $dir nodesets.inc]

    # susceptance and noise at the operating point, sparse solver for .noise;
    # 1 Tohm from every node to ground lets the operating points of .ac and
    # .noise converge as DC points, which they stopped doing when the
    # detector and comparator changed
    set f_low  [expr {$f0 * 0.995}]
    set f_high [expr {$f0 * 1.005}]
    deck $dir small "noise bench: susceptance and noise at the bias point" "
.include nodesets.inc
.options sparse rshunt=1e12
.control
op
let offset = v(xdut.tp) - v(xdut.tn)
let op_tail = v(xdut.xcore.ns)
echo \"dc_offset_v = \$&offset\"
echo \"op_tail_v = \$&op_tail\"
ac lin 3 $f_low $f_high
let y = -1 / (v(xdut.tp) - v(xdut.tn))
let b_low   = imag(y\[0\])
let b_high  = imag(y\[2\])
let g_mid   = real(y\[1\])
echo \"b_low_s = \$&b_low\"
echo \"b_high_s = \$&b_high\"
echo \"g_net_s = \$&g_mid\"
noise v(xdut.tp, xdut.tn) Iprobe lin 3 $f_low $f_high
setplot noise1
let in2 = inoise_spectrum\[1\]^2
echo \"in2_a2hz = \$&in2\"
.endc"
    set small_log [simulate $dir small]
    set small [read_figures $small_log {dc_offset_v op_tail_v b_low_s b_high_s g_net_s in2_a2hz}]
    check_bias [dict get $small op_tail_v] [dict get $settled v(xdut.xcore.ns)] \
        [read [set f [open $small_log]]][close $f]

    # a latched pair has no small-signal tank to speak of
    if {abs([dict get $small dc_offset_v]) > 1e-3} {
        fail "the bias point is latched, TP - TN = [dict get $small dc_offset_v] V"
    }

    set c_tank [tank_capacitance $f_low [dict get $small b_low_s] $f_high [dict get $small b_high_s]]
    set in2 [dict get $small in2_a2hz]
    set amp [dict get $wake amp_v]
    puts "pn_1mhz_dbc = [format %.2f [phase_noise_dbc $in2 $c_tank $amp $offset]]"
    puts "f0_ghz = [format %.5f [expr {$f0 * 1e-9}]]"
    puts "amp_v = [format %.4f $amp]"
    puts "c_tank_pf = [format %.4f [expr {$c_tank * 1e12}]]"
    puts "in_pa_rthz = [format %.3f [expr {sqrt($in2) * 1e12}]]"
    puts "g_net_ms = [format %.3f [expr {[dict get $small g_net_s] * 1e3}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
