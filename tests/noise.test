# ----------------------------------------------------------------------------
# noise.test                      Phase noise estimate measurement testbench
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory noise_scratch]
source [file join $root bench noise.tcl]

proc near {got want tolerance} {
    expr {abs($got - $want) <= $tolerance}
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# ---------------------------------------------------------------- formula

# 4e-22 / (4 (2e-12)^2 (2 pi 1e6)^2) = 6.3326e-13, or -121.98 dBc/Hz
test known-answer {a known noise current, tank and amplitude} -body {
    near [noise::phase_noise_dbc 4e-22 2e-12 1.0 1e6] -121.984 0.01
} -result 1

test twice-the-noise {twice the noise power is 3.01 dB more} -body {
    near [noise::phase_noise_dbc 8e-22 2e-12 1.0 1e6] -118.974 0.01
} -result 1

test twice-the-amplitude {twice the amplitude is 6.02 dB less} -body {
    near [noise::phase_noise_dbc 4e-22 2e-12 2.0 1e6] -128.005 0.01
} -result 1

test twice-the-offset {twice the offset is 6.02 dB less} -body {
    near [noise::phase_noise_dbc 4e-22 2e-12 1.0 2e6] -128.005 0.01
} -result 1

test zero-amplitude {a zero amplitude fails} -body {
    list [catch {noise::phase_noise_dbc 4e-22 2e-12 0 1e6} message] [regexp {amp} $message]
} -result {1 1}

test garbled-noise {a noise current that is not a number fails} -body {
    list [catch {noise::phase_noise_dbc nan 2e-12 1.0 1e6} message] [regexp {in2} $message]
} -result {1 1}

# dB/domega = 2 C at resonance: 2 pF gives 4e-12 S per rad/s
test capacitance {capacitance from two susceptance points} -body {
    set b1 [expr {-4e-12 * 2 * 3.14159265358979 * 10e6}]
    set b2 [expr {4e-12 * 2 * 3.14159265358979 * 10e6}]
    near [noise::tank_capacitance 2.43e9 $b1 2.45e9 $b2] 2e-12 1e-16
} -result 1

test capacitance-order {the frequencies in either order give the same capacitance} -body {
    set b1 [expr {-4e-12 * 2 * 3.14159265358979 * 10e6}]
    set b2 [expr {4e-12 * 2 * 3.14159265358979 * 10e6}]
    near [noise::tank_capacitance 2.45e9 $b2 2.43e9 $b1] 2e-12 1e-16
} -result 1

test capacitance-one-point {one frequency fails} -body {
    list [catch {noise::tank_capacitance 2.44e9 0 2.44e9 1e-3} message] [regexp {one frequency} $message]
} -result {1 1}

# ---------------------------------------------------------------- raw file

test raw-last-point {node voltages of the last point, without currents or inner nodes} -body {
    set voltages [noise::read_raw [file join $root tests cases noise_bias.txt]]
    list [lsort [dict keys $voltages]] [dict get $voltages v(xdut.tp)] [dict get $voltages v(xdut.xcore.ns)]
} -result {{v(xdut.tp) v(xdut.xcore.ns)} 1.2177 0.4965}

test raw-missing {a missing raw file fails} -body {
    list [catch {noise::read_raw [file join $scratch none.raw]} message] [regexp {cannot read} $message]
} -result {1 1}

test raw-cut {a raw file cut inside a point fails} -body {
    set text [read [set f [open [file join $root tests cases noise_bias.txt]]]][close $f]
    set path [write_file cut.raw [join [lrange [split $text \n] 0 end-3] \n]]
    list [catch {noise::read_raw $path} message] [regexp {whole number} $message]
} -result {1 1}

test raw-garbled {a value that is not a number fails} -body {
    set text [read [set f [open [file join $root tests cases noise_bias.txt]]]][close $f]
    set path [write_file garbled.raw [string map {0.4965 0.49x5} $text]]
    list [catch {noise::read_raw $path} message] [regexp {not a number} $message]
} -result {1 1}

# ---------------------------------------------------------------- logs

test log-figures {figures are read from their lines} -body {
    set path [write_file good.log "noise\namp_v = 0.97\nf0_hz = 2.45e9\n"]
    noise::read_figures $path {amp_v f0_hz}
} -result {amp_v 0.97 f0_hz 2.45e9}

test log-missing {a figure that was not printed fails} -body {
    set path [write_file missing.log "amp_v = 0.97\n"]
    list [catch {noise::read_figures $path {amp_v f0_hz}} message] [regexp {f0_hz} $message]
} -result {1 1}

test log-garbled {a figure that is not a number fails} -body {
    set path [write_file garbled.log "amp_v = 0.97\nf0_hz = \$&f0_hz\n"]
    list [catch {noise::read_figures $path {amp_v f0_hz}} message] [regexp {not a number} $message]
} -result {1 1}

# ---------------------------------------------------------------- bias point

test bias-running {a DC operating point at the settled tail passes} -body {
    noise::check_bias 0.4975 0.4965 "Note: Source stepping completed"
} -result {}

test bias-tail-off {an operating point with the tail off fails} -body {
    list [catch {noise::check_bias 1.585 0.447 "Note: Source stepping completed"} message] \
        [regexp {not the running one} $message]
} -result {1 1}

test bias-tail-off-other-order {the check does not depend on which figure is larger} -body {
    list [catch {noise::check_bias 0.447 1.585 ""} message] [regexp {not the running one} $message]
} -result {1 1}

test bias-transient-fallback {a transient operating point fails even at the right tail} -body {
    list [catch {noise::check_bias 0.4965 0.4965 "Warning: source stepping failed\nNote: Transient op started"} message] \
        [regexp {transient operating point} $message]
} -result {1 1}

# Logs of the small-signal deck at tt, settled without and with the stage
# resistors. The tail node of the settling transient was at 0.4472 V in both.
test bias-fallback-log {the log of a transient operating point is refused} -body {
    set path [file join $root tests cases noise_small_fallback.txt]
    set tail [dict get [noise::read_figures $path op_tail_v] op_tail_v]
    set text [read [set f [open $path]]][close $f]
    list [catch {noise::check_bias $tail 0.4472 $text} message] [regexp {transient operating point} $message]
} -result {1 1}

test bias-newton-log {the log of a Newton operating point at the settled tail passes} -body {
    set path [file join $root tests cases noise_small_newton.txt]
    set tail [dict get [noise::read_figures $path op_tail_v] op_tail_v]
    set text [read [set f [open $path]]][close $f]
    noise::check_bias $tail 0.4472 $text
} -result {}

# ---------------------------------------------------------------- settling aids

test aids-known {one resistor across the tank and one across each stage} -body {
    noise::settling_aids 20 1e3 {xbuf.xin xbuf.out1 ck}
} -result "Rdamp xdut.tp xdut.tn 20\nRstage1 xdut.xbuf.xin xdut.xbuf.out1 1e3\nRstage2 xdut.xbuf.out1 xdut.ck 1e3"

test aids-chain {the bench's chain runs through eight stages from the buffer input to the replica} -body {
    set lines [split [noise::settling_aids $noise::damping $noise::stage $noise::chain] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {9 {Rstage1 xdut.xbuf.xin xdut.xbuf.out1 1e3} {Rstage8 xdut.xbuf.ckd3 xdut.xbuf.rep 1e3}}

test aids-garbled {a resistance that is not a positive number fails} -body {
    list [catch {noise::settling_aids 20 1k {xbuf.xin xbuf.out1}} message] [regexp {positive number} $message] \
        [catch {noise::settling_aids 0 1e3 {xbuf.xin xbuf.out1}} message]
} -result {1 1 1}

test aids-short-chain {a chain of one node fails} -body {
    list [catch {noise::settling_aids 20 1e3 {xbuf.xin}} message] [regexp {two nodes} $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
