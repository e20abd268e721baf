# ---------------------------------------------------------------------------
# stress.tcl -- worst terminal voltages of every MOS device
# ---------------------------------------------------------------------------

namespace eval stress {}

# Rating classes of the kit's MOS devices
set stress::classes {
    thin  {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$}
    thick {^sky130_fd_pr__[np]fet_g5v0d10v5$}
}

# Terminal pairs, by position in d g s b
set stress::pairs {gs {1 2} gd {1 0} gb {1 3} ds {0 2}}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Cards of a deck and the files it includes, lower case, one a line
#   The deck's first line is its title; included files have none.
#   Continuations are joined, comments and control blocks dropped. Files
#   whose normalized path is in skip (the kit's models) are not read.
proc stress::cards {path {skip {}} {title 1}} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set joined {}
    foreach line $lines {
        set line [string trimright $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "$path: continuation before the first card"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set cards {}
    set control 0
    foreach line [lrange $joined $title end] {
        regsub {;.*$} $line {} line
        regsub {\s\$\s.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".control"} {
            set control 1
            continue
        }
        if {$word eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        if {$word eq ".end"} {
            break
        }
        if {$word eq ".lib"} {
            continue
        }
        if {$word eq ".include" || $word eq ".inc"} {
            set name [string trim [string range $line [string length $word] end] " \"'"]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            if {[file normalize $name] in $skip} {
                continue
            }
            lappend cards {*}[stress::cards $name $skip 0]
            continue
        }
        lappend cards [string tolower $line]
    }
    return $cards
}

# Flattened MOS devices of a netlist
#   Returns a list of {name model class {d g s b}}, node names as ngspice
#   writes them (xtop.xsub.node). The kit's devices (sky130_fd_pr__*) are
#   leaves whether or not their subcircuits are read; a kit MOS model with
#   no rating class is an error, other kit devices carry no rating here.
proc stress::devices {cards} {
    set subckts [dict create]
    set top {}
    set globals {0}
    set current {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set subckts $current [dict create ports $ports body {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends outside a subcircuit"
                }
                set current {}
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            default {
                if {$current eq ""} {
                    lappend top $words
                } else {
                    dict with subckts $current {
                        lappend body $words
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }

    set devices {}
    stress::expand $subckts $top {} {} $globals devices {}
    return $devices
}

# Expand the cards of one level into devices
proc stress::expand {subckts body prefix map globals devicesName stack} {
    upvar 1 $devicesName devices
    foreach words $body {
        set name [lindex $words 0]
        set kind [string index $name 0]
        if {$kind ni {x m}} {
            continue
        }

        # Nodes and the subcircuit or model named after them
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0 || $word eq "params:"} {
                break
            }
            lappend nodes $word
        }
        if {$kind eq "m"} {
            set cell [lindex $nodes 4]
            set nodes [lrange $nodes 0 3]
        } else {
            set cell [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        }
        if {$cell eq ""} {
            error "$prefix$name names no subcircuit or model"
        }

        set outer {}
        foreach node $nodes {
            lappend outer [stress::node $node $prefix $map $globals]
        }

        if {[string match sky130_fd_pr__* $cell] || $kind eq "m"} {
            if {![regexp {^sky130_fd_pr__[a-z_]*fet_} $cell] && $kind ne "m"} {
                continue
            }
            set class {}
            foreach {label pattern} $::stress::classes {
                if {[regexp $pattern $cell]} {
                    set class $label
                }
            }
            if {$class eq ""} {
                error "$prefix$name: no rating class for $cell"
            }
            if {[llength $outer] != 4} {
                error "$prefix$name: [llength $outer] terminals, 4 expected"
            }
            lappend devices [list $prefix$name $cell $class $outer]
            continue
        }

        if {![dict exists $subckts $cell]} {
            error "$prefix$name: subcircuit $cell is not defined"
        }
        if {$cell in $stack} {
            error "$prefix$name: subcircuit $cell contains itself"
        }
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength $outer]} {
            error "$prefix$name: [llength $outer] nodes for the [llength $ports] ports of $cell"
        }
        set inner [dict create]
        foreach port $ports node $outer {
            dict set inner $port $node
        }
        stress::expand $subckts [dict get $subckts $cell body] "$prefix$name." \
            $inner $globals devices [linsert $stack end $cell]
    }
}

# Node name one level up: a port maps to its outer node, a global or
# ground stays, an inner node takes the instance path
proc stress::node {node prefix map globals} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in $globals || $node eq "gnd"} {
        return 0
    }
    return $prefix$node
}

# ---------------------------------------------------------------------------
# Pair maxima in ngspice
# ---------------------------------------------------------------------------

# Terminal pairs of every device: {device class pair nodeA nodeB}
proc stress::pair_list {devices} {
    set pairs {}
    foreach device $devices {
        lassign $device name cell class terminals
        foreach {label positions} $::stress::pairs {
            lassign $positions first second
            lappend pairs [list $name $class $label \
                               [lindex $terminals $first] [lindex $terminals $second]]
        }
    }
    return $pairs
}

# Nodes that the pair maxima read, ground left out
proc stress::nodes {pairs} {
    set nodes {}
    foreach pair $pairs {
        foreach node [lrange $pair 3 4] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    return [lsort [dict keys $nodes]]
}

# Control lines that print the largest magnitude of each pair over the
# whole run as stress_N = value, N its index in pairs
proc stress::control {pairs} {
    set lines {}
    set index 0
    foreach pair $pairs {
        lassign $pair name class label first second
        set terms {}
        foreach node [list $first $second] {
            lappend terms [expr {$node eq "0" ? "0" : "v($node)"}]
        }
        if {$first eq $second || $terms eq {0 0}} {
            set expression "0"
        } elseif {$first eq "0"} {
            set expression "vecmax(abs([lindex $terms 1]))"
        } elseif {$second eq "0"} {
            set expression "vecmax(abs([lindex $terms 0]))"
        } else {
            set expression "vecmax(abs([lindex $terms 0] - [lindex $terms 1]))"
        }
        lappend lines "let stress_$index = $expression" "print stress_$index"
        incr index
    }
    return $lines
}

# Pair maxima from the log of that run, a list in the order of pairs
#   A pair with no value (a node that ngspice did not find) or a garbled
#   value is an error.
proc stress::maxima {log pairs} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*stress_([0-9]+)\s*=\s*(\S+)\s*$} $line -> index value]} {
            if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
                error "stress_$index reads '$value', not a number"
            }
            dict set values $index $value
        }
    }
    set maxima {}
    set index 0
    foreach pair $pairs {
        if {![dict exists $values $index]} {
            lassign $pair name class label first second
            error "no value for $label of $name ($first, $second)"
        }
        lappend maxima [dict get $values $index]
        incr index
    }
    return $maxima
}

# Worst pair of one class: dict of v, device, pair and nodes
proc stress::worst {pairs maxima class} {
    if {[llength $pairs] != [llength $maxima]} {
        error "[llength $maxima] values for [llength $pairs] pairs"
    }
    set worst {}
    set highest -Inf
    foreach pair $pairs value $maxima {
        lassign $pair name kind label first second
        if {$kind ne $class} {
            continue
        }
        if {$value > $highest} {
            set highest $value
            set worst [dict create v $value device $name pair $label nodes [list $first $second]]
        }
    }
    if {$worst eq ""} {
        error "no $class-oxide device in the netlist"
    }
    return $worst
}
