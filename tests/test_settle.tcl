# ---------------------------------------------------------------------------
# test_settle.tcl -- settling time known answers
# ---------------------------------------------------------------------------

# Exponential approach to -1 V from 0, stimulus at 1 us, tau 2 us
#   Enters the 10% band when exp(-t/tau) = 0.1, 2 us * ln 10 after it.
set times {}
set decay {}
for {set k 0} {$k <= 4000} {incr k} {
    set t [expr {$k * 5e-9}]
    lappend times $t
    if {$t < 1e-6} {
        lappend decay 0.0
    } else {
        lappend decay [expr {-1.0 + exp(-($t - 1e-6) / 2e-6)}]
    }
}
check settle_exp {settle::time $times $decay -1.1 -0.9 1e-6} [expr {2e-6 * log(10)}] 2e-9

# Overshoot below the band and back: the last entry counts
set ring {}
foreach t $times {
    if {$t < 1e-6} {
        lappend ring 0.0
    } elseif {$t < 3e-6} {
        lappend ring [expr {-1.2 * ($t - 1e-6) / 2e-6}]
    } elseif {$t < 5e-6} {
        lappend ring [expr {-1.2 + 0.2 * ($t - 3e-6) / 2e-6}]
    } else {
        lappend ring -1.0
    }
}
check settle_ring {settle::time $times $ring -1.1 -0.9 1e-6} 3e-6 2e-9
check settle_fall_in {settle::time $times $ring -1.3 -0.9 0} [expr {1e-6 + 0.9 / 1.2 * 2e-6}] 2e-9

# Never settles, empty band, record before its stimulus
check_error settle_never {settle::time $times $decay -0.5 -0.4 1e-6} "*outside*"
check_error settle_band {settle::time $times $decay -0.9 -1.1 1e-6} "*empty band*"
check_error settle_late {settle::time $times $decay -1.1 -0.9 1e-3} "*before its stimulus*"
