# Waveform measurements

# Times where a sampled signal crosses a threshold, rising or falling
proc inuwel::crossings {samples threshold direction} {
    if {$direction ni {rise fall}} {
        error "direction is rise or fall, not '$direction'"
    }
    if {[llength $samples] < 2} {
        error "a waveform needs at least two samples"
    }
    set times {}
    set previous {}
    foreach sample $samples {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 0]] || ![string is double -strict [lindex $sample 1]]} {
            error "the sample '$sample' is not a time and a value"
        }
        lassign $sample time value
        if {$previous ne {}} {
            lassign $previous last_time last_value
            if {$time < $last_time} {
                error "the samples go back in time at $time"
            }
            set up [expr {$last_value < $threshold && $value >= $threshold}]
            set down [expr {$last_value > $threshold && $value <= $threshold}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend times [expr {$last_time + ($threshold - $last_value) * ($time - $last_time) / double($value - $last_value)}]
            }
        }
        set previous $sample
    }
    return $times
}

# Edges that fall inside an open window
proc inuwel::count_between {times open close} {
    if {$close <= $open} {
        error "the window closes at $close, before it opens at $open"
    }
    set count 0
    foreach time $times {
        if {$time > $open && $time < $close} {
            incr count
        }
    }
    return $count
}

# Logic level of a sampled voltage, which must be near a rail
proc inuwel::logic_level {volts supply} {
    if {![string is double -strict $volts]} {
        error "'$volts' is not a voltage"
    }
    if {$volts >= 0.8 * $supply} {
        return 1
    }
    if {$volts <= 0.2 * $supply} {
        return 0
    }
    error [format "%.3f V is no logic level on a %.2f V rail" $volts $supply]
}

# Split the 16 shifted bits into the n and p counts, MSB first
proc inuwel::decode_counts {bits} {
    if {[llength $bits] != 16} {
        error "the count register is 16 bits, not [llength $bits]"
    }
    set value 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "'$bit' is not a bit"
        }
        set value [expr {($value << 1) | $bit}]
    }
    return [list [expr {$value >> 8}] [expr {$value & 255}]]
}

# Waveforms that ngspice wrote with wrdata, one time column and named vectors
proc inuwel::read_waves {path} {
    if {![file readable $path]} {
        error "there is no waveform file $path"
    }
    set lines [split [string trim [inuwel::read_file $path]] \n]
    set names [lrange [lindex $lines 0] 1 end]
    if {![llength $names] || [string is double -strict [lindex $names 0]]} {
        error "$path has no header of vector names"
    }
    set waves [dict create]
    foreach name $names {
        dict set waves $name {}
    }
    set rows 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names] + 1} {
            error "$path: the line '[string range $line 0 60]' does not hold [expr {[llength $names] + 1}] numbers"
        }
        set time [lindex $line 0]
        foreach name $names value [lrange $line 1 end] {
            if {![string is double -strict $value] || ![string is double -strict $time]} {
                error "$path: '$line' is not numeric"
            }
            dict lappend waves $name [list $time $value]
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path holds fewer than two samples"
    }
    return $waves
}

# Value of a sampled signal at a time, by linear interpolation
proc inuwel::value_at {samples time} {
    set previous {}
    foreach sample $samples {
        lassign $sample t v
        if {$t >= $time} {
            if {$previous eq {}} {
                if {$t == $time} {
                    return $v
                }
                break
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $sample
    }
    error "the time $time lies outside the waveform"
}

# Seconds from a SPICE time such as 15n
proc inuwel::seconds {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $word -> mantissa unit] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * ($unit eq {} ? 1 : [dict get $scales $unit])}]
    }
    error "'$word' is not a time"
}

# Lowest value of a sampled signal inside a window
proc inuwel::lowest {samples from to} {
    if {$to <= $from} {
        error "the window ends at $to, before it starts at $from"
    }
    set lowest {}
    foreach sample $samples {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 0]] || ![string is double -strict [lindex $sample 1]]} {
            error "the sample '$sample' is not a time and a value"
        }
        lassign $sample time value
        if {$time >= $from && $time <= $to && ($lowest eq {} || $value < $lowest)} {
            set lowest $value
        }
    }
    if {$lowest eq {}} {
        error "no sample lies between $from and $to"
    }
    return $lowest
}

