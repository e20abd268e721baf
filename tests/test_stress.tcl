# ---------------------------------------------------------------------------
# test_stress.tcl -- device stress known answers
# ---------------------------------------------------------------------------

# Netlist of two stages and a thick switch
set deck [case stress_deck.sp]
set devices [stress::devices [stress::cards $deck]]
set names {}
foreach device $devices {
    lappend names [lindex $device 0]
}
check stress_device_count {llength $devices} 5 0
check stress_device_order {lsearch $names xb.xmn} 3 0
check stress_thin_count {llength [lsearch -all -index 2 $devices thin]} 4 0
check stress_thick_count {llength [lsearch -all -index 2 $devices thick]} 1 0
check stress_ports {
    expr {[lindex [lsearch -inline -index 0 $devices xb.xmn] 3] eq {out mid kick 0}}
} 1 0
check stress_ground_port {
    expr {[lindex [lsearch -inline -index 0 $devices xa.xmn] 3] eq {mid in 0 0}}
} 1 0

# Inner nodes take the instance path, ports the outer node
set cards {
    {.subckt cell a vdd vss}
    {xp inner a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15}
    {.ends}
    {xtop n1 vdd 0 cell}
}
check stress_inner_node {
    expr {[lindex [stress::devices $cards] 0 3] eq {xtop.inner n1 vdd vdd}}
} 1 0

# Broken netlists
check_error stress_undefined {
    stress::devices {{x1 a b c missing_cell}}
} "*missing_cell is not defined*"
check_error stress_port_count {
    stress::devices {{.subckt cell a b} {.ends} {x1 a cell}}
} "*1 nodes for the 2 ports*"
check_error stress_unrated {
    stress::devices {{x1 d g s b sky130_fd_pr__nfet_20v0 w=1 l=1}}
} "*no rating class*"
check_error stress_terminals {
    stress::devices {{x1 d g s sky130_fd_pr__nfet_01v8 w=1 l=1}}
} "*3 terminals*"
check_error stress_open_subckt {
    stress::devices {{.subckt cell a} {x1 a a a a sky130_fd_pr__nfet_01v8}}
} "*no .ends*"
check_error stress_missing_file {
    stress::cards [case no_such_deck.sp]
} "*missing*"

# Pair maxima from ngspice
#   The deck's waveforms set every answer: 2.3 V on stage b, 4.5 V on the
#   switch, 1.8 V on stage a.
proc stress_run {deck pairs} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                    stress_test_[pid]]
    file mkdir $folder
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set control ".control\nrun\n[join [stress::control $pairs] \n]\n.endc\n.end"
    set text [string map [list ".end\n" "$control\n"] $text]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} log
    file delete -force $folder
    return $log
}

set pairs [stress::pair_list $devices]
set log [stress_run $deck $pairs]
if {[catch {stress::maxima $log $pairs} maxima]} {
    check_error stress_ngspice {error $maxima} "no error"
} else {
    set thin [stress::worst $pairs $maxima thin]
    set thick [stress::worst $pairs $maxima thick]
    check stress_thin_value {dict get $thin v} 2.3 1e-4
    check stress_thin_device {expr {[dict get $thin device] eq "xb.xmp"}} 1 0
    check stress_thin_pair {expr {[dict get $thin pair] eq "gd"}} 1 0
    check stress_thick_value {dict get $thick v} 4.5 1e-4
    check stress_stage_a {
        set highest 0
        foreach pair $pairs value $maxima {
            if {[string match xa.* [lindex $pair 0]]} {
                set highest [expr {max($highest, $value)}]
            }
        }
        set highest
    } 1.8 1e-4
    check stress_ds_only {
        lindex $maxima [lsearch -exact $pairs {xb.xmn thin ds out kick}]
    } 2.3 1e-4
}

# A node that ngspice does not know has no value
set wrong [linsert $pairs end {xb.xghost thin gs xb.nowhere 0}]
set log [stress_run $deck $wrong]
check_error stress_missing_node {stress::maxima $log $wrong} "*no value for gs of xb.xghost*"

# Worst pair, whichever pair carries it
proc one_device {position value} {
    set pairs {}
    set maxima {}
    foreach label {gs gd gb ds} {
        lappend pairs [list m1 thin $label a b]
        lappend maxima [expr {$label eq $position ? $value : 1.0}]
    }
    lappend pairs {m2 thick gs c d}
    lappend maxima 3.0
    list $pairs $maxima
}
foreach position {gs gd gb ds} {
    lassign [one_device $position 2.52] pairs maxima
    check stress_pair_$position {dict get [stress::worst $pairs $maxima thin] v} 2.52 0
    check_error stress_label_$position {
        error [dict get [stress::worst $pairs $maxima thin] pair]
    } $position
}

# Unequal values in both orders
set pairs {{m1 thin gd a b} {m2 thin ds c d} {m3 thick gs e f}}
check stress_order_first {dict get [stress::worst $pairs {2.3 2.1 4.0} thin] v} 2.3 0
check stress_order_second {dict get [stress::worst $pairs {2.1 2.3 4.0} thin] v} 2.3 0
check_error stress_order_device {
    error [dict get [stress::worst $pairs {2.1 2.3 4.0} thin] device]
} m2
check stress_class_apart {dict get [stress::worst $pairs {2.1 2.3 4.0} thick] v} 4.0 0

# Missing device, short or garbled values
check_error stress_no_thick {stress::worst {{m1 thin gs a b}} {1.0} thick} "*no thick-oxide device*"
check_error stress_short {stress::worst $pairs {2.1 2.3} thin} "*2 values for 3 pairs*"
check_error stress_garbled {
    stress::maxima "stress_0 = 1.0\nstress_1 = nan(x)\nstress_2 = 1.0" $pairs
} "*not a number*"
check_error stress_absent {
    stress::maxima "stress_0 = 1.0\nstress_2 = 1.0" $pairs
} "*no value for ds of m2*"
