# ---------------------------------------------------------------------------
# plots.tcl -- datasheet curves from the plot runs
# ---------------------------------------------------------------------------
# tclsh plots/plots.tcl RUNS DOC NAME...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure wave.tcl]

lassign $argv runs doc
set names [lrange $argv 2 end]
set work  [file join $runs generator]

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Run folders of one bench under one --out folder
proc run_folders {out bench} {
    set folders [lsort [glob -nocomplain -type d [file join $::runs $out spec $bench *]]]
    if {[llength $folders] == 0} {
        error "no $bench run under [file join $::runs $out]"
    }
    return $folders
}

# Value of a .param line that signoff wrote into the run's deck
proc run_param {folder name} {
    set channel [open [file join $folder run.sp] r]
    set deck [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name=(\\S+)\$" $deck -> value]} {
        error "$folder/run.sp sets no $name"
    }
    return $value
}

# Figure printed by a deck bench's post script or by a command bench
proc run_figure {folder name} {
    set path [file join $folder post.log]
    if {![file exists $path]} {
        set path [file join $folder command.log]
    }
    set channel [open $path r]
    set log [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "$path prints no $name"
    }
    return $value
}

# Corner, pump core netlist and date of a run, for doc/plots.txt. A deck
# bench leaves run.sp and run.log, a command bench header.spice and
# command.log.
proc provenance {out folder} {
    if {[file exists [file join $folder run.sp]]} {
        lassign {run.sp run.log} deck log
    } else {
        lassign {header.spice command.log} deck log
    }
    set channel [open [file join $folder $deck] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* run at (.+)$} $text -> corner]} {
        if {![regexp -line {/corners/(\w+)\.spice$} $text -> process]
            || ![regexp -line {^\.param vdd=(\S+)$} $text -> vdd]
            || ![regexp -line {^\.temp (\S+)$} $text -> temp]} {
            error "$folder/$deck names no corner"
        }
        set corner "$process, $vdd V, $temp C"
    }
    if {[file exists [file join $::runs $out netlists pump_core.spice]]} {
        set core "extracted pump core"
    } elseif {[file exists [file join $::runs $out netlists pump_core.schematic.spice]]} {
        set core "schematic pump core"
    } else {
        error "[file join $::runs $out] holds no pump core netlist"
    }
    set logic "no control logic"
    set cells [file join $folder cells.spice]
    set whole [file join $folder whole.sp]
    if {[file exists $whole]} {
        set channel [open $whole r]
        append text [read $channel]
        close $channel
    }
    if {[regexp {d_cosim} $text]} {
        set logic "control logic in Icarus"
    } elseif {[file exists $cells]} {
        set channel [open $cells r]
        if {[regexp -line -nocase {^\.subckt ctrl } [read $channel]]} {
            set logic "control logic as kit cells"
        }
        close $channel
    }
    set date [clock format [file mtime [file join $folder $log]] -format %Y-%m-%d]
    dict create corner $corner core $core logic $logic date $date
}

# Provenance as one phrase; the control logic only matters to the whole circuit
proc describe {out folder {whole 1}} {
    set run [provenance $out $folder]
    set phrase "[dict get $run corner], [dict get $run core]"
    if {$whole} {
        append phrase ", [dict get $run logic]"
    }
    return "$phrase, run [dict get $run date]"
}

# Upper end of a current axis, leaving room above the largest value
proc axis_top {values step} {
    set top 0
    foreach value $values {
        set top [expr {max($top, $value)}]
    }
    expr {$step * ceil(1.1 * $top / $step)}
}

# One column of a record, time scaled to microseconds
proc trace {record name} {
    set values [wave::column $record $name]
    if {$name ne "time"} {
        return $values
    }
    set scaled {}
    foreach value $values {
        lappend scaled [expr {1e6 * $value}]
    }
    return $scaled
}

# ---------------------------------------------------------------------------
# Rawfile, deck and gnuplot settings
# ---------------------------------------------------------------------------