# Time from start until a sampled signal enters a band about its final value for good
proc inuwel::settle_time {samples start stop final band} {
    if {$stop <= $start} {
        error "the window ends at $stop, before it starts at $start"
    }
    if {$band <= 0} {
        error "the band must be above zero, not $band"
    }
    set entered {}
    set previous {}
    set seen 0
    foreach sample $samples {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 0]] || ![string is double -strict [lindex $sample 1]]} {
            error "the sample '$sample' is not a time and a value"
        }
        lassign $sample time value
        if {$time < $start || $time > $stop} {
            set previous $sample
            continue
        }
        incr seen
        set outside [expr {abs($value - $final) > $band}]
        if {$outside} {
            set entered {}
        } elseif {$entered eq {}} {
            # Interpolate to the band's edge from the sample before, which lay outside it
            set entered $time
            if {$previous ne {}} {
                lassign $previous last_time last_value
                if {abs($last_value - $final) > $band && $last_time >= $start} {
                    set edge [expr {$last_value > $final ? $final + $band : $final - $band}]
                    set entered [expr {$last_time + ($edge - $last_value) * ($time - $last_time) / double($value - $last_value)}]
                }
            }
        }
        set previous $sample
    }
    if {$seen < 2} {
        error "fewer than two samples lie between $start and $stop"
    }
    if {$entered eq {}} {
        error "the signal has not settled within $band of $final by $stop"
    }
    return [expr {$entered - $start}]
}

# Highest value of a sampled signal inside a window
proc inuwel::highest {samples from to} {
    set negated [lmap sample $samples {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 1]]} {
            error "the sample '$sample' is not a time and a value"
        }
        list [lindex $sample 0] [expr {-[lindex $sample 1]}]
    }]
    return [expr {-[lowest $negated $from $to]}]
}

# Crossings from a given time on
proc inuwel::crossings_from {samples threshold direction from} {
    lmap time [crossings $samples $threshold $direction] {
        if {$time < $from} continue
        set time
    }
}

# Ring rising edges while a synchronised gate is high, which must open and close once, from a given time on
proc inuwel::gated_edges {ring sync threshold from} {
    set opens [crossings_from $sync $threshold rise $from]
    set closes [crossings_from $sync $threshold fall $from]
    if {[llength $opens] != 1 || [llength $closes] != 1} {
        return -code error -errorcode {INUWEL GATE} "rose [llength $opens] and fell [llength $closes] times, not once each"
    }
    return [count_between [crossings_from $ring $threshold rise $from] [lindex $opens 0] [lindex $closes 0]]
}

# Both counts from sdo, sampled once a clock period from the first bit's time
proc inuwel::shifted_counts {sdo first period supply} {
    set bits {}
    for {set k 0} {$k < 16} {incr k} {
        lappend bits [logic_level [value_at $sdo [expr {$first + $period * $k}]] $supply]
    }
    return [decode_counts $bits]
}

# Time of each named edge, which must cross the threshold exactly once from a given time on. edges holds name,
# signal and direction triples, each signal a key of waves. Returns a dict of name and time.
proc inuwel::single_edges {waves threshold from edges} {
    set found [dict create]
    foreach {name signal direction} $edges {
        if {![dict exists $waves $signal]} {
            error "the waves hold no $signal"
        }
        set times [crossings_from [dict get $waves $signal] $threshold $direction $from]
        if {[llength $times] != 1} {
            error "$signal changed [llength $times] times in the $direction direction, not once"
        }
        dict set found $name [lindex $times 0]
    }
    return $found
}

# Time of the one crossing of a threshold in a direction inside an open window
proc inuwel::single_crossing {samples threshold direction from to} {
    if {$to <= $from} {
        error "the window ends at $to, before it starts at $from"
    }
    set times [lmap time [crossings $samples $threshold $direction] {
        if {$time <= $from || $time >= $to} continue
        set time
    }]
    if {[llength $times] != 1} {
        error [format "the signal crosses %.4g in the %s direction %d times between %.4g and %.4g s, not once" \
            $threshold $direction [llength $times] $from $to]
    }
    return [lindex $times 0]
}

