# Cell margins in sigma of local mismatch

namespace eval inuwel {
    variable draws 200
    variable read_limit_mv 120.0
    variable write_limit_mv 150.0
    variable read_points 250
    variable write_step_mv 2.0
}

# Complementary error function, fractional error below 1.2e-7 (Chebyshev fit of Numerical Recipes)
proc inuwel::erfc {x} {
    set z [expr {abs(double($x))}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set polynomial [expr {-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418 + \
        $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587 + \
        $t * (-0.82215223 + $t * 0.17087277))))))))}]
    set result [expr {$t * exp($polynomial)}]
    return [expr {$x >= 0 ? $result : 2.0 - $result}]
}

# Probability that a standard normal lies above k
proc inuwel::tail {k} {
    number $k k
    return [expr {0.5 * [erfc [expr {$k / sqrt(2.0)}]]}]
}

# k whose upper tail is the given probability, -Inf where it is one or more
proc inuwel::tail_k {probability} {
    number $probability probability
    if {$probability < 0} {
        error "the probability $probability is negative"
    }
    if {$probability == 0} {
        return Inf
    }
    if {$probability >= 1} {
        return -Inf
    }

    # Bisect on the logarithm of the tail, which falls steadily with k
    set target [expr {log($probability)}]
    set low -38.0
    set high 38.0
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [tail $middle]
        if {$value > 0 && log($value) > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Mean and sample sigma of a list of numbers
proc inuwel::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sample of $count values has no sigma"
    }
    foreach value $values {
        number $value "the sample value"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Standard error of k from n normal draws
proc inuwel::k_error {k count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "'$count' draws give no standard error"
    }
    return [expr {sqrt((1.0 + $k * $k / 2.0) / $count)}]
}

# Margin in sigma of two failure sides over one limit, the sides' tails added.
# Each side is a list of one margin a draw, in the same draws.
proc inuwel::sigma_margin {first second limit} {
    if {[llength $first] != [llength $second]} {
        error "the two sides hold [llength $first] and [llength $second] draws"
    }
    lassign [mean_sigma $first] mean_1 sigma_1
    lassign [mean_sigma $second] mean_2 sigma_2
    return [sides_k $mean_1 $sigma_1 $mean_2 $sigma_2 $limit [llength $first]]
}

# k of two sides given by their means and sigmas, with its standard error and lower 95% bound
proc inuwel::sides_k {mean_1 sigma_1 mean_2 sigma_2 limit draws} {
    number $limit limit
    set result [dict create draws $draws]
    set tails 0.0
    foreach side {1 2} {
        set mean [number [set mean_$side] "the mean of side $side"]
        set sigma [number [set sigma_$side] "the sigma of side $side"]
        if {$sigma <= 0} {
            error "side $side has no spread, so the draws carry no mismatch"
        }
        set k [expr {($mean - $limit) / $sigma}]
        dict set result mean_$side $mean
        dict set result sigma_$side $sigma
        dict set result k_$side $k
        set tails [expr {$tails + [tail $k]}]
    }
    set k [tail_k $tails]
    set error [k_error $k $draws]
    dict set result k $k
    dict set result error $error
    dict set result bound [expr {$k - 1.645 * $error}]
    return $result
}

# Sweeps that ngspice appended to one file, each block under its own header line
proc inuwel::read_sweeps {path points} {
    if {![file readable $path]} {
        error "there is no sweep file $path"
    }
    set blocks {}
    set names {}
    set rows {}
    foreach line [split [string trim [read_file $path]] \n] {
        if {[llength $line] && ![string is double -strict [lindex $line 0]]} {
            if {[llength $names]} {
                lappend blocks [sweep_block $path $names $rows $points]
            }
            set names $line
            set rows {}
            continue
        }
        if {![llength $names]} {
            error "$path starts without a header of vector names"
        }
        if {[llength $line] != [llength $names]} {
            error "$path: the line '[string range $line 0 60]' does not hold [llength $names] numbers"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: '[string range $line 0 60]' is not numeric"
            }
        }
        lappend rows $line
    }
    if {![llength $names]} {
        error "$path holds no sweep"
    }
    lappend blocks [sweep_block $path $names $rows $points]
    return $blocks
}

# One sweep as a dict of vectors, which must hold the expected points
proc inuwel::sweep_block {path names rows points} {
    if {[llength $rows] != $points} {
        error "$path: a sweep holds [llength $rows] points, not $points"
    }
    set block [dict create]
    foreach name $names {
        dict set block $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            dict lappend block $name $value
        }
    }
    return $block
}

