#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# spiral.tcl                           Circular spiral inductance and pi model
# ----------------------------------------------------------------------------
#
# Inductance from the current-sheet expression of Mohan, del Mar Hershenson,
# Boyd and Lee, "Simple accurate expressions for planar spiral inductances"
# (IEEE JSSC, 1999), in the form of Equations (1) to (3) of "Designs and
# Simulations of Millimetre Wave On-chip Single Turn Inductors for 0.13 um RF
# CMOS Process Technology", Section 3. Parasitics follow the single-pi model
# of "Monolithic Inductor Design in Si Technology", Inductor Modeling.

namespace eval spiral {

    # ------------------------------------------------------------------------
    # Constants
    # ------------------------------------------------------------------------

    # current-sheet coefficients, circular spiral
    variable c1              1.0
    variable c2              2.46
    variable c3              0.0
    variable c4              0.2

    # physical constants
    variable mu0             [expr {4e-7 * acos(-1)}]
    variable eps0            8.8541878128e-12
    variable eps_si          11.7

    # tank design point
    variable f_design        2.44e9
    variable q_design        7.0

    # met5 resistor, sky130A combined model library (nominal resistor
    # parameters and the sky130_fd_pr__res_generic_m5 model card)
    variable m5_model        sky130_fd_pr__res_generic_m5
    variable m5_sheet        0.0275
    variable m5_width_loss   0.09

    # met5 thickness and heights, sky130A Magic technology file (extract
    # section, layer heights): met5 sits 5.3711 um above the substrate
    # surface, and the via4 gap between met4 and met5 is 0.505 um
    variable m5_thick        1.26
    variable t_ox_sub        5.3711
    variable t_ox_m4         0.505

    # The kit gives no dielectric constant and no substrate figures, so the
    # values below are assumed typical ones (oxide stack taken as SiO2, a
    # 10 ohm cm substrate with 100 um of effective depth).
    variable eps_ox          3.9
    variable rho_sub         0.1
    variable sub_depth       100e-6
}

# ----------------------------------------------------------------------------
# Geometry and inductance
# ----------------------------------------------------------------------------

proc spiral::geometry {turns width spacing inner} {
    set outer [expr {$inner + $turns * $width + ($turns - 1) * $spacing}]
    set d_avg [expr {$outer + $inner}]
    set rho   [expr {($outer - $inner) / ($outer + $inner)}]

    # winding length along the centre of each circular turn
    set length 0.0
    for {set k 0} {$k < ceil($turns)} {incr k} {
        set share [expr {min(1.0, $turns - $k)}]
        set r_mid [expr {$inner + $width / 2.0 + $k * ($width + $spacing)}]
        set length [expr {$length + $share * 2 * acos(-1) * $r_mid}]
    }

    return [dict create outer $outer d_avg $d_avg rho $rho length $length]
}

proc spiral::inductance {turns d_avg_um rho} {
    variable c1
    variable c2
    variable c3
    variable c4
    variable mu0

    set d_avg [expr {$d_avg_um * 1e-6}]
    expr {$mu0 * $turns**2 * $d_avg * $c1 / 2.0
          * (log($c2 / $rho) + $c3 * $rho + $c4 * $rho**2)}
}

proc spiral::tank_inductance {freq cap} {
    expr {1.0 / ((2 * acos(-1) * $freq)**2 * $cap)}
}

# ----------------------------------------------------------------------------
# Pi model
# ----------------------------------------------------------------------------