# Bit-line split in the stored data's direction, bl - blb for a 1 and blb - bl for a 0, on the lines' shared time column
proc inuwel::bit_line_split {bl blb value} {
    if {$value ni {0 1}} {
        error "the stored value is 0 or 1, not '$value'"
    }
    if {[llength $bl] != [llength $blb]} {
        error "bl holds [llength $bl] samples and blb [llength $blb]"
    }
    if {[llength $bl] < 2} {
        error "a waveform needs at least two samples"
    }
    set sign [expr {$value ? 1.0 : -1.0}]
    lmap high $bl low $blb {
        foreach sample [list $high $low] {
            if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 0]] || ![string is double -strict [lindex $sample 1]]} {
                error "the sample '$sample' is not a time and a value"
            }
        }
        if {[lindex $high 0] != [lindex $low 0]} {
            error "bl and blb are sampled at different times ([lindex $high 0] and [lindex $low 0] s)"
        }
        list [lindex $high 0] [expr {$sign * ([lindex $high 1] - [lindex $low 1])}]
    }
}

# First time from a given time on at which a rising signal reaches a threshold, which it must start below.
# Fails with the error code INUWEL REACH when the signal stays below it until the window ends.
proc inuwel::reach_time {samples threshold from to} {
    if {$to <= $from} {
        error "the window ends at $to, before it starts at $from"
    }
    if {[value_at $samples $from] >= $threshold} {
        error [format "the signal is already at or above %.4g at %.4g s" $threshold $from]
    }
    foreach time [crossings $samples $threshold rise] {
        if {$time > $to} {
            break
        }
        if {$time >= $from} {
            return $time
        }
    }
    return -code error -errorcode {INUWEL REACH} [format "the signal stays below %.4g until %.4g s" $threshold $to]
}

# Each read's bit-line split at its sense time, a delay after the word line crosses half of its level on its rise.
# reads holds the stored value and the read window's open and close times of each read. The word line's level is
# its value just before the window closes. Returns a dict for each read: value, level, half (the crossing's time),
# split (at the sense time) and reach (time from the crossing until the split reaches the threshold, or empty).
proc inuwel::read_splits {waves reads delay threshold} {
    foreach name {v(wl) v(bl) v(blb)} {
        if {![dict exists $waves $name]} {
            error "the waves hold no $name"
        }
    }
    if {![llength $reads] || [llength $reads] % 3} {
        error "reads holds a value, an open and a close time for each read, not '$reads'"
    }
    if {$delay <= 0 || $threshold <= 0} {
        error "the sense delay and the threshold must be above zero, not $delay and $threshold"
    }
    set wl [dict get $waves v(wl)]
    set results {}
    foreach {value open close} $reads {
        set level [value_at $wl [expr {$close - 50e-12}]]
        if {$level <= 0} {
            error [format "the word line stands at %.4g V at the end of the read from %.4g s" $level $open]
        }
        set half [single_crossing $wl [expr {$level / 2}] rise $open $close]
        set split [bit_line_split [dict get $waves v(bl)] [dict get $waves v(blb)] $value]
        set sense [expr {$half + $delay}]
        if {$sense >= $close} {
            error [format "the sense time %.4g s lies past the read's end at %.4g s" $sense $close]
        }
        try {
            set reach [expr {[reach_time $split $threshold $open $close] - $half}]
        } trap {INUWEL REACH} {} {
            set reach {}
        }
        lappend results [dict create value $value level $level half $half split [value_at $split $sense] reach $reach]
    }
    return $results
}

# Smallest split and longest time to the threshold over a set of reads, the time empty when a read never got there
proc inuwel::worst_read {results} {
    if {![llength $results]} {
        error "there are no reads to judge"
    }
    set split Inf
    set reach -Inf
    foreach result $results {
        foreach key {split reach} {
            if {![dict exists $result $key]} {
                error "the read '$result' holds no $key"
            }
        }
        set split [expr {min($split, [dict get $result split])}]
        if {[dict get $result reach] eq {} || $reach eq {}} {
            set reach {}
        } else {
            set reach [expr {max($reach, [dict get $result reach])}]
        }
    }
    return [dict create split $split reach $reach]
}

