# ----------------------------------------------------------------------------
# tune.tcl                          Band figures from the bank code sweep
# ----------------------------------------------------------------------------
# Reads the table written by tune.sp, a header line "code freq_hz" and one row
# for each of the 16 codes, in any order.

namespace eval tune {
    variable codes      16
    variable band_low   2.400e9
    variable band_high  2.4835e9
}

proc tune::fail {message} {
    return -code error -errorcode TUNE $message
}

# ---------------------------------------------------------------- reading

proc tune::read_table {path} {
    variable codes
    if {![file readable $path]} {
        fail "cannot read table '$path'"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {code freq_hz}} {
        fail "table '$path' starts with '[lindex $lines 0]', expected 'code freq_hz'"
    }

    set table [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "table '$path' line $line_number has [llength $fields] fields, expected 2 (a failed measure leaves one)"
        }
        lassign $fields code freq
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            fail "table '$path' line $line_number: '$code' is not a bank code"
        }
        if {![string is double -strict $freq] || !($freq > 0)} {
            fail "table '$path' line $line_number: '$freq' is not a frequency"
        }
        if {[dict exists $table $code]} {
            fail "table '$path' line $line_number: code $code appears twice"
        }
        dict set table $code $freq
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} {
            fail "table '$path' has no row for code $code"
        }
    }
    return $table
}

# ---------------------------------------------------------------- figures

proc tune::figures {table} {
    variable codes
    variable band_low
    variable band_high
    set centre [expr {($band_low + $band_high) / 2.0}]

    set best 0
    for {set code 1} {$code < $codes} {incr code} {
        if {abs([dict get $table $code] - $centre) < abs([dict get $table $best] - $centre)} {
            set best $code
        }
    }

    # a step against the trend of the bank counts as a reversal
    set step_max 0.0
    set reversals 0
    set in_band 0
    set trend [expr {[dict get $table [expr {$codes - 1}]] < [dict get $table 0] ? -1 : 1}]
    for {set code 0} {$code < $codes} {incr code} {
        set freq [dict get $table $code]
        if {$freq >= $band_low && $freq <= $band_high} {
            incr in_band
        }
        if {$code == 0} {
            continue
        }
        set step [expr {$freq - [dict get $table [expr {$code - 1}]]}]
        set step_max [expr {max($step_max, abs($step))}]
        if {$step * $trend <= 0} {
            incr reversals
        }
    }

    return [dict create \
        f_best_ghz     [expr {[dict get $table $best] * 1e-9}] \
        code_best      $best \
        step_max_mhz   [expr {$step_max * 1e-6}] \
        codes_in_band  $in_band \
        reversals      $reversals \
        f_low_ghz      [expr {min([dict get $table 0], [dict get $table [expr {$codes - 1}]]) * 1e-9}] \
        f_high_ghz     [expr {max([dict get $table 0], [dict get $table [expr {$codes - 1}]]) * 1e-9}]]
}

# ---------------------------------------------------------------- command

proc tune::main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: tclsh tune.tcl TABLE"
    }
    set result [figures [read_table [lindex $argv 0]]]
    puts "f_best_ghz = [format %.5f [dict get $result f_best_ghz]]"
    puts "code_best = [dict get $result code_best]"
    puts "step_max_mhz = [format %.3f [dict get $result step_max_mhz]]"
    puts "codes_in_band = [dict get $result codes_in_band]"
    puts "reversals = [dict get $result reversals]"
    puts "f_low_ghz = [format %.5f [dict get $result f_low_ghz]]"
    puts "f_high_ghz = [format %.5f [dict get $result f_high_ghz]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tune::main $argv} message]} {
        puts stderr "tune: $message"
        exit 1
    }
}