# Both lobes of the read butterfly in mV, from one read sweep
proc inuwel::read_lobes {block} {
    set curve_a {}
    set curve_b {}
    foreach vector {v(in) v(out0) v(out1)} {
        if {![dict exists $block $vector]} {
            error "the read sweep holds no $vector"
        }
    }
    foreach vin [dict get $block v(in)] out0 [dict get $block v(out0)] out1 [dict get $block v(out1)] {
        lappend curve_a [list $vin $out0]
        lappend curve_b [list $vin $out1]
    }
    return [snm_lobes_mv $curve_a $curve_b]
}

# Bit-line path of the write sweep: write a one, ramp bl down, restore it, then ramp blb down.
# Each segment is {points bl_from bl_to blb_from blb_to}. Only the fine ramps below 0.6 V read a trip.
# The low end (0 V unless given) is where the lines are driven to write.
proc inuwel::write_path {vsm {low 0.0}} {
    variable write_step_mv
    number $low "the low end of the write path"
    set fine 0.6
    if {$low >= $fine} {
        error "the low end $low V of the write path is not below the fine ramp's top $fine V"
    }
    set points [expr {int(round(1000.0 * ($fine - $low) / $write_step_mv))}]
    return [list \
        [list 20 $vsm $vsm $low $vsm] \
        [list 20 $vsm $fine $vsm $vsm] \
        [list $points $fine $low $vsm $vsm] \
        [list 20 $low $vsm $vsm $vsm] \
        [list 20 $vsm $vsm $vsm $fine] \
        [list $points $vsm $vsm $fine $low]]
}

# Points of a path, the first one at zero
proc inuwel::path_points {path} {
    set points 1
    foreach segment $path {
        incr points [lindex $segment 0]
    }
    return $points
}

# Behavioural sources that drive both bit lines along a path swept from 0 to its last point
proc inuwel::path_sources {path bl blb sweep} {
    set at 0
    set bl_points [list 0 [lindex $path 0 1]]
    set blb_points [list 0 [lindex $path 0 3]]
    foreach segment $path {
        lassign $segment points bl_from bl_to blb_from blb_to
        incr at $points
        lappend bl_points $at $bl_to
        lappend blb_points $at $blb_to
    }
    return "b$bl $bl 0 v = pwl(v($sweep), [join $bl_points ,])\nb$blb $blb 0 v = pwl(v($sweep), [join $blb_points ,])\n"
}

# Write trips of both sides in mV from one write sweep along the path
proc inuwel::write_trips {block path vsm} {
    foreach vector {v(blw) v(blbw) v(xwrite.q) v(xwrite.qb)} {
        if {![dict exists $block $vector]} {
            error "the write sweep holds no $vector"
        }
    }
    set bl [dict get $block v(blw)]
    set blb [dict get $block v(blbw)]
    set q [dict get $block v(xwrite.q)]
    set qb [dict get $block v(xwrite.qb)]

    # Find where each ramp starts and ends on the path
    set ends {0}
    foreach segment $path {
        lappend ends [expr {[lindex $ends end] + [lindex $segment 0]}]
    }
    set trips {}
    foreach {coarse fine line node} {1 2 bl q 4 5 blb qb} {
        set from [lindex $ends $coarse]
        set to [lindex $ends [expr {$fine + 1}]]
        set sweep {}
        foreach x [lrange [set $line] $from $to] y [lrange [set $node] $from $to] {
            lappend sweep [list $x $y]
        }
        set trip [trip_mv $sweep -supply $vsm]
        set fine_top_mv [expr {1000.0 * [lindex $path $fine [expr {$line eq "bl" ? 1 : 3}]]}]
        if {$trip > $fine_top_mv} {
            error [format "the %s side trips at %.1f mV, above the fine ramp from %.0f mV" $line $trip $fine_top_mv]
        }
        lappend trips $trip
    }
    return $trips
}

# Model header with the corner's MOS sections swapped for their mismatch twins, and no fixed seed,
# because a seed option in the netlist would give every reset the same draw.
proc inuwel::mismatch_header {} {
    set text [header]
    set swapped [regsub -all {(cornerMOS[lh]v\.lib\s+mos_(tt|ss|ff|sf|fs))(\s|$)} $text {\1_mismatch\3} text]
    if {!$swapped && ![regexp {cornerMOSlv\.lib\s+mos_(tt|ss|ff|sf|fs)_mismatch} $text]} {
        error "the model header names no MOS corner section"
    }
    regsub -all -line {^(\.option.*?)\s*seed=\S+} $text {\1} text
    return $text
}

