# ---------------------------------------------------------------------------
# stress.tcl -- worst oxide voltages of the simulated netlist
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] driver.tcl]

set run [spice_folder {SIGNOFF_HEADER SIGNOFF_NETLIST}]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Devices of the deck as written, the kit's models left out
deck stress.sp stress {save "" control ""}
set skip [list [file normalize $::env(SIGNOFF_HEADER)]]
if {[catch {stress::devices [stress::cards [file join $run stress.sp] $skip]} devices]} {
    fail $devices
}
set pairs [stress::pair_list $devices]

set save {}
foreach node [stress::nodes $pairs] {
    lappend save "+ v($node)"
}
deck stress.sp stress [list save ".save v(vdd)\n[join $save \n]" \
                          control [join [stress::control $pairs] \n]]

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

set log [run_deck stress]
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
