# ---------------------------------------------------------------------------
# model.tcl -- VBB model parameters, runs and agreement
# ---------------------------------------------------------------------------
# tclsh benches/model.tcl model | levelmodel | record NAME | params RUN_DIR

source [file join [file dirname [info script]] driver.tcl]

# Runs started in the background, ended by fail
set running {}

proc fail {message} {
    foreach channel $::running {
        catch {exec kill {*}[pid $channel]}
    }
    puts stderr "model.tcl: $message"
    exit 1
}

# Run a step; any error ends the bench with a non-zero status
proc step {name script} {
    if {[catch {uplevel 1 $script} result]} {
        fail "$name: $result"
    }
    return $result
}

proc say {name format value} {
    puts "$name = [format $format $value]"
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Start ngspice on a deck in the run folder; spice_wait ends it
proc spice_start {name} {
    global run running
    set channel [open "|sh -c {cd '$run' && exec ngspice -b $name.sp >$name.log 2>&1}" r]
    lappend running $channel
    return $channel
}

# Wait for a run; a non-zero exit or an error line in its log is an error
proc spice_wait {channel name} {
    global run running
    set running [lsearch -all -inline -not -exact $running $channel]
    if {[catch {close $channel} message]} {
        error "ngspice on $name.sp failed ($message), see $name.log"
    }
    set log [open [file join $run $name.log] r]
    set text [read $log]
    close $log
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|aborted} $line]} {
            error "ngspice on $name.sp: [string trim $line]"
        }
    }
    return [file join $run $name.log]
}

proc spice {name} {
    spice_wait [spice_start $name] $name
}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

