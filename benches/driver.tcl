# ---------------------------------------------------------------------------
# driver.tcl -- set-up of the benches that run ngspice themselves
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] post.tcl]

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# Run folder from the environment, with ngspice's start-up file in it
#   names are the environment entries the bench reads beside SIGNOFF_DIR.
proc spice_folder {names} {
    foreach name [concat SIGNOFF_DIR $names] {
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
    return $run
}

# Copy a deck template into the run folder with the corner's models and
# cells after its title line and its @tokens@ filled in
proc deck {template name tokens} {
    global root run
    set channel [open [file join $root benches $template] r]
    set lines [split [read $channel] \n]
    close $channel
    set map [list {$ROOT} $root]
    dict for {token value} $tokens {
        lappend map @$token@ $value
    }
    set body [string map $map [join [lrange $lines 1 end] \n]]
    if {[regexp {@[a-z_]+@} $body token]} {
        error "$template: $token has no value"
    }
    set channel [open [file join $run $name.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
}

# ngspice on a deck of the run folder; its log is returned
proc run_deck {name} {
    global run
    if {[catch {exec sh -c "cd '$run' && exec ngspice -b $name.sp >$name.log 2>&1"} message]} {
        fail "ngspice on $name.sp failed ($message), see $name.log"
    }
    set channel [open [file join $run $name.log] r]
    set log [read $channel]
    close $channel
    return $log
}