# Bit line that a write leaves high, the one whose pull-down the data bit keeps off
proc inuwel::write_high_line {value} {
    switch -- $value {
        1 {return v(bl)}
        0 {return v(blb)}
    }
    error "the written value is 0 or 1, not '$value'"
}

# Lowest level of the high bit line in each write while the word line is above half of its level, which is when the
# written cell reads the line down. writes holds the written value and the write's start and the select's end.
# Returns a dict for each write: value, line, rise and fall (the word line's times) and lowest.
proc inuwel::write_high_levels {waves writes} {
    if {![dict exists $waves v(wl)]} {
        error "the waves hold no v(wl)"
    }
    if {![llength $writes] || [llength $writes] % 3} {
        error "writes holds a value, a start and a select end for each write, not '$writes'"
    }
    set wl [dict get $waves v(wl)]
    set results {}
    foreach {value start close} $writes {
        set line [write_high_line $value]
        if {![dict exists $waves $line]} {
            error "the waves hold no $line"
        }
        set level [value_at $wl [expr {$close - 50e-12}]]
        if {$level <= 0} {
            error [format "the word line stands at %.4g V at the end of the write from %.4g s" $level $start]
        }
        set rise [single_crossing $wl [expr {$level / 2}] rise $start $close]
        set fall [single_crossing $wl [expr {$level / 2}] fall $start [expr {$close + 3e-9}]]
        lappend results [dict create value $value line $line rise $rise fall $fall lowest [lowest [dict get $waves $line] $rise $fall]]
    }
    return $results
}

# Smallest value of one key over a list of dicts
proc inuwel::least {results key} {
    if {![llength $results]} {
        error "there are no results to take the least $key of"
    }
    set least Inf
    foreach result $results {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            error "the result '$result' holds no number $key"
        }
        set least [expr {min($least, [dict get $result $key])}]
    }
    return $least
}

# Largest value of one key over a list of dicts
proc inuwel::most {results key} {
    if {![llength $results]} {
        error "there are no results to take the most $key of"
    }
    set most -Inf
    foreach result $results {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            error "the result '$result' holds no number $key"
        }
        set most [expr {max($most, [dict get $result $key])}]
    }
    return $most
}

# Integral of a sampled signal over a window by trapezoids, its ends interpolated, less a steady value over the
# window's length: the charge of a current above a steady draw
proc inuwel::charge {samples from to {steady 0}} {
    if {$to <= $from} {
        error "the window ends at $to, before it starts at $from"
    }
    foreach sample $samples {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 0]] || ![string is double -strict [lindex $sample 1]]} {
            error "the sample '$sample' is not a time and a value"
        }
    }
    set points [list [list $from [value_at $samples $from]]]
    foreach sample $samples {
        if {[lindex $sample 0] > $from && [lindex $sample 0] < $to} {
            lappend points $sample
        }
    }
    lappend points [list $to [value_at $samples $to]]
    set sum 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 v0
        lassign $second t1 v1
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum - $steady * ($to - $from)}]
}

