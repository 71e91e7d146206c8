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
