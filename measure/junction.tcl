# ---------------------------------------------------------------------------
# junction.tcl -- worst forward bias of listed junctions
# ---------------------------------------------------------------------------

namespace eval junction {}

# Largest V(anode) - V(cathode) over [from, to], in mV
#   Each pair is {anode cathode}, column names of the record; "0" is ground.
proc junction::worst {record pairs from to} {
    if {[llength $pairs] == 0} {
        error "no junctions listed"
    }
    set times [wave::column $record time]
    set zero [lrepeat [llength $times] 0.0]
    set worst -Inf
    set where {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "junction '$pair' is not an anode and a cathode"
        }
        lassign $pair anode cathode
        set va [expr {$anode eq "0" ? $zero : [wave::column $record $anode]}]
        set vc [expr {$cathode eq "0" ? $zero : [wave::column $record $cathode]}]
        foreach t $times a $va c $vc {
            if {$t < $from || $t > $to} {
                continue
            }
            set forward [expr {$a - $c}]
            if {$forward > $worst} {
                set worst $forward
                set where [list $anode $cathode $t]
            }
        }
    }
    if {$worst == -Inf} {
        error "no samples between $from and $to"
    }
    return [dict create mv [expr {1000.0 * $worst}] at $where]
}
