# ---------------------------------------------------------------------------
# spice.tcl -- ctrl netlist with the kit's cell subcircuits
# ---------------------------------------------------------------------------
# tclsh flow/spice.tcl CDL KIT_SPICE OUTPUT

if {$argc != 3} {
    puts stderr "usage: tclsh flow/spice.tcl CDL KIT_SPICE OUTPUT"
    exit 1
}
lassign $argv cdl_path kit_path output_path

# Logical lines, continuations joined
proc read_cards {path} {
    set channel [open $path]
    set cards {}
    foreach line [split [read $channel] "\n"] {
        if {[string match "+*" $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $channel
    return $cards
}

# Names that ngspice reads plainly: bus brackets and Yosys's $ suffixes
proc plain {name} {
    string map {\\[ _ \\] _ [ _ ] _ $ _ \\ _} $name
}

# ---------------------------------------------------------------------------
# Kit subcircuits
# ---------------------------------------------------------------------------

set body [dict create]
set current ""
foreach card [read_cards $kit_path] {
    set words [regexp -inline -all {\S+} $card]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        set current [lindex $words 1]
        dict set body $current [list [join $words " "]]
    } elseif {$keyword eq ".ends"} {
        if {$current ne ""} {
            dict lappend body $current ".ends"
        }
        set current ""
    } elseif {$current ne "" && [llength $words] && ![string match "\\**" $card]} {
        dict lappend body $current [join $words " "]
    }
}

# ---------------------------------------------------------------------------
# Block from the CDL
# ---------------------------------------------------------------------------
# Instances of cells with no devices (well taps) are left out: their pins
# are joined to the supplies already, so they add nothing electrical.

set header ""
set instances {}
set used {}
set dropped 0
foreach card [read_cards $cdl_path] {
    set words [regexp -inline -all {\S+} $card]
    if {![llength $words] || [string match "\\**" $card]} {
        continue
    }
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {
            if {$header ne ""} {
                puts stderr "spice.tcl: more than one subcircuit in $cdl_path"
                exit 1
            }
            set header [join $words " "]
        }
        .ends {}
        x* {
            set master [lindex $words end]
            if {![dict exists $body $master]} {
                puts stderr "spice.tcl: no kit subcircuit for $master"
                exit 1
            }
            if {[llength [dict get $body $master]] <= 2} {
                incr dropped
                continue
            }
            lappend instances [join [lmap word $words {plain $word}] " "]
            if {$master ni $used} {
                lappend used $master
            }
        }
        default {
            puts stderr "spice.tcl: unexpected card in $cdl_path: $card"
            exit 1
        }
    }
}
if {$header eq "" || ![llength $instances]} {
    puts stderr "spice.tcl: no ctrl subcircuit in $cdl_path"
    exit 1
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

set channel [open $output_path w]
puts $channel "* ctrl -- control logic as sky130_fd_sc_hd transistors"
puts $channel "* Built from the routed flow's CDL and the kit's cell SPICE;"
puts $channel "* $dropped well-tap instances without devices are left out."
puts $channel ""
puts $channel $header
foreach instance $instances {
    puts $channel $instance
}
puts $channel ".ends ctrl"
foreach master [lsort $used] {
    puts $channel ""
    puts $channel [join [dict get $body $master] "\n"]
}
close $channel

set devices 0
foreach instance $instances {
    set master [lindex $instance end]
    incr devices [expr {[llength [dict get $body $master]] - 2}]
}
puts "spice.tcl: [llength $instances] cells, $devices devices, $dropped taps left out"
