# Fuse-code trim

namespace eval inuwel::calibration {}

# Map the two 25 C ring counts to the 4-bit fuse code
proc inuwel::fuse_code {args} {
    if {[llength $args] != 2} {
        error "usage: inuwel::fuse_code n_count p_count"
    }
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
    lassign $inuwel::calibration::coefficients offset n_weight p_weight
    set code [expr {round($offset + $n_weight * $n + $p_weight * $p)}]
    return [expr {max(0, min(15, $code))}]
}

# Codes of every pair of the given n and p counts
proc inuwel::count_codes {n_counts p_counts} {
    set codes {}
    foreach n $n_counts {
        foreach p $p_counts {
            lappend codes [fuse_code $n $p]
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