# Series {name scale values ...} on the union of their scales over the span
# that they share, each linear between its own samples
proc merge {series} {
    set scale {}
    set from -Inf
    set to Inf
    foreach {name xs ys} $series {
        lappend scale {*}$xs
        set from [expr {max($from, [lindex $xs 0])}]
        set to [expr {min($to, [lindex $xs end])}]
    }
    set shared {}
    foreach x [lsort -real -unique $scale] {
        if {$x >= $from && $x <= $to} {
            lappend shared $x
        }
    }
    set scale $shared
    set merged [list $scale]
    foreach {name xs ys} $series {
        set column {}
        set i 0
        set last [expr {[llength $xs] - 1}]
        foreach x $scale {
            while {$i < $last - 1 && [lindex $xs $i+1] <= $x} {
                incr i
            }
            set x0 [lindex $xs $i]
            set x1 [lindex $xs $i+1]
            set y0 [lindex $ys $i]
            set y1 [lindex $ys $i+1]
            if {$x <= $x0 || $x1 == $x0} {
                lappend column $y0
            } elseif {$x >= $x1} {
                lappend column $y1
            } else {
                lappend column [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
            }
        }
        lappend merged $column
    }
    return $merged
}

proc write_raw {path scale series} {
    set columns [merge $series]
    set names [list $scale]
    foreach {name xs ys} $series {
        lappend names $name
    }
    set channel [open $path w]
    puts $channel "Title: [file rootname [file tail $path]]"
    puts $channel "Date: [clock format [clock seconds]]"
    puts $channel "Plotname: Datasheet curve"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: [llength [lindex $columns 0]]"
    puts $channel "Variables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\tvoltage"
        incr index
    }
    puts $channel "Values:"
    set count [llength [lindex $columns 0]]
    for {set point 0} {$point < $count} {incr point} {
        set first 1
        foreach column $columns {
            if {$first} {
                puts $channel " $point\t[lindex $column $point]"
                set first 0
            } else {
                puts $channel "\t[lindex $column $point]"
            }
        }
    }
    close $channel
}

# ngspice writes `set terminal png` with no size, and gnuplot keeps the
# options of a terminal that was set before, so the size and the
# annotations come from a gnuplotrc found through XDG_CONFIG_HOME.
proc write_gnuplotrc {folder settings} {
    file mkdir [file join $folder gnuplot]
    set channel [open [file join $folder gnuplot gnuplotrc] w]
    puts $channel "set terminal png size 640,400"
    puts $channel "set terminal unknown"
    puts $channel $settings
    close $channel
}

proc render {name plot} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set series [dict get $plot series]

    write_raw [file join $folder $name.raw] [dict get $plot scale] $series
    write_gnuplotrc $folder [dict get $plot settings]

    set vectors {}
    foreach {vector xs ys} $series {
        lappend vectors $vector
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel "* $name -- datasheet curve from $name.raw"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "load $name.raw"
    puts $channel "set gnuplot_terminal=png/quit"
    puts $channel "set xbrushwidth=[expr {[dict exists $plot brush] ? [dict get $plot brush] : 2}]"
    puts $channel "gnuplot $name $vectors [dict get $plot options]\
        title '[dict get $plot title]'\
        xlabel '[dict get $plot xlabel]' ylabel '[dict get $plot ylabel]'"
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # The deck holds no circuit, so it ends with quit; ngspice then exits 0
    # even after a failed command, and its log is read for errors.
    set folder [file normalize $folder]
    set log [file join $folder ngspice.log]
    set ::env(XDG_CONFIG_HOME) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $log}]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp {(?i)error} $text] || ![file exists [file join $folder $name.png]]} {
        error "ngspice wrote no $name.png, see $log"
    }
    file copy -force [file join $folder $name.png] [file join $::doc $name.png]
}

# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

proc plot_startup {} {
    set folder [lindex [run_folders startup startup] 0]
    set record [wave::read [file join $folder startup.txt]]
    set times [trace $record time]
    dict create \
        source   "startup bench, records/records.toml, [describe startup $folder]" \
        title    "Start-up from a 10 us supply ramp, -1.0 V range, 20 uA, slow" \
        xlabel   "Time (us)" ylabel "Voltage (V)" scale time options "" \
        series   [list vbb $times [trace $record v(vbb)] vdd $times [trace $record v(vdd)]] \
        settings [join {
            "set key right center"
            "set arrow from graph 0, first -0.9 to graph 1, first -0.9 nohead lc rgb 'gray40'"
            "set label '-0.9 V, 10% from -1.0 V' at 16, -0.8"
        } \n]
}

proc plot_regulation {} {
    set folder [lindex [run_folders regulation regulation] 0]
    set record [wave::read [file join $folder regulation.txt]]

    # Load steps and the range change, as benches/regulation.sp drives them
    set settings "unset key"
    foreach time {44 52 64} {
        append settings "\nset arrow from $time, graph 0 to $time, graph 1 nohead lc rgb 'gray40'"
    }
    foreach {text x y align} {
        "range -0.5 V, load 1 uA" 1.5  -0.62 left
        "load 20 uA"              43.2 -0.70 right
        "range -1.0 V"            54   -0.75 left
        "load 1 uA"               64.8 -0.88 left
    } {
        append settings "\nset label '$text' at $x, $y $align"
    }
    dict create \
        source   "regulation bench, records/records.toml, [describe regulation $folder]" \
        title    "Regulation with load steps and a range change, typical" \
        xlabel   "Time (us)" ylabel "VBB (V)" scale time options "" brush 1 \
        series   [list vbb [trace $record time] [trace $record v(vbb)]] \
        settings $settings
}

