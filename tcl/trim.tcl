# Fuse-code trim

namespace eval inuwel::calibration {}

# Map the two 25 C ring counts to the 4-bit fuse code of the base or the assist mode
proc inuwel::fuse_code {args} {
    set mode base
    if {[lindex $args 0] eq "-mode"} {
        if {[llength $args] < 2} {
            error "usage: inuwel::fuse_code ?-mode base|assist? n_count p_count"
        }
        set args [lassign $args - mode]
    }
    if {[llength $args] != 2} {
        error "usage: inuwel::fuse_code ?-mode base|assist? n_count p_count"
    }
    set coefficients [mode_coefficients $mode]
    lassign $args n p
    foreach name {n p} {
        set count [set $name]
        if {![string is integer -strict $count]} {
            error "the $name count '$count' is not an integer"
        }
        if {$count <= 0 || $count >= 255} {
            error "the $name count $count is a dead or saturated ring"
        }
        lassign [set inuwel::calibration::${name}_range] low high
        if {$count < $low || $count > $high} {
            error "the $name count $count lies outside the calibrated range $low to $high"
        }
    }
    lassign $inuwel::calibration::ratio_range low high
    set ratio [expr {double($n) / $p}]
    if {$ratio < $low || $ratio > $high} {
        error [format "the n/p count ratio %.3f lies outside the calibrated range %.3f to %.3f" $ratio $low $high]
    }
    return [map_code $n $p $coefficients]
}

# Map coefficients of a mode from the calibration
proc inuwel::mode_coefficients {mode} {
    switch -- $mode {
        base {
            return $inuwel::calibration::coefficients
        }
        assist {
            if {![info exists inuwel::calibration::assist] || ![dict exists $inuwel::calibration::assist coefficients]} {
                error "the calibration holds no map for the assist mode"
            }
            return [dict get $inuwel::calibration::assist coefficients]
        }
        default {
            error "the mode '$mode' is neither base nor assist"
        }
    }
}

# Code of the linear map at a count pair, clamped to the fuse range
proc inuwel::map_code {n p coefficients} {
    lassign $coefficients offset n_weight p_weight
    return [expr {max(0, min(15, int(round($offset + $n_weight * $n + $p_weight * $p))))}]
}

# Code of the calibrated map at the rings' exact periods in the gate, between the counts of either phase
proc inuwel::exact_code {n_periods p_periods {coefficients ""}} {
    if {$coefficients eq ""} {
        set coefficients $inuwel::calibration::coefficients
    }
    foreach ring {n p} {
        set periods [number [set ${ring}_periods] "the $ring ring's periods in the gate"]
        if {$periods <= 0} {
            error "the $ring ring gives $periods periods in the gate"
        }
    }
    return [map_code $n_periods $p_periods $coefficients]
}

# Codes of every pair of the given n and p counts
proc inuwel::count_codes {n_counts p_counts {mode base}} {
    set codes {}
    foreach n $n_counts {
        foreach p $p_counts {
            lappend codes [fuse_code -mode $mode $n $p]
        }
    }
    return [lsort -integer -unique $codes]
}

# Counts that a ring of the given frequency can give in the gate, for either phase
proc inuwel::possible_counts {frequency_hz gate_s} {
    set periods [expr {$frequency_hz * $gate_s}]
    if {![string is double -strict $periods] || $periods <= 0} {
        error "a ring of $frequency_hz Hz gives no count"
    }
    return [lsort -integer -unique [list [expr {int(floor($periods))}] [expr {int(ceil($periods))}]]]
}

