# ---------------------------------------------------------------------------
# stress.tcl -- worst oxide voltages of the simulated netlist
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script [lsort [glob [file join $root measure *.tcl]]] {
    source $script
}

proc fail {message} {
    puts stderr "stress.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set run $::env(SIGNOFF_DIR)
file mkdir $run

# ngspice reads its start-up file from the folder it runs in
set channel [open [file join $run .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

proc write_deck {lines save control} {
    global run
    set body [string map [list {$ROOT} $::root @save@ $save @control@ $control] \
                  [join [lrange $lines 1 end] \n]]
    set channel [open [file join $run stress.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
}

set channel [open [file join $root benches stress.sp] r]
set template [split [read $channel] \n]
close $channel

# Devices of the deck as written, the kit's models left out
write_deck $template "" ""
set skip [list [file normalize $::env(SIGNOFF_HEADER)]]
if {[catch {stress::devices [stress::cards [file join $run stress.sp] $skip]} devices]} {
    fail $devices
}
set pairs [stress::pair_list $devices]

set save {}
foreach node [stress::nodes $pairs] {
    lappend save "+ v($node)"
}
write_deck $template ".save v(vdd)\n[join $save \n]" [join [stress::control $pairs] \n]

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {[catch {exec sh -c "cd '$run' && exec ngspice -b stress.sp >stress.log 2>&1"} message]} {
    fail "ngspice on stress.sp failed ($message), see stress.log"
}
set channel [open [file join $run stress.log] r]
set log [read $channel]
close $channel
foreach line [split $log \n] {
    if {[regexp -nocase {timestep too small|aborted|simulation interrupted} $line]} {
        fail "ngspice: [string trim $line]"
    }
}

if {[catch {stress::maxima $log $pairs} maxima]} {
    fail $maxima
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

foreach class {thin thick} {
    if {[catch {stress::worst $pairs $maxima $class} worst]} {
        fail $worst
    }
    puts [format "note: %s oxide worst %s %s (%s) %.4f V" $class \
              [dict get $worst device] [dict get $worst pair] \
              [join [dict get $worst nodes] ", "] [dict get $worst v]]
    puts [format "%s_oxide_max_v = %.4f" $class [dict get $worst v]]
}
puts "note: [llength $devices] MOS devices, [llength $pairs] terminal pairs"

# Eight worst thin-oxide pairs, for the designer
set ranked {}
foreach pair $pairs value $maxima {
    if {[lindex $pair 1] eq "thin"} {
        lappend ranked [list $value {*}$pair]
    }
}
foreach entry [lrange [lsort -real -decreasing -index 0 $ranked] 0 7] {
    lassign $entry value name class label first second
    puts [format "note: thin %.4f V %s %s (%s, %s)" $value $name $label $first $second]
}