# Read lobes and write trips of the cell's devices under mismatch, many draws in one ngspice session a kind.
# Each word-line level is held by a source, at the driver's level for a code, because the cell's gates draw
# no DC current. Returns a dict with one entry a level: read lobes a and b, write trips of bl and blb,
# or only those of one kind with -kind read or -kind write.
proc inuwel::mismatch_margins {name levels args} {
    variable draws
    variable read_points
    set count $draws
    set first 1
    set kinds {read write}
    set low 0.0
    foreach {option value} $args {
        switch -- $option {
            -draws {set count $value}
            -low {set low [number $value "the write path's low end"]}
            -first {set first $value}
            -kind {
                if {$value ni {read write}} {
                    error "inuwel::mismatch_margins: the kind '$value' is neither read nor write"
                }
                set kinds [list $value]
            }
            default {error "inuwel::mismatch_margins: unknown option $option"}
        }
    }
    foreach value [list $count $first] {
        if {![string is integer -strict $value] || $value < 1} {
            error "'$value' is not a whole number of draws or a seed"
        }
    }
    if {![llength $levels]} {
        error "there is no word-line level to judge"
    }
    foreach level $levels {
        number $level "word-line level"
    }
    set vsm [number $::env(SIGNOFF_VSM) VSM]
    set folder $::env(SIGNOFF_DIR)
    set path [write_path $vsm $low]
    set write_points [path_points $path]

    # Read half cells, bit lines held by the precharge devices
    set read "vstep step 0 0\nbin in 0 v = v(step) * [format %.6g [expr {$vsm / ($read_points - 1)}]]\n"
    append read "xpre 0 bl blb vsm inuwel_precharge\n"
    append read "xread0 in out0 bl wl vsm 0 inuwel_halfcell\n"
    append read "xread1 in out1 blb wl vsm 0 inuwel_halfcell\n"
    set read_sweep "dc vstep 0 [expr {$read_points - 1}] 1"

    # Write cell, bit lines along the path from a written one
    set write "vpath path 0 0\n"
    append write [path_sources $path blw blbw path]
    append write "xwrite blw blbw wl vsm 0 inuwel_bitcell\n"
    set write_sweep "dc vpath 0 [expr {$write_points - 1}] 1"

    # Run the two kinds apart, because every sweep point solves every device in the deck
    set saved [dict create read {v(in) v(out0) v(out1)} write {v(blw) v(blbw) v(xwrite.q) v(xwrite.qb)}]
    foreach kind $kinds {
        set vectors [dict get $saved $kind]
        set deck [mismatch_header]
        append deck ".include $::env(SIGNOFF_NETLIST)\n"
        append deck "vsm vsm 0 {vsm}\nvwl wl 0 [lindex $levels 0]\n"
        append deck [set $kind]

        # Draw the devices anew for every seed and sweep each level
        append deck ".control\nset appendwrite\nset wr_singlescale\nset wr_vecnames\n"
        append deck "save [string map {v( "" ) ""} $vectors]\n"
        append deck "let seed = $first\nwhile seed < [expr {$first + $count}]\n"
        append deck "  setseed \$&seed\n  reset\n"
        for {set index 0} {$index < [llength $levels]} {incr index} {
            file delete [file join $folder ${name}_$kind$index.txt]
            append deck "  alter vwl dc = [lindex $levels $index]\n"
            append deck "  [set ${kind}_sweep]\n"
            append deck "  wrdata ${name}_$kind$index.txt $vectors\n"
        }
        append deck "  let seed = seed + 1\nend\necho mismatch_draws = $count\n.endc\n"
        simulate ${name}_$kind $deck
    }

    # Take each level's lobes and trips from its sweeps
    set sides [dict create read {read_a read_b} write {write_bl write_blb}]
    set points [dict create read $read_points write $write_points]
    set result [dict create]
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set level [lindex $levels $index]
        set figures [dict create]
        foreach kind $kinds {
            set sweeps [read_sweeps [file join $folder ${name}_$kind$index.txt] [dict get $points $kind]]
            if {[llength $sweeps] != $count} {
                error "level $level holds [llength $sweeps] $kind draws, not $count"
            }
            foreach side [dict get $sides $kind] {
                dict set figures $side {}
            }
            foreach sweep $sweeps {
                if {$kind eq "read"} {
                    set pair [read_lobes $sweep]
                } else {
                    set pair [write_trips $sweep $path $vsm]
                }
                foreach side [dict get $sides $kind] value $pair {
                    dict lappend figures $side $value
                }
            }
        }
        dict set result $index $figures
    }
    return $result
}

# Word-line levels (V) of the drawn or schematic driver at a list of codes, at one logic supply
proc inuwel::code_levels {name codes vdd} {
    set deck "[header -vdd $vdd]\n.include $::env(SIGNOFF_NETLIST)\n.include $inuwel::stdcells\n[code_deck $codes]"
    set log [simulate $name $deck]
    lassign [code_results $log [llength $codes]] levels
    return [lmap level $levels {expr {$level / 1000.0}}]
}