proc spiral::pi_model {turns width inductance length} {
    variable mu0
    variable eps0
    variable eps_si
    variable f_design
    variable q_design
    variable m5_sheet
    variable m5_width_loss
    variable m5_thick
    variable t_ox_sub
    variable t_ox_m4
    variable eps_ox
    variable rho_sub
    variable sub_depth

    set omega [expr {2 * acos(-1) * $f_design}]
    set w     [expr {$width * 1e-6}]
    set l     [expr {$length * 1e-6}]
    set t     [expr {$m5_thick * 1e-6}]

    # series resistor for the design Q
    # ngspice ignores the model card's tref, so the resistor takes its sheet
    # value at TNOM (27 C) and L is sized for that.
    set rs_target [expr {$omega * $inductance / $q_design}]
    set rs_w      $width
    set rs_w_eff  [expr {$rs_w - $m5_width_loss}]
    set rs_l      [expr {round($rs_target * $rs_w_eff / $m5_sheet * 100) / 100.0}]
    set rs        [expr {$m5_sheet * $rs_l / $rs_w_eff}]
    set q         [expr {$omega * $inductance / $rs}]

    # skin-depth resistance
    # The lecture prints l in the exponent; the metal thickness t is meant.
    set sigma [expr {1.0 / ($m5_sheet * $t)}]
    set delta [expr {sqrt(2.0 / ($omega * $mu0 * $sigma))}]
    set rs_skin [expr {$l / ($w * $sigma * $delta * (1 - exp(-$t / $delta)))}]
    set q_skin  [expr {$omega * $inductance / $rs_skin}]

    # oxide and substrate
    # Each shunt branch carries half the winding area, so Cox is half the
    # lecture's total-area figure, like the halves already in R1 and C1.
    set c_ox_sub [expr {$eps_ox * $eps0 / ($t_ox_sub * 1e-6)}]
    set c_ox_m4  [expr {$eps_ox * $eps0 / ($t_ox_m4 * 1e-6)}]
    set g_sub    [expr {1.0 / ($rho_sub * $sub_depth)}]
    set c_sub    [expr {$eps_si * $eps0 / $sub_depth}]

    set cp  [expr {$turns * $w**2 * $c_ox_m4}]
    set cox [expr {$w * $l * $c_ox_sub / 2.0}]
    set r1  [expr {2.0 / ($w * $l * $g_sub)}]
    set c1  [expr {$w * $l * $c_sub / 2.0}]

    dict create rs $rs rs_w $rs_w rs_l $rs_l q $q \
        skin_depth $delta rs_skin $rs_skin q_skin $q_skin \
        cp $cp cox $cox r1 $r1 c1 $c1
}

# ----------------------------------------------------------------------------
# SPICE subcircuit
# ----------------------------------------------------------------------------