proc compile_model {params image} {
    global root
    set sources [list [file join $root benches model_tb.sv] [file join $root model tonwell_vbb.sv]]
    if {[catch {exec iverilog -g2012 "-DTONWELL_PARAMS=\"$params\"" -o $image {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
}

# Run the model bench; returns the record it wrote
proc run_model {image out args} {
    set plusargs [list +out=$out]
    foreach {name value} $args {
        lappend plusargs +$name=$value
    }
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} message]
            || [regexp {ERROR|FATAL} $message]} {
        error "vvp: $message"
    }
    return [wave::read $out]
}

proc model_loop {record {from -Inf} {to Inf}} {
    model::loop [wave::column $record time] [wave::column $record v(vbb)] \
        [wave::column $record det] 0.5 $from $to
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

# Pump points; the labels name the figures
set pump_points {-0.2 0v2 -0.5 0v5 -0.8 0v8 -1.0 1v0 -1.15 1v15 -1.3 1v3}

# Groups of the parameter file, each row a name, a unit and a comment
set param_rows {
    Corner {
        VDD_NOMINAL        V  "supply of the pump curve"
        VREF_NOMINAL       V  "reference of the detector levels"
    }
    Pump {
        PUMP_POINTS        {} ""
        PUMP_PERIOD        s  "clock period of the pump curve"
        PUMP_VBB           V  "held VBB"
        PUMP_A             A  "current into VBB, pumping continuously"
        PACKET_DELAY       s  "clock edge to the centroid of its transfer"
    }
    Divider {
        DIVIDER_0V5_AT_0V5 A  "string current, -0.5 V range, VBB -0.5 V"
        DIVIDER_0V5_AT_1V0 A  "string current, -0.5 V range, VBB -1.0 V"
        DIVIDER_1V0_AT_0V5 A  "string current, -1.0 V range, VBB -0.5 V"
        DIVIDER_1V0_AT_1V0 A  "string current, -1.0 V range, VBB -1.0 V"
        GAIN_0V5           {} "tap per VBB, -0.5 V range"
        NULL_0V5           V  "VBB with the tap at 0 V, -0.5 V range"
        GAIN_1V0           {} "tap per VBB, -1.0 V range"
        NULL_1V0           V  "VBB with the tap at 0 V, -1.0 V range"
        TAU_DIVIDER        s  "tap settling after a range change"
        SETTLE_UP          {} "old tap share held, change to -1.0 V"
        SETTLE_DOWN        {} "old tap share held, change to -0.5 V"
    }
    Comparator {
        TRIP_FALL_0V5      V  "VBB where det falls, -0.5 V range"
        TRIP_RISE_0V5      V  "VBB where det rises, -0.5 V range"
        TRIP_FALL_1V0      V  "VBB where det falls, -1.0 V range"
        TRIP_RISE_1V0      V  "VBB where det rises, -1.0 V range"
        DELAY_FALL         s  "pump packet across the trip, half of it beyond"
        DELAY_RISE         s  "rated load ramp"
    }
}

# A real literal that SystemVerilog reads as real
proc real_literal {value} {
    set text [format %.6g $value]
    if {![regexp {[.eEn]} $text]} {
        append text .0
    }
    return $text
}

proc write_params {path source params} {
    global param_rows
    set rule "// [string repeat - 75]"
    set channel [open $path w]
    puts $channel "// Generated by benches/model.tcl from $source; do not edit"
    puts $channel $rule
    puts $channel "// [file tail $path] -- VBB model parameters, [dict get $params CORNER] corner"
    puts $channel $rule
    foreach {group rows} $param_rows {
        puts $channel "\n// $group"
        foreach {name unit comment} $rows {
            set value [dict get $params $name]
            if {$name eq "PUMP_POINTS"} {
                puts $channel "localparam int  [format %-18s $name] = $value;"
                continue
            }
            set suffix [expr {$unit eq {} ? {} : ", $unit"}]
            if {[llength $value] > 1} {
                # arrays carry their comment above, because they are long
                set items [join [lmap item $value {real_literal $item}] ", "]
                puts $channel "// $comment$suffix"
                puts $channel "real [format %-8s $name] \[0:[expr {[llength $value] - 1}]\] = '{$items};"
            } else {
                set line "localparam real [format %-18s $name] = [real_literal $value];"
                puts $channel "[format %-52s $line] // $comment$suffix"
            }
        }
    }
    close $channel
}

# Read a parameter file that write_params wrote
proc read_params {path} {
    if {![file readable $path]} {
        error "parameter file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach line [split $text \n] {
        if {[regexp {^localparam (?:real|int)\s+(\w+)\s*=\s*([^;]+);} $line -> name value]} {
            dict set params $name [string trim $value]
        } elseif {[regexp {^real\s+(\w+)\s*\[[^\]]*\]\s*=\s*'\{([^\}]*)\};} $line -> name value]} {
            dict set params $name [lmap item [split $value ,] {string trim $item}]
        }
    }
    global param_rows
    foreach {group rows} $param_rows {
        foreach {name unit comment} $rows {
            if {![dict exists $params $name]} {
                error "parameter file $path has no $name"
            }
        }
    }
    return $params
}

# ---------------------------------------------------------------------------
# Block decks
# ---------------------------------------------------------------------------

# Divider: tap line, string current and range settling
proc divider_params {} {
    set figures [model::read_figures [spice divider]]
    set p [dict create]
    foreach {select label} {0 0V5 1 1V0} {
        set line [model::tap_line \
                      -0.5 [model::figure $figures "tap $select 0.5"] \
                      -1.0 [model::figure $figures "tap $select 1.0"]]
        dict set p GAIN_$label [dict get $line gain]
        dict set p NULL_$label [dict get $line null]
        foreach {level name} {0.5 0V5 1.0 1V0} {
            dict set p DIVIDER_${label}_AT_$name \
                [expr {1e-6 * [model::figure $figures "divider $select $level"]}]
        }
    }

    # tap at -1.0 V settled in each range
    set low  [model::figure $figures "tap 0 1.0"]
    set high [model::figure $figures "tap 1 1.0"]
    set down_1 [expr {[model::figure $figures tap_down_1] - $low}]
    set down_5 [expr {[model::figure $figures tap_down_5] - $low}]
    set up_1   [expr {[model::figure $figures tap_up_1] - $high}]
    set tau [model::settle_tau 1e-6 $down_1 5e-6 $down_5]
    dict set p TAU_DIVIDER $tau
    dict set p SETTLE_DOWN [model::settle_share 1e-6 $down_1 $tau [expr {$high - $low}]]
    dict set p SETTLE_UP   [model::settle_share 1e-6 $up_1 $tau [expr {$low - $high}]]

    # start of the whole-circuit run, -1.0 V range at -1.0 V
    dict set p start_tap $high
    dict set p start_mid [model::figure $figures "mid 1 1.0"]
    return $p
}

# Comparator: static trips of both ranges and the two delays
proc detector_params {} {
    set figures [model::read_figures [spice detector]]
    set p [dict create]
    foreach {select label} {0 0V5 1 1V0} {
        dict set p TRIP_FALL_$label [model::figure $figures "trip_fall $select"]
        dict set p TRIP_RISE_$label [model::figure $figures "trip_rise $select"]
    }
    dict set p DELAY_FALL [expr {1e-9 * [model::figure $figures delay_fall_ns]}]
    dict set p DELAY_RISE [expr {1e-9 * [model::figure $figures delay_rise_ns]}]
    return $p
}

# Pump schedule: each point is held for 400 ns and averaged over its last
# three clock periods
set pump_first 400e-9
set pump_hold  400e-9
set pump_settle 100e-9

proc pump_schedule {} {
    global pump_points pump_first pump_hold pump_settle
    set pwl [list 0 [lindex $pump_points 0]]
    set windows {}
    set k 0
    foreach {level label} $pump_points {
        set start [expr {$pump_first + $k * $pump_hold}]
        if {$k > 0} {
            lappend pwl [format %.4g $start] $previous [format %.4g [expr {$start + 1e-9}]] $level
        }
        lappend windows [list [expr {$start + $pump_settle}] [expr {$start + $pump_hold}]]
        set previous $level
        incr k
    }
    set stop [expr {$pump_first + $k * $pump_hold}]
    lappend pwl [format %.4g $stop] $previous
    return [list $pwl $windows $stop]
}

# Pump curve, packet delay and restart from the pump deck's record
proc pump_params {windows} {
    global run pump_points
    set record [wave::read [file join $run model_pump.txt]]
    set times  [wave::column $record time]
    set current [wave::column $record i(vwell)]
    set supply $::env(SIGNOFF_VDD)
    set half [expr {$supply / 2.0}]

    set p [dict create PUMP_PERIOD 100e-9]
    set means [model::window_means $times $current $windows]
    dict set p PUMP_VBB [lmap {level label} $pump_points {set level}]
    dict set p PUMP_A [lmap mean $means {expr {-$mean}}]
    dict set p PUMP_POINTS [llength $means]

    set clock [wave::column $record v(clk)]
    set edges {}
    foreach edge [lsort -real [concat [cycles::crossings $times $clock $half rise] \
                                   [cycles::crossings $times $clock $half fall]]] {
        foreach window $windows {
            if {$edge >= [lindex $window 0] && $edge + 50e-9 <= [lindex $window 1]} {
                lappend edges $edge
            }
        }
    }
    dict set p PACKET_DELAY [model::packet_delay $times $current $edges 50e-9]

    # det ramp start, from its 10 and 90 % points
    set det [wave::column $record v(dets)]
    set low  [lindex [cycles::crossings $times $det [expr {0.1 * $supply}] rise] 0]
    set high [lindex [cycles::crossings $times $det [expr {0.9 * $supply}] rise] 0]
    if {$low eq "" || $high eq ""} {
        error "det never rises in the pump deck"
    }
    set start [expr {$low - ($high - $low) / 8.0}]
    dict set p restart [model::first_after $start \
        [cycles::crossings $times [wave::column $record v(clk3)] $half rise] \
        [cycles::crossings $times [wave::column $record v(clk4)] $half rise]]
    return $p
}

# Charge of one packet at -1.0 V, as a VBB step on 200 pF
proc packet_at_1v0 {params} {
    set index [lsearch -real [dict get $params PUMP_VBB] -1.0]
    if {$index < 0} {
        error "the pump curve has no point at -1.0 V"
    }
    set current [lindex [dict get $params PUMP_A] $index]
    return [expr {$current * [dict get $params PUMP_PERIOD] / 2.0 / 200e-12}]
}

proc corner_params {} {
    dict create CORNER $::env(SIGNOFF_CORNER) \
        VDD_NOMINAL $::env(SIGNOFF_VDD) VREF_NOMINAL $::env(SIGNOFF_VREF)
}

proc print_params {p} {
    global pump_points
    foreach {level label} $pump_points current [dict get $p PUMP_A] {
        say pump_ua_at_$label %.2f [expr {1e6 * $current}]
    }
    say packet_delay_ns %.2f [expr {1e9 * [dict get $p PACKET_DELAY]}]
    if {[dict exists $p restart]} {
        say restart_ns %.2f [expr {1e9 * [dict get $p restart]}]
    }
    foreach label {0v5 1v0} {
        set upper [string toupper $label]
        set fall [dict get $p TRIP_FALL_$upper]
        set rise [dict get $p TRIP_RISE_$upper]
        say trip_$label        %.4f [expr {($fall + $rise) / 2.0}]
        say hysteresis_${label}_mv %.2f [expr {1000.0 * ($rise - $fall)}]
    }
    say divider_ua_0v5 %.3f [expr {1e6 * [dict get $p DIVIDER_0V5_AT_0V5]}]
    say divider_ua_1v0 %.3f [expr {1e6 * [dict get $p DIVIDER_1V0_AT_1V0]}]
    say delay_fall_ns  %.1f [expr {1e9 * [dict get $p DELAY_FALL]}]
    say delay_rise_ns  %.1f [expr {1e9 * [dict get $p DELAY_RISE]}]
    say settle_tau_us  %.3f [expr {1e6 * [dict get $p TAU_DIVIDER]}]
    say settle_share_down %.3f [dict get $p SETTLE_DOWN]
    say settle_share_up   %.4f [dict get $p SETTLE_UP]
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Whole-circuit run: start, load and length
set whole_start -1.0
set whole_load  20e-6
set whole_stop  5e-6

proc bench_model {} {
    global run whole_start whole_load whole_stop
    set params [corner_params]

    step divider {
        deck model_divider.sp divider {}
        set params [dict merge $params [divider_params]]
    }

    # The whole-circuit run is the longest, so it runs beside the block decks.
    step whole {
        deck model_whole.sp whole [dict create start $whole_start iload $whole_load \
            tap [dict get $params start_tap] mid [dict get $params start_mid] stop $whole_stop]
        set whole [spice_start whole]
    }
    step pump {
        lassign [pump_schedule] pwl windows stop
        deck model_pump.sp pump [dict create well [join $pwl " "] stop [format %.4g $stop]]
        spice pump
        set params [dict merge $params [pump_params $windows]]
    }
    step detector {
        deck model_detector.sp detector [dict create packet [format %.5f [packet_at_1v0 $params]]]
        set params [dict merge $params [detector_params]]
    }
    step parameters {
        write_params [file join $run tonwell_params.svh] \
            "the model bench at corner $::env(SIGNOFF_CORNER)" $params
        set channel [open [file join $run model_params.txt] w]
        dict for {name value} $params {
            puts $channel [list $name $value]
        }
        close $channel
    }
    print_params $params

    step model {
        compile_model [file join $run tonwell_params.svh] [file join $run model.vvp]
        set model [model_loop [run_model [file join $run model.vvp] [file join $run model_vbb.txt] \
            start $whole_start iload $whole_load range 1 stop [expr {1e6 * $whole_stop}]]]
    }
    step transistors {
        spice_wait $whole whole
        set record [wave::read [file join $run spice_vbb.txt]]
        set spice [model::loop [wave::column $record time] [wave::column $record v(vbb)] \
            [wave::column $record v(xtop.det)] [expr {$::env(SIGNOFF_VDD) / 2.0}]]
    }

    set error [model::agreement $model $spice]
    say level_model_v   %.4f [dict get $model mean]
    say level_spice_v   %.4f [dict get $spice mean]
    say ripple_model_mv %.1f [expr {1000.0 * [dict get $model ripple]}]
    say ripple_spice_mv %.1f [expr {1000.0 * [dict get $spice ripple]}]
    say period_model_us %.3f [expr {1e6 * [dict get $model period]}]
    say period_spice_us %.3f [expr {1e6 * [dict get $spice period]}]
    say cycles_model    %d   [dict get $model cycles]
    say cycles_spice    %d   [dict get $spice cycles]
    say level_error_mv  %.2f [expr {1000.0 * [dict get $error mean]}]
    say ripple_error_mv %.2f [expr {1000.0 * [dict get $error ripple]}]
    say period_error_us %.3f [expr {1e6 * [dict get $error period]}]
}

# Detector decks of this corner with the typical pump; the level hardly
# depends on the pump, and this bench must stay short.
proc bench_levelmodel {} {
    global root run
    set params [read_params [file join $root model tonwell_typical.svh]]
    dict set params CORNER $::env(SIGNOFF_CORNER)
    dict set params VREF_NOMINAL $::env(SIGNOFF_VREF)

    step divider {
        deck model_divider.sp divider {}
        set params [dict merge $params [divider_params]]
    }
    step detector {
        deck model_detector.sp detector [dict create packet [format %.5f [packet_at_1v0 $params]]]
        set params [dict merge $params [detector_params]]
    }
    step parameters {
        write_params [file join $run tonwell_params.svh] \
            "the levelmodel bench at corner $::env(SIGNOFF_CORNER), pump from the typical file" $params
    }
    step model {
        set image [file join $run model.vvp]
        compile_model [file join $run tonwell_params.svh] $image
        set low [model_loop [run_model $image [file join $run model_0v5.txt] \
            start -0.5 iload 1e-6 range 0 stop 60 vdd $::env(SIGNOFF_VDD)]]
        set high [model_loop [run_model $image [file join $run model_1v0.txt] \
            start -1.0 iload 20e-6 range 1 stop 10 vdd $::env(SIGNOFF_VDD)]]
    }
    say level_0v5 %.4f [dict get $low mean]
    say level_1v0 %.4f [dict get $high mean]
    say cycles_0v5 %d [dict get $low cycles]
    say cycles_1v0 %d [dict get $high cycles]
}

# Regenerate the committed typical file from a typical run of the model bench
proc bench_params {folder} {
    global root
    set path [file join $folder model_params.txt]
    if {![file readable $path]} {
        fail "$path is missing; run the model bench at typical first"
    }
    set channel [open $path r]
    set params [dict create {*}[read $channel]]
    close $channel
    if {[dict get $params CORNER] ne "typical"} {
        fail "$path comes from corner [dict get $params CORNER], not typical"
    }
    write_params [file join $root model tonwell_typical.svh] \
        "the model bench at corner typical" $params
}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

proc record_header {name title conditions} {
    list "$title" \
        "Source: the real-number model (model/tonwell_vbb.sv with model/tonwell_typical.svh), not transistors." \
        "Command: make model-$name" \
        "Conditions: $conditions" ""
}

proc bench_record {name} {
    global root run
    set image [file join $run model.vvp]
    compile_model [file join $root model tonwell_typical.svh] $image
    set out [file join $run $name.txt]
    switch -- $name {
        startup {
            set record [run_model $image $out scenario startup range 1 iload 20e-6 stop 1200 sample 10]
            set times [wave::column $record time]
            set vbb [wave::column $record v(vbb)]
            set supply [wave::column $record vdd]
            set lines [record_header $name "Start-up record" \
                "vdd from 0 to 1.8 V and vref from 0 to 1.0 V in 1 ms, -1.0 V range, 20 uA, well from 0 V"]
            set pumping [lindex [cycles::crossings $times $supply 1.0 rise] 0]
            lappend lines [format "pump_start_us   = %.1f   (vdd reaches 1.0 V, where the model's pump starts)" [expr {1e6 * $pumping}]]
            lappend lines [format "vbb_settle_us   = %.1f   (from the ramp start, within 10%% of -1.0 V for good)" \
                [expr {1e6 * [settle::time $times $vbb -1.1 -0.9 0]}]]
            set level_at [lindex [cycles::crossings $times [wave::column $record vref] 0.9 rise] 0]
            lappend lines [format "vref_0v9_us     = %.1f   (the detector level follows vref, so VBB is in band after this)" \
                [expr {1e6 * $level_at}]]
            set level [model_loop $record 1.0e-3 1.2e-3]
            lappend lines [format "level_1v0_v     = %.4f (mean over whole cycles, 1.0 to 1.2 ms)" [dict get $level mean]]
            lappend lines [format "ripple_1v0_mv   = %.1f" [expr {1000.0 * [dict get $level ripple]}]]
        }
        clockloss {
            set record [run_model $image $out scenario clockloss range 1 iload 1e-6 stop 260 sample 10]
            set times [wave::column $record time]
            set vbb [wave::column $record v(vbb)]
            set lines [record_header $name "Clock-loss record" \
                "-1.0 V range, 1 uA, bench clock stopped from 40 to 140 us"]
            set before [model_loop $record 0 40e-6]
            lappend lines [format "level_before_v  = %.4f (mean over whole cycles before the loss)" [dict get $before mean]]
            set peak -Inf
            foreach t $times v $vbb {
                if {$t >= 40e-6 && $t <= 140e-6} {
                    set peak [expr {max($peak, $v)}]
                }
            }
            lappend lines [format "vbb_peak_v      = %.4f (highest VBB while the clock is lost)" $peak]
            set positive [lindex [cycles::crossings $times $vbb 0.0 rise] 0]
            if {$positive eq "" || $positive > 140e-6} {
                lappend lines "vbb_above_0v_us = none (VBB stays at or below ground)"
            } else {
                lappend lines [format "vbb_above_0v_us = %.1f (from the loss until VBB passes ground)" \
                    [expr {1e6 * ($positive - 40e-6)}]]
            }
            lappend lines [format "recover_us      = %.2f (from the clock's return, within 10%% of -1.0 V for good)" \
                [expr {1e6 * [settle::time $times $vbb -1.1 -0.9 140e-6]}]]
            set after [model_loop $record 160e-6 260e-6]
            lappend lines [format "level_after_v   = %.4f (mean over whole cycles, 160 to 260 us)" [dict get $after mean]]
        }
        loadsteps {
            set record [run_model $image $out scenario loadsteps start -0.5 iload 1e-6 stop 200 sample 5]
            set lines [record_header $name "Load-step record" \
                "1 uA for 40 us, 20 uA for 20 us and 1 uA for 40 us, -0.5 V range, then the same at -1.0 V (range change at 100 us)"]
            lappend lines "Means and ripple over the whole cycles of each window, first cycle left out:"
            foreach {from to range load} {0 40 0v5 1 40 60 0v5 20 60 100 0v5 1 100 140 1v0 1 140 160 1v0 20 160 200 1v0 1} {
                set window [model_loop $record [expr {$from * 1e-6}] [expr {$to * 1e-6}]]
                lappend lines [format "%3d to %3d us  range %s  %2d uA  level %.4f V  ripple %5.1f mV  %2d cycles" \
                    $from $to $range $load [dict get $window mean] \
                    [expr {1000.0 * [dict get $window ripple]}] [dict get $window cycles]]
            }
        }
        default {
            fail "no record $name"
        }
    }
    lappend lines "" "Data: [file join build model_records $name.txt] (time, VBB, det, range, load, vdd, vref, clock)"
    set channel [open [file join $root doc records model_$name.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

set mode [lindex $argv 0]
switch -- $mode {
    model - levelmodel {
        set run [spice_folder {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VREF}]
        bench_$mode
    }
    record {
        set run [file join $root build model_records]
        file mkdir $run [file join $root doc records]
        step record {bench_record [lindex $argv 1]}
    }
    params {
        bench_params [lindex $argv 1]
    }
    default {
        fail "usage: tclsh benches/model.tcl model | levelmodel | record NAME | params RUN_DIR"
    }
}