# Timing of each select of the word line and its charge from VSM. windows holds the open and close times of each
# select, and each window must hold one rise and one fall of sel and, after the fall, one fall of pre_n, both judged
# at half of vdd. The draw from VSM is -i(vsm). Returns a dict for each select with
#   rise and fall: sel's half points
#   level: the word line just before sel falls
#   select: from the rise until the word line stays within band of its level
#   deselect: from the fall until the word line first drops below floor
#   open and at_open: pre_n's half point after the fall, and the word line there
#   select_charge and deselect_charge: the draw in span after each half point, above the draw at the span's end
proc inuwel::select_timing {waves windows vdd band floor span} {
    foreach name {v(sel) v(wl) v(pre_n) i(vsm)} {
        if {![dict exists $waves $name]} {
            error "the waves hold no $name"
        }
    }
    if {![llength $windows] || [llength $windows] % 2} {
        error "windows holds an open and a close time for each select, not '$windows'"
    }
    if {$band <= 0 || $floor <= 0 || $span <= 0 || $vdd <= 0} {
        error "the band, floor, span and vdd must be above zero, not $band, $floor, $span and $vdd"
    }
    set sel [dict get $waves v(sel)]
    set wl [dict get $waves v(wl)]
    set draw [lmap sample [dict get $waves i(vsm)] {
        if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 1]]} {
            error "the sample '$sample' is not a time and a value"
        }
        list [lindex $sample 0] [expr {-[lindex $sample 1]}]
    }]
    set half [expr {$vdd / 2.0}]
    set results {}
    foreach {open close} $windows {
        set rise [single_crossing $sel $half rise $open $close]
        set fall [single_crossing $sel $half fall $open $close]
        if {$fall <= $rise} {
            error [format "sel falls at %.4g s, before it rises at %.4g s" $fall $rise]
        }
        set level [value_at $wl [expr {$fall - 50e-12}]]
        set select [settle_time $wl $rise [expr {$fall - 50e-12}] $level $band]
        set below [crossings_from $wl $floor fall $fall]
        if {![llength $below] || [lindex $below 0] >= $close} {
            error [format "the word line stays above %.4g V from sel's fall at %.4g s until %.4g s" $floor $fall $close]
        }
        set pre [single_crossing [dict get $waves v(pre_n)] $half fall $fall $close]
        set result [dict create rise $rise fall $fall level $level select $select \
            deselect [expr {[lindex $below 0] - $fall}] open $pre at_open [value_at $wl $pre]]
        foreach edge {rise fall} name {select_charge deselect_charge} {
            set start [dict get $result $edge]
            set end [expr {$start + $span}]
            dict set result $name [charge $draw $start $end [value_at $draw $end]]
        }
        lappend results $result
    }
    return $results
}

# One line that names a select and gives its timing and charges, from a result of inuwel::select_timing
proc inuwel::select_line {name timing} {
    format "%s: word line at %.1f mV, within 5 mV %.3f ns after sel rises, below 50 mV %.3f ns after sel falls, %.1f mV when the precharge opens; VSM charge %.1f fC at the select and %.1f fC at the deselect" \
        $name [expr {1e3 * [dict get $timing level]}] [expr {1e9 * [dict get $timing select]}] [expr {1e9 * [dict get $timing deselect]}] \
        [expr {1e3 * [dict get $timing at_open]}] [expr {1e15 * [dict get $timing select_charge]}] [expr {1e15 * [dict get $timing deselect_charge]}]
}

# The worst of a set of selects as figures: the longest select and deselect, the highest word line when the
# precharge opens, and the largest charges
proc inuwel::select_figures {timings} {
    dict create \
        select_ns [expr {1e9 * [most $timings select]}] \
        deselect_ns [expr {1e9 * [most $timings deselect]}] \
        wl_at_precharge_mv [expr {1e3 * [most $timings at_open]}] \
        select_charge_fc [expr {1e15 * [most $timings select_charge]}] \
        deselect_charge_fc [expr {1e15 * [most $timings deselect_charge]}]
}

# Timing of the assist's boost in one write window: nbl's rise to the word line's fall through half its level (the
# advance), the word line below the floor to nbl's fall (the clearance), and nbl's fall to we's fall, in seconds
proc inuwel::boost_timing {waves from to vdd floor} {
    foreach node {v(nbl) v(wl) v(we)} {
        if {![dict exists $waves $node]} {
            error "the waves hold no $node"
        }
    }
    set half [expr {$vdd / 2.0}]
    set rise [single_crossing [dict get $waves v(nbl)] $half rise $from $to]
    set level [highest [dict get $waves v(wl)] $from $rise]
    if {$level <= 2 * $floor} {
        error [format "the word line is at %.1f mV when nbl rises, so it was never selected" [expr {1e3 * $level}]]
    }
    set wl_half [single_crossing [dict get $waves v(wl)] [expr {$level / 2.0}] fall $rise $to]
    set wl_low [single_crossing [dict get $waves v(wl)] $floor fall $rise $to]
    set fall [single_crossing [dict get $waves v(nbl)] $half fall $rise $to]
    set we_fall [single_crossing [dict get $waves v(we)] $half fall $rise $to]
    return [dict create advance [expr {$wl_half - $rise}] clearance [expr {$fall - $wl_low}] before_we [expr {$we_fall - $fall}]]
}
