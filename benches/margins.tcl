# Cell margins with the trimmed code

lappend auto_path [file join [pwd] tcl]
package require inuwel

# Count the rings at the test conditions and take every code that the sensor's phase and mismatch can give
set reachable [inuwel::reachable_codes rings]
set n_counts [dict get $reachable n_counts]
set p_counts [dict get $reachable p_counts]
set codes [dict get $reachable codes]

# Judge each code at both ends of the logic supply, the trimmed codes and the untrimmed ones for comparison
set typical_code $inuwel::calibration::typical_code
set fixed_code $inuwel::calibration::fixed_code
set judged [dict create]
foreach code [lsort -integer -unique [list {*}$codes $typical_code $fixed_code]] {
    set lowest [dict create rsnm_mv Inf write_trip_mv Inf]
    foreach vdd {0.95 1.05} {
        set margins [inuwel::cell_margins margins_code${code}_vdd[string map {. p} $vdd] $code -vdd $vdd]
        puts [format "code %d at VDD %.2f V: level %.1f mV, read SNM %.1f mV, write trip %.1f mV" \
            $code $vdd [dict get $margins level_mv] [dict get $margins rsnm_mv] [dict get $margins write_trip_mv]]
        foreach figure {rsnm_mv write_trip_mv} {
            dict set lowest $figure [expr {min([dict get $lowest $figure], [dict get $margins $figure])}]
        }
    }
    dict set judged $code $lowest
}

# Take the worst over the codes that either ring phase can give
set worst [dict create rsnm_mv Inf write_trip_mv Inf]
foreach code $codes {
    foreach figure {rsnm_mv write_trip_mv} {
        dict set worst $figure [expr {min([dict get $worst $figure], [dict get $judged $code $figure])}]
    }
}

# State the level error against the corner's target, at the typical code and at the trimmed codes
set target [dict get $inuwel::calibration::targets $::env(SIGNOFF_PROCESS)]
set errors [dict create]
inuwel::at_conditions nominal 25 1.0 1.2 {
    foreach code [lsort -integer -unique [list $typical_code {*}$codes]] {
        set level [dict get [inuwel::cell_margins nominal_code$code $code] level_mv]
        dict set errors $code [expr {$level - $target}]
        puts [format "code %d at 25 C, VDD 1.0 V, VSM 1.2 V: level %.1f mV, %.1f mV from the target %.1f mV" $code $level [dict get $errors $code] $target]
    }
}
set after 0.0
foreach code $codes {
    if {abs([dict get $errors $code]) > abs($after)} {
        set after [dict get $errors $code]
    }
}

# Print the figures
inuwel::report [dict create \
    level_error_before_mv [dict get $errors $typical_code] \
    level_error_after_mv $after \
    rsnm_mv [dict get $worst rsnm_mv] \
    write_trip_mv [dict get $worst write_trip_mv] \
    rsnm_fixed_mv [dict get $judged $fixed_code rsnm_mv] \
    write_trip_fixed_mv [dict get $judged $fixed_code write_trip_mv] \
    rsnm_typical_mv [dict get $judged $typical_code rsnm_mv] \
    write_trip_typical_mv [dict get $judged $typical_code write_trip_mv] \
    fixed_code $fixed_code \
    typical_code $typical_code \
    code [lindex $codes 0] \
    code_high [lindex $codes end] \
    count_n [lindex $n_counts 0] \
    count_p [lindex $p_counts 0] \
    count_vdd 1.0 \
    count_temp 25]
