# ---------------------------------------------------------------------------
# test_wave.tcl -- record reader known answers
# ---------------------------------------------------------------------------

# Good record
set record [wave::read [case record_good.txt]]
check wave_samples {llength [wave::column $record time]} 3 0
check wave_value {lindex [wave::column $record v(vbb)] 1} -0.4 1e-12
check wave_case {lindex [wave::column $record V(XTOP.DET)] 1} 1.8 1e-12

# Bad records
check_error wave_missing {wave::read [case no_such_record.txt]} "*missing*"
check_error wave_empty {wave::read [case record_empty.txt]} "*no time column*"
check_error wave_garbled {wave::read [case record_garbled.txt]} "*not a number*"
check_error wave_nan {wave::read [case record_nan.txt]} "*not a number*"
check_error wave_short_row {wave::read [case record_short_row.txt]} "*fields*"
check_error wave_no_time {wave::read [case record_no_time.txt]} "*no time column*"
check_error wave_backwards {wave::read [case record_backwards.txt]} "*backwards*"
check_error wave_no_column {wave::column $record v(vdd)} "*no column*"
