# Cell margins with the trimmed code, nominal and in sigma of mismatch

lappend auto_path [file join [pwd] tcl]
package require inuwel

# Count the rings at the test conditions and take every code that the sensor's phase, mismatch and test tolerance
# can give in each mode
set reachable [inuwel::reachable_codes rings {base assist}]
set n_counts [dict get $reachable n_counts]
set p_counts [dict get $reachable p_counts]
set codes [dict get $reachable codes_base]
set assist_codes [dict get $reachable codes_assist]
set n_periods [dict get $reachable n_periods]
set p_periods [dict get $reachable p_periods]

# Take the held-equivalent depth of the assist mode at this corner and temperature, at both ends of the logic supply
# and of VSM
set temp [inuwel::number $::env(SIGNOFF_TEMP) temperature]
set vsm [inuwel::number $::env(SIGNOFF_VSM) VSM]
set high_vsm 1.26
set depths [dict create]
foreach vdd {0.95 1.05} {
    foreach supply [list $vsm $high_vsm] {
        dict set depths [list $vdd $supply] [inuwel::held_depth $::env(SIGNOFF_PROCESS) $temp $vdd $supply]
        puts [format "held-equivalent depth of the assist mode at VDD %.2f V, VSM %.2f V: %.1f mV (%s)" $vdd $supply [dict get $depths [list $vdd $supply]] $inuwel::assist_depth::source]
    }
}

# Margins of a point with the assist mode's depth added to its write trip
proc with_depth {margins depth} {
    dict replace $margins write_trip_mv [expr {[dict get $margins write_trip_mv] + $depth}]
}

# Judge each code at both ends of the logic supply, the trimmed codes and the untrimmed ones for comparison.
# Code 15 drives the word line from VSM alone, as a macro without underdrive does.
# Points are {code vdd vsm}, and the assist mode's points carry the depth in their write trip.
set typical_code $inuwel::calibration::typical_code
set fixed_code $inuwel::calibration::fixed_code
set assist_fixed_code [dict get $inuwel::calibration::assist fixed_code]
set plain_code 15
set judged [dict create]
set points [dict create]
set assist_points [dict create]
foreach code [lsort -integer -unique [list {*}$codes {*}$assist_codes $typical_code $fixed_code $assist_fixed_code $plain_code]] {
    set lowest [dict create rsnm_mv Inf write_trip_mv Inf]
    foreach vdd {0.95 1.05} {
        set margins [inuwel::cell_margins margins_code${code}_vdd[string map {. p} $vdd] $code -vdd $vdd]
        puts [format "code %d at VDD %.2f V: level %.1f mV, read SNM %.1f mV, write trip %.1f mV" \
            $code $vdd [dict get $margins level_mv] [dict get $margins rsnm_mv] [dict get $margins write_trip_mv]]
        dict set points [list $code $vdd $vsm] $margins
        dict set assist_points [list $code $vdd $vsm] [with_depth $margins [dict get $depths [list $vdd $vsm]]]
        foreach figure {rsnm_mv write_trip_mv} {
            dict set lowest $figure [expr {min([dict get $lowest $figure], [dict get $margins $figure])}]
        }
    }
    dict set judged $code $lowest
}

# Take the assist mode's write trips again at VSM 1.26 V, where its low codes are hardest to write, because their
# word line stays near VDD while the pull-up grows
set high_points [dict create]
set high_bare [dict create]
foreach code [lsort -integer -unique [list {*}$assist_codes $assist_fixed_code]] {
    foreach vdd {0.95 1.05} {
        set name margins_code${code}_vdd[string map {. p} $vdd]_vsm[string map {. p} $high_vsm]
        inuwel::at_conditions $name $temp $vdd $high_vsm {
            set margins [inuwel::cell_margins $name $code -vdd $vdd -low -0.3]
        }
        set depth [dict get $depths [list $vdd $high_vsm]]
        puts [format "code %d at VDD %.2f V, VSM %.2f V: level %.1f mV, write trip %.1f mV, with the depth %.1f mV" \
            $code $vdd $high_vsm [dict get $margins level_mv] [dict get $margins write_trip_mv] [expr {[dict get $margins write_trip_mv] + $depth}]]
        dict set high_bare [list $code $vdd $high_vsm] $margins
        dict set high_points [list $code $vdd $high_vsm] [with_depth $margins $depth]
    }
}

