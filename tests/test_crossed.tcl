# ---------------------------------------------------------------------------
# test_crossed.tcl -- crossed-corner summary known answers
# ---------------------------------------------------------------------------

source [file join $root crossed summary.tcl]

proc figure_of {result name} {
    dict get [dict get $result figures] $name
}

# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------

set text "switch_ohm = 976.567\nstatic_fall         =  -4.926985e-01\nlevel_0v5_v = -0.488421 \nbias_settle_us = 6.51\nbias_settle_us = 1.06\n"
check figures_value {dict get [crossed::figures $text] switch_ohm} 976.567 0
check figures_trailing {dict get [crossed::figures $text] level_0v5_v} -0.488421 0
check figures_measure_left_out {dict exists [crossed::figures $text] static_fall} 0 0
check figures_both_kept {llength [dict get [crossed::figures $text] bias_settle_us]} 2 0
check figures_order {lindex [dict get [crossed::figures $text] bias_settle_us] 1} 1.06 0
check_error figures_garbled {crossed::figures "divider_ua = 1.38.4\n"} "*not a number*"
check figures_failed {expr {[dict get [crossed::figures "delay_ns = failed\n"] delay_ns] eq "failed"}} 1 0

# ---------------------------------------------------------------------------
# Detector trips and delays
# ---------------------------------------------------------------------------
# -0.5 V range prints fall then rise, -1.0 V range rise then fall.

set result [crossed::run [case crossed] tt_rclow detector]
check detector_state {expr {[dict get $result state] eq "ran"}} 1 0
check detector_level {figure_of $result level_1v0_v} -0.995301 0
check detector_trip_fall {figure_of $result trip_fall_0v5_v} -0.4927 0
check detector_trip_rise {figure_of $result trip_rise_0v5_v} -0.4841 0
check detector_hysteresis {figure_of $result hysteresis_0v5_mv} 8.55 0.006
check detector_hysteresis_swapped {figure_of $result hysteresis_1v0_mv} 11.35 0.006
check detector_trip_swapped {figure_of $result trip_fall_1v0_v} -1.0010 0
check detector_delay {figure_of $result delay_rise_0v5_ns} 67.43 0
check detector_delay_range {figure_of $result delay_fall_1v0_ns} 88.49 0
check detector_no_notes {llength [dict get $result notes]} 0 0
check_error detector_delay_first {crossed::detector "select 0: delays 9 fall, 8 rise (ns)\n"} "*ahead of any level*"
check detector_one_trip {dict size [crossed::detector "static_fall         =  -0.49\nlevel_0v5_v = -0.49\n"]} 0 0
check detector_failed_trip {dict size [crossed::detector "static_fall         =  -0.49\nstatic_rise         =  -0.48\nstatic_rise = failed\nlevel_0v5_v = -0.49\n"]} 0 0

# ---------------------------------------------------------------------------
# Run states
# ---------------------------------------------------------------------------

set result [crossed::run [case crossed] tt_rclow bias]
check bias_notes {llength [dict get $result notes]} 1 0
check bias_values {lindex [figure_of $result bias_final_ua] 1} 0.0001 0
check bias_changed {expr {[dict get $result changed] eq "cells/bias.sch"}} 1 0
check clkgen_unfinished {crossed::broken [crossed::run [case crossed] tt_rclow clkgen]} 1 0
check capacity_failed {dict get [crossed::run [case crossed] tt_rclow capacity] exit} 1 0
check capacity_broken {crossed::broken [crossed::run [case crossed] tt_rclow capacity]} 1 0
check missing_run {crossed::broken [crossed::run [case crossed] tt_rchigh detector]} 1 0
check_error status_garbled {crossed::run [case crossed_garbled] tt_rclow detector} "*not a number*"
check_error log_garbled {crossed::run [case crossed_garbled] tt_rclow bias} "*not a number*"

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

set benches {detector bias clkgen capacity}
check table_broken {lindex [crossed::table [case crossed] tt_rclow $benches] 1} 2 0
check table_missing_corner {lindex [crossed::table [case crossed] {tt_rclow tt_rchigh} $benches] 1} 6 0
check table_hysteresis_row {
    regexp -line {^tt_rclow\s+detector\s+hysteresis_0v5_mv\s+8\.55$} [lindex [crossed::table [case crossed] tt_rclow $benches] 0]
} 1 0
check table_garbled {lindex [crossed::table [case crossed_garbled] tt_rclow {detector bias}] 1} 2 0
check_error table_no_folder {crossed::table [case crossed_absent] tt_rclow $benches} "*no run folder*"
