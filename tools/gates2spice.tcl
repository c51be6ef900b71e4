#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gates2spice.tcl                    Gate-level Verilog to a SPICE subcircuit
# ----------------------------------------------------------------------------
# usage: tclsh tools/gates2spice.tcl NETLIST.v CELLS.spice OUT.spice

proc fail {message} {
    puts stderr "gates2spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- kit cells

# pin order of every .subckt in the kit's cell netlist
proc read_cells {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set pins [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set order {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend order $word
            }
            dict set pins [string tolower $name] $order
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt in $path"
    }
    return $pins
}

# ---------------------------------------------------------------- netlist

# Bits of a port bus are named as the macro's pins (tcount3), those of an
# inner bus with an underscore (count_3), and escaped names lose their marks.
proc net_name {word buses} {
    set word [string trim $word]
    if {[regexp {^[0-9]+'[bhdo]} $word]} {
        fail "constant $word left in the netlist"
    }
    set word [string trimleft $word "\\"]
    if {[regexp {^(.*)\[([0-9]+)\]$} $word -> base index]} {
        set base [string trim $base]
        if {[dict exists $buses $base]} {
            set word "$base$index"
        } else {
            set word "${base}_$index"
        }
    }
    return [regsub -all {[^A-Za-z0-9_]} $word _]
}

proc read_netlist {path} {
    set text [read_text $path]
    set text [regsub -all {/\*.*?\*/} $text ""]
    set text [regsub -all {//[^\n]*} $text ""]
    set text [regsub -all {\s+} $text " "]
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule} $text -> module header body]} {
        fail "no module in $path"
    }

    set order {}
    foreach port [split $header ,] {
        lappend order [string trim $port]
    }

    # port widths
    set buses [dict create]
    set widths [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {[regexp {^(input|output|inout)\s+(\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\S+)$} $statement -> direction range msb lsb name]} {
            if {$range ne ""} {
                dict set buses $name 1
                dict set widths $name [list $msb $lsb]
            } else {
                dict set widths $name {}
            }
        }
    }

    set ports {}
    foreach name $order {
        if {![dict exists $widths $name]} {
            fail "port $name has no direction"
        }
        set range [dict get $widths $name]
        if {$range eq ""} {
            lappend ports $name
            continue
        }
        lassign $range msb lsb
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set bit $msb} {1} {incr bit $step} {
            lappend ports "$name$bit"
            if {$bit == $lsb} break
        }
    }

    # instances and assignments
    set instances {}
    set aliases [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|inout|wire|reg)\s} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            set left [net_name $left $buses]
            set right [net_name $right $buses]
            set left_port [expr {$left in $ports}]
            set right_port [expr {$right in $ports}]
            if {$left_port && $right_port} {
                fail "assign joins the ports $left and $right, which needs a buffer"
            }
            if {$right_port} {
                dict set aliases $left $right
            } else {
                dict set aliases $right $left
            }
            continue
        }
        if {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
            set pins [dict create]
            foreach {whole pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
                dict set pins $pin [string trim $net]
            }
            lappend instances [list $cell $name $pins]
            continue
        }
        fail "cannot read the statement: $statement"
    }
    return [list $module $ports $buses $instances $aliases]
}

# ---------------------------------------------------------------- output

proc resolve {net aliases} {
    for {set depth 0} {$depth < 100 && [dict exists $aliases $net]} {incr depth} {
        set net [dict get $aliases $net]
    }
    return $net
}

proc write_subckt {path module ports buses instances aliases cells} {
    set power {VGND vss VNB vss VPB vdd VPWR vdd}
    set lines {}
    foreach instance $instances {
        lassign $instance cell name pins
        set key [string tolower $cell]
        if {![dict exists $cells $key]} {
            fail "cell $cell is not in the kit's cell netlist"
        }
        set instance_name [regsub -all {[^A-Za-z0-9_]} [string trimleft $name "\\"] _]
        set nodes {}
        foreach pin [dict get $cells $key] {
            if {[dict exists $power $pin]} {
                lappend nodes [dict get $power $pin]
            } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
                lappend nodes [resolve [net_name [dict get $pins $pin] $buses] $aliases]
            } else {
                lappend nodes "nc_${instance_name}_$pin"
            }
        }
        foreach pin [dict keys $pins] {
            if {[lsearch -exact [dict get $cells $key] $pin] < 0} {
                fail "pin $pin of $name is not a pin of $cell"
            }
        }
        lappend lines "X$instance_name [join $nodes " "] $cell"
    }

    set channel [open $path w]
    puts $channel "* [string repeat - 76]"
    puts $channel [format "* %-40s%36s" [file tail $path] "$module on kit cells"]
    puts $channel "* [string repeat - 76]"
    puts $channel ".subckt $module [join $ports " "] vdd vss"
    puts $channel ""
    foreach line [lsort -dictionary $lines] {
        puts $channel $line
    }
    puts $channel ""
    puts $channel ".ends"
    close $channel
    return [llength $lines]
}

# ---------------------------------------------------------------- main

if {[llength $argv] != 3} {
    fail "usage: tclsh gates2spice.tcl NETLIST.v CELLS.spice OUT.spice"
}
lassign $argv netlist_path cells_path out_path

set cells [read_cells $cells_path]
lassign [read_netlist $netlist_path] module ports buses instances aliases
if {[llength $instances] == 0} {
    fail "no cell instances in $netlist_path"
}
set count [write_subckt $out_path $module $ports $buses $instances $aliases $cells]
puts "gates2spice: $count cells in $module, ports [join $ports " "] vdd vss"