# Code with the largest margin, each code judged over the codes that the given offsets from it reach.
# The offsets are those of the map's values at a corner's rounded counts from its value at the exact counts.
proc inuwel::best_code {margins {offsets 0}} {
    if {![llength $margins]} {
        error "there are no margins to pick a code from"
    }
    if {![llength $offsets]} {
        error "there are no offsets to judge a code by"
    }
    foreach offset $offsets {
        number $offset "the code offset"
    }
    foreach margin $margins {
        if {![string is double -strict $margin]} {
            error "the margin '$margin' is not a number"
        }
    }

    # Take each code's worst over the codes that it reaches
    set last [expr {[llength $margins] - 1}]
    set best {}
    for {set code 0} {$code <= $last} {incr code} {
        set guarded [tcl::mathfunc::min {*}[lmap reach [reached $code $offsets $last] {lindex $margins $reach}]]
        if {$best eq {} || $guarded > [lindex $best 1]} {
            set best [list $code $guarded]
        }
    }
    return $best
}

# Codes that the offsets reach from a code, within 0 to the last code
proc inuwel::reached {code offsets {last 15}} {
    return [lsort -integer -unique [lmap offset $offsets {expr {max(0, min($last, int(round($code + $offset))))}}]]
}

# Worst margin of each code over several lists of margins
proc inuwel::worst_of {lists} {
    if {![llength $lists]} {
        error "there are no margin lists"
    }
    set length [llength [lindex $lists 0]]
    set worst {}
    for {set code 0} {$code < $length} {incr code} {
        set values {}
        foreach margins $lists {
            if {[llength $margins] != $length} {
                error "the margin lists differ in length"
            }
            lappend values [lindex $margins $code]
        }
        lappend worst [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

# Count pairs that one sensor gives at a corner, as {n p weight} rows that add up to one.
# A fixed-seed Monte Carlo draws each ring's count error from a normal of the given sigma and its phase
# at the gate from a uniform, so a ring of x periods in the gate counts floor(x + error + phase).
# A tolerance of the test conditions (from test_tolerance) adds one uniform VDD error and one uniform
# temperature error a part, which move both rings' periods through their slopes.
proc inuwel::count_pairs {n_periods p_periods sigma_n sigma_p {samples 100000} {seed 1} {tolerance {}}} {
    foreach name {n_periods p_periods sigma_n sigma_p} {
        number [set $name] [string map {_ " "} $name]
    }
    if {$n_periods <= 0 || $p_periods <= 0} {
        error "the rings give $n_periods and $p_periods periods in the gate"
    }
    if {$sigma_n < 0 || $sigma_p < 0} {
        error "a count sigma of $sigma_n or $sigma_p is negative"
    }
    if {![string is integer -strict $samples] || $samples < 1000} {
        error "'$samples' samples are too few to place the window"
    }
    if {[llength $tolerance]} {
        check_tolerance $tolerance
    }
    expr {srand($seed)}
    set found [dict create]
    for {set i 0} {$i < $samples} {incr i} {
        set shifts {0.0 0.0}
        if {[llength $tolerance]} {
            set shifts [test_shift $tolerance [expr {[dict get $tolerance vdd_mv] * (2.0 * rand() - 1.0)}] \
                [expr {[dict get $tolerance temp_c] * (2.0 * rand() - 1.0)}]]
        }
        set pair {}
        foreach periods [list $n_periods $p_periods] sigma [list $sigma_n $sigma_p] shift $shifts {
            set error 0.0
            if {$sigma > 0} {
                set error [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
            }
            lappend pair [expr {int(floor($periods + $shift + $error + rand()))}]
        }
        dict incr found $pair
    }
    return [lmap {pair count} $found {list {*}$pair [expr {double($count) / $samples}]}]
}

# Check a test tolerance: its bounds and both rings' slopes against VDD (periods a mV) and temperature
# (periods a degree, below and above 25 C)
proc inuwel::check_tolerance {tolerance} {
    if {[llength $tolerance] % 2} {
        error "the test tolerance '$tolerance' is not a list of keys and values"
    }
    foreach key {vdd_mv temp_c n_vdd p_vdd n_cold n_hot p_cold p_hot} {
        if {![dict exists $tolerance $key]} {
            error "the test tolerance holds no $key"
        }
        number [dict get $tolerance $key] "the test tolerance's $key"
    }
    foreach key {vdd_mv temp_c} {
        if {[dict get $tolerance $key] < 0} {
            error "the test tolerance's $key is negative"
        }
    }
}

# Shifts of the n and p periods for an error of VDD (mV) and of temperature (C) at the test
proc inuwel::test_shift {tolerance vdd_error_mv temp_error_c} {
    number $vdd_error_mv "the VDD error"
    number $temp_error_c "the temperature error"
    set shifts {}
    foreach ring {n p} {
        set temp_slope [dict get $tolerance [expr {$temp_error_c < 0 ? "${ring}_cold" : "${ring}_hot"}]]
        lappend shifts [expr {[dict get $tolerance ${ring}_vdd] * $vdd_error_mv + $temp_slope * $temp_error_c}]
    }
    return $shifts
}

# Slopes of both rings' counts at 25 C and VDD 1.0 V from the ring fit record's simulated counts of one process:
# per mV of VDD (between 0.95 and 1.05 V), per degree below 25 C (to -40 C) and per degree above (to 125 C)
proc inuwel::count_slopes {record process} {
    set counts [dict create]
    foreach line [split $record \n] {
        set fields [lmap field [split $line |] {string trim $field}]
        if {[llength $fields] != 8 || [lindex $fields 0] ne $process} {
            continue
        }
        lassign $fields - temp vdd n - p -
        foreach value [list $temp $vdd $n $p] {
            number $value "the ring fit record's value"
        }
        dict set counts [list [expr {round($temp)}] [format %.2f $vdd]] [list $n $p]
    }
    set slopes [dict create]
    foreach point {{25 0.95} {25 1.05} {25 1.00} {-40 1.00} {125 1.00}} {
        if {![dict exists $counts $point]} {
            error "the ring fit record holds no counts of $process at [lindex $point 0] C and VDD [lindex $point 1] V"
        }
    }
    foreach ring {n p} index {0 1} {
        set middle [lindex [dict get $counts {25 1.00}] $index]
        dict set slopes ${ring}_vdd [expr {([lindex [dict get $counts {25 1.05}] $index] - [lindex [dict get $counts {25 0.95}] $index]) / 100.0}]
        dict set slopes ${ring}_cold [expr {($middle - [lindex [dict get $counts {-40 1.00}] $index]) / 65.0}]
        dict set slopes ${ring}_hot [expr {([lindex [dict get $counts {125 1.00}] $index] - $middle) / 100.0}]
    }
    return $slopes
}

# Lowest and highest code between the 0.135% and 99.865% points of the codes that count pairs give
proc inuwel::code_window {pairs coefficients {tail 0.00135}} {
    if {![llength $pairs]} {
        error "there are no count pairs to place a window on"
    }
    set weights [dict create]
    foreach row $pairs {
        if {[llength $row] != 3} {
            error "the count pair '$row' is not n, p and a weight"
        }
        lassign $row n p weight
        set code [map_code $n $p $coefficients]
        dict set weights $code [expr {[dict exists $weights $code] ? [dict get $weights $code] + $weight : $weight}]
    }
    return [tail_points [lmap code [lsort -integer [dict keys $weights]] {list $code [dict get $weights $code]}] $tail]
}

# First values at which the running weight of {value weight} rows, taken in the order given, reaches the tail
# and one less the tail
proc inuwel::tail_points {rows tail} {
    set total 0.0
    set low {}
    set high {}
    foreach row $rows {
        lassign $row value weight
        set total [expr {$total + $weight}]
        if {$low eq {} && $total >= $tail} {
            set low $value
        }
        if {$high eq {} && $total >= 1.0 - $tail} {
            set high $value
        }
    }
    if {$high eq {}} {
        error "the count pairs' weights add up to $total, not one"
    }
    return [list $low $high]
}

# Codes of a window, every code from its lowest to its highest
proc inuwel::window_codes {window} {
    lassign $window low high
    set codes {}
    for {set code $low} {$code <= $high} {incr code} {
        lappend codes $code
    }
    return $codes
}

# Map coefficients with the largest worst margin over every corner's window.
# Each corner is a dict with pairs (from count_pairs) and margins (one a code, 0 to 15).
# The weights are searched on a grid, and for each the offset at the middle of the widest best stretch,
# so that ties go to the map whose windows sit furthest from a code boundary.
# Returns {coefficients worst stretch}, the stretch being the width of offsets that give the same worst.
proc inuwel::search_map {corners n_weights p_weights} {
    if {![dict size $corners]} {
        error "there are no corners to search a map for"
    }
    dict for {name corner} $corners {
        foreach key {pairs margins} {
            if {![dict exists $corner $key]} {
                error "corner $name holds no $key"
            }
        }
        if {[llength [dict get $corner margins]] != 16} {
            error "corner $name holds [llength [dict get $corner margins]] margins, not 16"
        }
        # Take an infinite margin as it is, because k reads -Inf where both tails together reach one
        foreach margin [dict get $corner margins] {
            if {![string is double -strict $margin] || [string match -nocase *nan* $margin]} {
                error "the margin of corner $name '$margin' is not a number"
            }
        }
    }
    set best {}
    foreach n_weight $n_weights {
        foreach p_weight $p_weights {
            set found [best_offset $corners $n_weight $p_weight]
            if {$found eq {}} {
                continue
            }
            lassign $found offset worst stretch
            if {$best eq {} || $worst > [lindex $best 1] || ($worst == [lindex $best 1] && $stretch > [lindex $best 2])} {
                set best [list [list [format %.6g $offset] $n_weight $p_weight] $worst $stretch]
            }
        }
    }
    return $best
}

# Offset with the largest worst margin for given weights, as {offset worst stretch}
proc inuwel::best_offset {corners n_weight p_weight {tail 0.00135}} {
    # Place each corner's window at a zero offset, as the map's values at its quantiles
    set quantiles [dict create]
    set breaks {}
    dict for {name corner} $corners {
        set values {}
        foreach row [dict get $corner pairs] {
            lassign $row n p weight
            lappend values [list [expr {$n_weight * $n + $p_weight * $p}] $weight]
        }
        lassign [tail_points [lsort -real -index 0 $values] $tail] low high
        dict set quantiles $name [list $low $high]

        # Note the offsets where either end of the window moves to the next code
        foreach value [list $low $high] {
            for {set code 0} {$code <= 15} {incr code} {
                lappend breaks [expr {$code - 0.5 - $value}]
            }
        }
    }

    # Judge every stretch between two breaks, join neighbours of equal worst, and keep the middle of the widest best
    set breaks [lsort -real -unique $breaks]
    set runs {}
    foreach from [lrange $breaks 0 end-1] to [lrange $breaks 1 end] {
        set offset [expr {0.5 * ($from + $to)}]
        set worst Inf
        dict for {name corner} $corners {
            lassign [dict get $quantiles $name] low high
            set margins [dict get $corner margins]
            set first [expr {max(0, min(15, int(round($offset + $low))))}]
            set last [expr {max(0, min(15, int(round($offset + $high))))}]
            for {set code $first} {$code <= $last} {incr code} {
                set worst [expr {min($worst, [lindex $margins $code])}]
            }
        }
        if {[llength $runs] && [lindex $runs end 2] == $worst} {
            lset runs end 1 $to
        } else {
            lappend runs [list $from $to $worst]
        }
    }
    set best {}
    foreach run $runs {
        lassign $run from to worst
        set stretch [expr {$to - $from}]
        if {$best eq {} || $worst > [lindex $best 1] || ($worst == [lindex $best 1] && $stretch > [lindex $best 2])} {
            set best [list [expr {0.5 * ($from + $to)}] $worst $stretch]
        }
    }
    return $best
}
