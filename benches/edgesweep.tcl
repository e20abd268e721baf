# ---------------------------------------------------------------------------
# edgesweep.tcl -- det edges across clock edges, whole half cycles
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] driver.tcl]

set run    [spice_folder {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}]
set supply $::env(SIGNOFF_VDD)

# ---------------------------------------------------------------------------
# Placements
# ---------------------------------------------------------------------------
# Offsets of the det ramp's midpoint from the clock source's edge midpoint,
# every 0.5 ns over +-3 ns and every 0.1 ns where the sampler decides. The
# sampler takes det 1.3 to 3 ns ahead of the clock edge over the corners,
# because the ramp is slow and the det input has its own Schmitt trigger.
# Each offset takes three clock periods and places four det edges: rising
# at a rising clock edge, falling at the next falling edge, rising at the
# falling edge a period later and falling at the rising edge after it.
# The rising edge between the first two pairs and the falling edge after
# the last see det low.

set coarse {}
for {set k -6} {$k <= 6} {incr k} {
    lappend coarse [format %.1f [expr {$k * 0.5}]]
}
set fine {}
for {set k -33} {$k <= -11} {incr k} {
    lappend fine [format %.1f [expr {$k * 0.1}]]
}
set offsets [lsort -real -unique [concat $coarse $fine]]
set fine_from -3.3
set fine_to   -1.1

set period 100.0
set lead   100.0
set block  [expr {3 * $period}]
set ramp   8.0

# Clock source edge midpoints: rising at 0.5 ns, falling at 50.5 ns
set placements {}
set points [list 0 0]
set level 0
set index 0
foreach offset $offsets {
    set base [expr {$lead + $index * $block + 0.5}]
    foreach {kind edge} [list RR $base FF [expr {$base + 50}] \
                             RF [expr {$base + 150}] FR [expr {$base + 200}]] {
        set middle [expr {$edge + $offset}]
        set to [expr {$level ? 0 : 1}]
        lappend points [format %.3fn [expr {$middle - $ramp / 2}]] [expr {$level * $supply}]
        lappend points [format %.3fn [expr {$middle + $ramp / 2}]] [expr {$to * $supply}]
        set level $to
        lappend placements [list $kind $offset [expr {$edge * 1e-9}]]
    }
    incr index
}
set stop [expr {$lead + $index * $block + $lead}]

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

deck edgesweep.sp edgesweep [list det $points stop ${stop}n step 0.2n]
run_deck edgesweep
if {[catch {wave::read [file join $run edgesweep.txt]} record]} {
    fail $record
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set clocks {}
foreach k {1 2 3 4 7 8} {
    lappend clocks v(clk$k)
}
set times [wave::column $record time]
set middle [expr {$supply / 2}]

# Decision of each placement: did a transfer (clk3 or clk4 rising) follow
# its clock edge within 15 ns
set transfers {}
foreach name {v(clk3) v(clk4)} {
    lappend transfers {*}[cycles::crossings $times [wave::column $record $name] $middle rise]
}
foreach kind {RR FF RF FR} {
    set sampled($kind) {}
}
foreach placement $placements {
    lassign $placement kind offset edge
    set hit 0
    foreach t $transfers {
        if {$t > $edge && $t < $edge + 15e-9} {
            set hit 1
        }
    }
    lappend sampled($kind) [list $offset $hit]
}

# Every kind must switch from sampled to not sampled exactly once, between
# two neighbouring fine offsets
foreach kind {RR FF RF FR} {
    set changes {}
    foreach previous [lrange $sampled($kind) 0 end-1] next [lrange $sampled($kind) 1 end] {
        if {[lindex $previous 1] != [lindex $next 1]} {
            lappend changes [list [lindex $previous 0] [lindex $next 0]]
        }
    }
    if {[llength $changes] != 1} {
        puts "note: $kind placements change their decision [llength $changes] times: $sampled($kind)"
        set decided($kind) {}
        continue
    }
    lassign [lindex $changes 0] before after
    puts [format "note: %s decides between %+.1f and %+.1f ns" $kind $before $after]
    set decided($kind) [list $before $after]
}

figure shortest_phase_ns %.2f {
    expr {1e9 * [phases::shortest $record $clocks $middle]}
}
figure reversed_half_cycles %d {
    foreach kind {RR FF RF FR} {
        if {$decided($kind) eq ""} {
            error "$kind placements do not decide once"
        }
        lassign $decided($kind) before after
        if {$before < $fine_from || $after > $fine_to} {
            error "$kind decides between $before and $after ns, outside the fine steps"
        }
    }
    set broken [expr {[phases::broken_halves $record v(clk4) v(clk2) $middle]
                      + [phases::broken_halves $record v(clk3) v(clk1) $middle]}]
    foreach name $clocks {
        incr broken [phases::runts $times [wave::column $record $name] \
                         [expr {0.3 * $supply}] [expr {0.7 * $supply}]]
    }
    set broken
}
puts "note: [llength $placements] placements"