# Take the worst over the codes that either ring phase can give
set worst [dict create rsnm_mv Inf write_trip_mv Inf]
foreach code $codes {
    foreach figure {rsnm_mv write_trip_mv} {
        dict set worst $figure [expr {min([dict get $worst $figure], [dict get $judged $code $figure])}]
    }
}

# State the level error against the corner's target, at the typical code, at the trimmed codes and at the code of
# the rings' exact periods
set target [dict get $inuwel::calibration::targets $::env(SIGNOFF_PROCESS)]
set exact_code [inuwel::exact_code $n_periods $p_periods]
puts [format "the map gives code %d at the exact periods, n %.3f and p %.3f" $exact_code $n_periods $p_periods]
set errors [dict create]
set nominal_codes [lsort -integer -unique [list $typical_code $exact_code {*}$codes]]
inuwel::at_conditions nominal 25 1.0 1.2 {
    set nominal_levels [inuwel::code_levels nominal_levels $nominal_codes 1.0]
}
foreach code $nominal_codes volts $nominal_levels {
    set level [expr {1000.0 * $volts}]
    dict set errors $code [expr {$level - $target}]
    puts [format "code %d at 25 C, VDD 1.0 V, VSM 1.2 V: level %.1f mV, %.1f mV from the target %.1f mV" $code $level [dict get $errors $code] $target]
}
set after 0.0
foreach code $codes {
    if {abs([dict get $errors $code]) > abs($after)} {
        set after [dict get $errors $code]
    }
}

# Pick the points that set each k: the lowest nominal read SNM and write trip of each set of codes. In the assist
# mode the write trip carries the depth and is taken at both ends of VSM.
set sets [dict create trimmed $codes fixed [list $fixed_code] typical [list $typical_code] plain [list $plain_code] \
    assist $assist_codes assist_fixed [list $assist_fixed_code]]
set chosen [dict create]
dict for {name members} $sets {
    if {[string match assist* $name]} {
        dict set chosen $name read [dict get [inuwel::setting_points $assist_points $members] read]
        dict set chosen $name write [dict get [inuwel::setting_points [dict merge $assist_points $high_points] $members] write]
    } else {
        dict set chosen $name [inuwel::setting_points $points $members]
    }
}

set every_point [dict merge $points $high_bare]

# Draw each word-line level once at each VSM, because the draws see nothing of a point but its level and VSM
set levels [dict create]
set drawn [dict create]
dict for {name choice} $chosen {
    foreach kind {read write} {
        set point [dict get $choice $kind]
        set level [expr {[dict get $every_point $point level_mv] / 1000.0}]
        set key [list $kind [lindex $point 2]]
        dict set drawn $name $kind $level
        if {![dict exists $levels $key] || $level ni [dict get $levels $key]} {
            dict lappend levels $key $level
        }
    }
}

# Draw the cell's devices under the corner's mismatch sections at those levels, one ngspice session a kind and VSM
set draws [dict create]
dict for {key kind_levels} $levels {
    lassign $key kind supply
    set name mismatch_vsm[string map {. p} $supply]
    if {$supply == $vsm} {
        set found [inuwel::mismatch_margins $name $kind_levels -kind $kind]
    } else {
        inuwel::at_conditions $name $temp 1.0 $supply {
            set found [inuwel::mismatch_margins $name $kind_levels -kind $kind -low -0.3]
        }
    }
    for {set index 0} {$index < [llength $kind_levels]} {incr index} {
        dict set draws $kind $supply [lindex $kind_levels $index] [dict get $found $index]
    }
}
puts "the cell's devices drawn $inuwel::draws times with the kit's mismatch sections in place of the corner's, seeds 1 to $inuwel::draws, in one ngspice session a kind and VSM; k assumes normal lobes"