# Entry with the lowest lower bound of k from a dict of sigma margins
proc inuwel::worst_sigma {margins} {
    if {![dict size $margins]} {
        error "there are no sigma margins to pick from"
    }
    set worst {}
    dict for {key margin} $margins {
        set bound [dict get $margin bound]
        number $bound "the lower bound of k"
        if {$worst eq {} || $bound < [dict get $margins $worst bound]} {
            set worst $key
        }
    }
    return $worst
}

# Means and sigmas of the four sides at a word-line level, interpolated in a grid of
# {level mean_a sigma_a mean_b sigma_b mean_bl sigma_bl mean_blb sigma_blb} rows
proc inuwel::grid_sides {grid level} {
    number $level "word-line level"
    if {[llength $grid] < 2} {
        error "a grid of [llength $grid] levels can't be interpolated"
    }
    foreach row $grid {
        if {[llength $row] != 9} {
            error "the grid row '$row' does not hold a level and four means and sigmas"
        }
        foreach value $row {
            number $value "the grid value"
        }
    }
    set grid [lsort -real -index 0 $grid]
    if {$level < [lindex $grid 0 0] || $level > [lindex $grid end 0]} {
        error "the level $level lies outside the grid from [lindex $grid 0 0] to [lindex $grid end 0]"
    }

    # Interpolate each column between the two grid levels around the level
    for {set index 1} {$index < [llength $grid] - 1} {incr index} {
        if {[lindex $grid $index 0] >= $level} {
            break
        }
    }
    set low [lindex $grid $index-1]
    set high [lindex $grid $index]
    set fraction [expr {($level - [lindex $low 0]) / double([lindex $high 0] - [lindex $low 0])}]
    return [lmap a [lrange $low 1 end] b [lrange $high 1 end] {expr {$a + ($b - $a) * $fraction}}]
}

# Read and write k at a word-line level from a grid of draws. A negative bit line of the given held-equivalent
# depth adds to both write sides' trips, and leaves the reads alone.
proc inuwel::grid_k {grid level draws {depth_mv 0}} {
    variable read_limit_mv
    variable write_limit_mv
    number $depth_mv "the held-equivalent depth"
    if {$depth_mv < 0} {
        error "the held-equivalent depth $depth_mv mV is negative"
    }
    lassign [grid_sides $grid $level] mean_a sigma_a mean_b sigma_b mean_bl sigma_bl mean_blb sigma_blb
    return [dict create \
        read [sides_k $mean_a $sigma_a $mean_b $sigma_b $read_limit_mv $draws] \
        write [sides_k [expr {$mean_bl + $depth_mv}] $sigma_bl [expr {$mean_blb + $depth_mv}] $sigma_blb $write_limit_mv $draws]]
}

# Write k at a word-line level from a grid of write draws alone, {level mean_bl sigma_bl mean_blb sigma_blb} rows,
# with a held-equivalent depth added to both sides
proc inuwel::write_grid_k {grid level draws {depth_mv 0}} {
    set rows {}
    foreach row $grid {
        if {[llength $row] != 5} {
            error "the write grid row '$row' does not hold a level and two means and sigmas"
        }
        lappend rows [list {*}$row {*}[lrange $row 1 4]]
    }
    return [dict get [grid_k $rows $level $draws $depth_mv] write]
}

# Points of a set of codes whose nominal margins are lowest, where the draws run.
# The cell sees only the word-line level, whose sigma moves far less between the codes of a set than the mean,
# so the lowest mean sets k. Points are keys that begin with the code ({code vdd} or {code vdd vsm}) of a dict of margins holding rsnm_mv and write_trip_mv.
# Returns a dict with the read point and the write point.
proc inuwel::setting_points {margins codes} {
    if {![llength $codes]} {
        error "there is no code to pick points from"
    }
    set chosen [dict create]
    foreach kind {read write} figure {rsnm_mv write_trip_mv} {
        set lowest {}
        foreach code $codes {
            set found 0
            dict for {point margin} $margins {
                if {[lindex $point 0] != $code} {
                    continue
                }
                set found 1
                if {![dict exists $margin $figure]} {
                    error "the margins of code $code at VDD [lindex $point 1] V hold no $figure"
                }
                set value [number [dict get $margin $figure] "the $figure of code $code"]
                if {$lowest eq {} || $value < [dict get $margins $lowest $figure]} {
                    set lowest $point
                }
            }
            if {!$found} {
                error "there are no margins of code $code"
            }
        }
        dict set chosen $kind $lowest
    }
    return $chosen
}
