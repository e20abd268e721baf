# ---------------------------------------------------------------------------
# test_junction.tcl -- worst forward bias known answers
# ---------------------------------------------------------------------------

# Two junctions, 0.2 V and 0.35 V forward at their peaks
set record [dict create \
    time     {0 1 2 3} \
    v(pw_a)  {0.0 0.1 0.2 0.0} \
    v(pump)  {0.0 0.0 0.0 0.0} \
    v(pump_b) {0.3 0.35 0.1 0.0} \
    v(nw_b)  {0.0 0.0 0.0 0.5}]

check junction_first {dict get [junction::worst $record {{v(pw_a) v(pump)} {v(pump_b) 0}} 0 3] mv} 350 1e-9
check junction_second {dict get [junction::worst $record {{v(pump_b) 0} {v(pw_a) v(pump)}} 0 3] mv} 350 1e-9
check junction_window {dict get [junction::worst $record {{v(pump_b) 0} {v(pw_a) v(pump)}} 2 3] mv} 200 1e-9
check junction_sign {dict get [junction::worst $record {{v(nw_b) v(pump_b)}} 0 2] mv} -100 1e-9
check junction_sign_swapped {dict get [junction::worst $record {{v(pump_b) v(nw_b)}} 0 2] mv} 350 1e-9
check junction_where {lindex [dict get [junction::worst $record {{v(pw_a) v(pump)} {v(pump_b) 0}} 0 3] at] 2} 1 0

check_error junction_none {junction::worst $record {} 0 3} "*no junctions*"
check_error junction_missing {junction::worst $record {{v(pwell_x) 0}} 0 3} "*no column*"
check_error junction_pair {junction::worst $record {{v(pw_a)}} 0 3} "*anode and a cathode*"
check_error junction_outside {junction::worst $record {{v(pw_a) 0}} 5 6} "*no samples*"