proc spiral::subckt {path command inductance model} {
    variable m5_model
    set rule "* [string repeat - 76]"
    set name [file tail $path]
    set title "Spiral pi model from inductor/spiral.tcl"

    set lines [list $rule \
        [format "* %-32s%42s" $name $title] \
        $rule \
        "* generated by: $command" \
        "" \
        ".subckt rantank_spiral p1 p2 sub" \
        "* dirs: p1=inout p2=inout sub=inout" \
        "" \
        "* series branch" \
        [format "Ls     p1   mid  %.6gn" [expr {$inductance * 1e9}]] \
        [format "Rs     mid  p2   %s W=%g L=%.2f m=1 \$ Q of %.2f at 2.44 GHz, tt, 27 C" \
             $m5_model [dict get $model rs_w] [dict get $model rs_l] [dict get $model q]] \
        "" \
        "* underpass overlap" \
        [format "Cp     p1   p2   %.4gf" [expr {[dict get $model cp] * 1e15}]] \
        "" \
        "* oxide and substrate, port 1" \
        [format "Cox1   p1   s1   %.4gf" [expr {[dict get $model cox] * 1e15}]] \
        [format "R1a    s1   sub  %.5g"  [dict get $model r1]] \
        [format "C1a    s1   sub  %.4gf" [expr {[dict get $model c1] * 1e15}]] \
        "" \
        "* oxide and substrate, port 2" \
        [format "Cox2   p2   s2   %.4gf" [expr {[dict get $model cox] * 1e15}]] \
        [format "R1b    s2   sub  %.5g"  [dict get $model r1]] \
        [format "C1b    s2   sub  %.4gf" [expr {[dict get $model c1] * 1e15}]] \
        "" \
        ".ends"]

    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc spiral::fail {message} {
    return -code error -errorcode SPIRAL $message
}

proc spiral::positive {option value} {
    if {![string is double -strict $value]
        || [catch {expr {$value > 0 && $value < Inf}} ok] || !$ok} {
        fail "$option must be a positive number, got '$value'"
    }
    return [expr {double($value)}]
}

proc spiral::not_negative {option value} {
    if {![string is double -strict $value]
        || [catch {expr {$value >= 0 && $value < Inf}} ok] || !$ok} {
        fail "$option must be zero or a positive number, got '$value'"
    }
    return [expr {double($value)}]
}

proc spiral::parse {argv} {
    set known {-turns -width -spacing -inner -out -tank-freq -tank-cap}
    set options [dict create]

    if {[llength $argv] == 0} {
        fail "no arguments, expected -turns -width -spacing -inner \[-out\] or -tank-freq -tank-cap"
    }
    foreach {option value} $argv {
        if {$option ni $known} {
            fail "unknown option '$option'"
        }
        if {[dict exists $options $option]} {
            fail "$option given twice"
        }
        dict set options $option $value
    }
    if {[llength $argv] % 2} {
        fail "missing value for [lindex $argv end]"
    }

    set tank  {-tank-freq -tank-cap}
    set coil  {-turns -width -spacing -inner}
    set given [dict keys $options]
    set mode  coil
    foreach option $given {
        if {$option in $tank} {
            set mode tank
        }
    }
    set needed  [expr {$mode eq "tank" ? $tank : $coil}]
    set allowed [expr {$mode eq "tank" ? $tank : [concat $coil -out]}]

    foreach option $given {
        if {$option ni $allowed} {
            fail "$option cannot be combined with [join $needed { }]"
        }
    }
    foreach option $needed {
        if {![dict exists $options $option]} {
            fail "missing $option"
        }
        set check [expr {$option eq "-spacing" ? "not_negative" : "positive"}]
        dict set options $option [$check $option [dict get $options $option]]
    }
    if {[dict exists $options -turns] && [dict get $options -turns] < 1} {
        fail "-turns must be at least 1, got '[dict get $options -turns]'"
    }
    # turns that touch are one conductor
    if {[dict exists $options -spacing] && [dict get $options -spacing] == 0
        && [dict get $options -turns] > 1} {
        fail "-spacing 0 needs -turns 1, got [dict get $options -turns] turns"
    }
    if {[dict exists $options -out] && [string trim [dict get $options -out]] eq ""} {
        fail "-out needs a file name"
    }

    dict set options mode $mode
    return $options
}

proc spiral::report {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

proc spiral::main {argv} {
    set options [parse $argv]

    if {[dict get $options mode] eq "tank"} {
        set inductance [tank_inductance [dict get $options -tank-freq] [dict get $options -tank-cap]]
        report inductance_ph [expr {$inductance * 1e12}]
        report inductance_nh [expr {$inductance * 1e9}]
        return
    }

    set turns   [dict get $options -turns]
    set width   [dict get $options -width]
    set spacing [dict get $options -spacing]
    set inner   [dict get $options -inner]

    set shape [geometry $turns $width $spacing $inner]
    set inductance [inductance $turns [dict get $shape d_avg] [dict get $shape rho]]
    set model [pi_model $turns $width $inductance [dict get $shape length]]

    set text ""
    if {[dict exists $options -out]} {
        set command [concat tclsh inductor/spiral.tcl $argv]
        set text [subckt [dict get $options -out] $command $inductance $model]
    }

    report outer_radius_um [dict get $shape outer]
    report avg_diameter_um [dict get $shape d_avg]
    report fill_ratio      [dict get $shape rho]
    report length_um       [dict get $shape length] %.2f
    report inductance_ph   [expr {$inductance * 1e12}]
    report inductance_nh   [expr {$inductance * 1e9}]
    report rs_ohm          [dict get $model rs]
    report rs_w_um         [dict get $model rs_w] %.2f
    report rs_l_um         [dict get $model rs_l] %.2f
    report q_2g44          [dict get $model q] %.3f
    report skin_depth_um   [expr {[dict get $model skin_depth] * 1e6}] %.3f
    report rs_skin_ohm     [dict get $model rs_skin]
    report q_skin_2g44     [dict get $model q_skin] %.3f
    report cp_ff           [expr {[dict get $model cp] * 1e15}] %.3f
    report cox_ff          [expr {[dict get $model cox] * 1e15}] %.3f
    report r1_ohm          [dict get $model r1] %.1f
    report c1_ff           [expr {[dict get $model c1] * 1e15}] %.3f

    if {$text ne ""} {
        set channel [open [dict get $options -out] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {spiral::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "SPIRAL"} {
            puts stderr "spiral.tcl: $message"
        } else {
            puts stderr "spiral.tcl: [lindex [split $message \n] 0]"
        }
        exit 1
    }
}