proc plot_capacity {} {
    set series {}
    set corners {}
    set currents {}
    foreach corner {typical slow fast} {
        set out capacity_$corner
        set points {}
        foreach folder [run_folders $out capacity] {
            lappend points [list [run_param $folder vhold] [run_figure $folder iout_ua]]
        }
        set points [lsort -real -index 0 $points]
        set vbb {}
        set current {}
        foreach point $points {
            lappend vbb [lindex $point 0]
            lappend current [lindex $point 1]
        }
        lappend series $corner $vbb $current
        lappend currents {*}$current
        set run [provenance $out $folder]
        lappend corners "$corner ([dict get $run corner])"
    }
    dict create \
        source   "capacity bench, records/records.toml, vhold [join $vbb {, }] V,\
                  [join $corners {, }], [dict get $run core], run [dict get $run date]" \
        title    "Pump output current against a held VBB, clocked continuously" \
        xlabel   "VBB (V)" ylabel "Current into VBB (uA)" scale vbb \
        options  "ylimit 0 [axis_top $currents 20]" \
        series   $series \
        settings "set key top left title 'corner'\nset label 'limit 25 uA at -1.0 V, slow' at -1.0, 25 point pt 7 offset 1, -0.6"
}

proc plot_supply_load {} {
    set points {}
    foreach folder [glob -nocomplain -type d [file join $::runs supply_*]] {
        set out [file tail $folder]
        foreach run [run_folders $out supply] {
            lappend points [list [expr {1e6 * [run_param $run iload]}] [run_figure $run idd_ua] $out $run]
        }
    }
    if {[llength $points] < 2} {
        error "fewer than two supply runs under $::runs"
    }
    set points [lsort -real -index 0 $points]
    set load {}
    set current {}
    foreach point $points {
        lappend load [format %g [lindex $point 0]]
        lappend current [lindex $point 1]
    }
    lassign [lindex $points 0] -> -> out run
    dict create \
        source   "supply bench, records/records.toml, iload [join $load {, }] uA, [describe $out $run]" \
        title    "Supply current against load, -0.5 V range, typical" \
        xlabel   "Load current (uA)" ylabel "Supply current (uA)" scale load \
        options  "xlimit 0 [lindex $load end] ylimit 0 [axis_top $current 10]" \
        series   [list idd $load $current] \
        settings "unset key\nset label 'limit 9 uA at 1 uA' at 1, 9 point pt 7 offset 0.5, 2"
}

proc plot_model {} {
    set folder [lindex [run_folders model model] 0]
    set model [wave::read [file join $folder model_vbb.txt]]
    set spice [wave::read [file join $folder spice_vbb.txt]]
    set model_vbb [trace $model v(vbb)]
    set spice_vbb [trace $spice v(vbb)]

    set low Inf
    set high -Inf
    foreach value [concat $model_vbb $spice_vbb] {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }

    set settings "set key below\nset label 'flat lines: means over whole ripple cycles' at graph 0.02, graph 0.06"
    set means {}
    foreach {type figure} {1 level_model_v 2 level_spice_v} {
        set mean [run_figure $folder $figure]
        lappend means $mean
        append settings "\nset arrow from graph 0, first $mean to graph 1, first $mean nohead lt $type"
    }
    dict create \
        source   "model bench, signoff/tonwell.toml, [describe model $folder],\
                  mean VBB over whole cycles [join $means { V (model) and }] V (transistors),\
                  level_error_mv [run_figure $folder level_error_mv]" \
        title    "Real-number model against transistors, -1.0 V range, 20 uA, typical" \
        xlabel   "Time (us)" ylabel "VBB (V)" scale time brush 1 \
        options  "ylimit [expr {$low - 0.4 * ($high - $low)}] [expr {$high + 0.05 * ($high - $low)}]" \
        series   [list model [trace $model time] $model_vbb transistors [trace $spice time] $spice_vbb] \
        settings $settings
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

file mkdir $work
set lines {}
set failed 0
foreach name $names {
    if {[catch {
        set plot [plot_$name]
        render $name $plot
        lappend lines [format "%-18s %s" $name.png [dict get $plot source]]
    } message]} {
        puts stderr "plots: $name failed: $message"
        lappend lines [format "%-18s not made: %s" $name.png $message]
        incr failed
    } else {
        puts "plots: wrote [file join $doc $name.png]"
    }
}

# Source tree of the runs, as the Makefile noted it
set tree "source tree not noted"
set source [file join $runs source.txt]
if {[file readable $source]} {
    set input [open $source r]
    set noted [read $input]
    close $input
    if {[regexp -line {^commit (\S+)$} $noted -> commit]} {
        set tree "commit $commit"
        if {[regexp -line {^changed (.*\S)\s*$} $noted -> changed]} {
            append tree " with local changes to [join $changed {, }]"
        }
    }
}

set channel [open [file join $doc plots.txt] w]
puts $channel "Datasheet curves from the runs of `make plots` (plots/plots.tcl), $tree."
puts $channel ""
puts $channel [join $lines \n]
close $channel

exit [expr {$failed > 0}]