# Turn each set's draws into k, read lobes and write sides each with their tails added. In the assist mode every
# draw's write trip gains the held-equivalent depth at its supplies.
set figures [dict create draws $inuwel::draws]
set sides {read {lobe a} write {bl side}}
set other_sides {read {lobe b} write {blb side}}
dict for {name members} $sets {
    set suffix [expr {$name eq "trimmed" ? "" : "_$name"}]
    foreach kind {read write} limit [list $inuwel::read_limit_mv $inuwel::write_limit_mv] keys {{read_a read_b} {write_bl write_blb}} {
        set point [dict get $chosen $name $kind]
        lassign $point code point_vdd point_vsm
        set found [dict get $draws $kind $point_vsm [dict get $drawn $name $kind]]
        set first [dict get $found [lindex $keys 0]]
        set second [dict get $found [lindex $keys 1]]
        set depth 0.0
        if {$kind eq "write" && [string match assist* $name]} {
            set depth [dict get $depths [list $point_vdd $point_vsm]]
            set first [lmap trip $first {expr {$trip + $depth}}]
            set second [lmap trip $second {expr {$trip + $depth}}]
        }
        set margin [inuwel::sigma_margin $first $second $limit]
        puts [format "%s %s k set by code %d at VDD %.2f V, VSM %.2f V (level %.1f mV, depth %.1f mV): %s mean %.1f mV sigma %.2f mV k %.2f, %s mean %.1f mV sigma %.2f mV k %.2f, k %.2f +- %.2f, lower bound %.2f" \
            $name $kind $code $point_vdd $point_vsm [dict get $every_point $point level_mv] $depth \
            [dict get $sides $kind] [dict get $margin mean_1] [dict get $margin sigma_1] [dict get $margin k_1] \
            [dict get $other_sides $kind] [dict get $margin mean_2] [dict get $margin sigma_2] [dict get $margin k_2] \
            [dict get $margin k] [dict get $margin error] [dict get $margin bound]]
        dict set figures ${kind}_k$suffix [dict get $margin k]
        dict set figures ${kind}_k_error$suffix [dict get $margin error]
        dict set figures ${kind}_k_bound$suffix [dict get $margin bound]
        if {$name in {trimmed assist}} {
            dict set figures ${kind}_code$suffix $code
            dict set figures ${kind}_vdd$suffix $point_vdd
            dict set figures ${kind}_vsm$suffix $point_vsm
            foreach side {1 2} {
                dict set figures ${kind}_mean${side}_mv$suffix [dict get $margin mean_$side]
                dict set figures ${kind}_sigma${side}_mv$suffix [dict get $margin sigma_$side]
            }
        }
    }
}

# Print the figures
inuwel::report [dict merge $figures [dict create \
    level_error_before_mv [dict get $errors $typical_code] \
    level_error_after_mv $after \
    level_error_exact_mv [dict get $errors $exact_code] \
    rsnm_mv [dict get $worst rsnm_mv] \
    write_trip_mv [dict get $worst write_trip_mv] \
    rsnm_fixed_mv [dict get $judged $fixed_code rsnm_mv] \
    write_trip_fixed_mv [dict get $judged $fixed_code write_trip_mv] \
    rsnm_typical_mv [dict get $judged $typical_code rsnm_mv] \
    write_trip_typical_mv [dict get $judged $typical_code write_trip_mv] \
    rsnm_plain_mv [dict get $judged $plain_code rsnm_mv] \
    write_trip_plain_mv [dict get $judged $plain_code write_trip_mv] \
    fixed_code $fixed_code \
    typical_code $typical_code \
    assist_fixed_code $assist_fixed_code \
    assist_code [lindex $assist_codes 0] \
    assist_code_high [lindex $assist_codes end] \
    assist_depth_low_mv [tcl::mathfunc::min {*}[dict values $depths]] \
    assist_write_trip_bare_mv [dict get $every_point [dict get $chosen assist write] write_trip_mv] \
    exact_code $exact_code \
    code [lindex $codes 0] \
    code_high [lindex $codes end] \
    count_n [lindex $n_counts 0] \
    count_p [lindex $p_counts 0] \
    count_vdd 1.0 \
    count_temp 25]]
