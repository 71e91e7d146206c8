# Cell margins

# Check a swept curve of {x y} pairs in volts
proc inuwel::check_curve {curve what} {
    if {[llength $curve] < 3} {
        error "the $what holds [llength $curve] points, fewer than 3"
    }
    foreach point $curve {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            error "the $what point '$point' is not a pair of voltages"
        }
    }
}

# Sum x + y as a function of x - y, sorted by x - y
proc inuwel::rotated {points} {
    set rotated {}
    foreach point $points {
        lassign $point x y
        lappend rotated [list [expr {double($x) - $y}] [expr {double($x) + $y}]]
    }
    return [lsort -real -index 0 $rotated]
}

# Linear interpolation in a list of {u s} pairs sorted by u
proc inuwel::interpolate {rotated u} {
    set low 0
    set high [expr {[llength $rotated] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rotated $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rotated $low] u0 s0
    lassign [lindex $rotated $high] u1 s1
    if {$u1 == $u0} {
        return [expr {0.5 * ($s0 + $s1)}]
    }
    return [expr {$s0 + ($s1 - $s0) * ($u - $u0) / ($u1 - $u0)}]
}

# Both lobes of the butterfly in mV, the square above the first curve and the one below it
proc inuwel::snm_lobes_mv {curve_a curve_b} {
    check_curve $curve_a "first transfer curve"
    check_curve $curve_b "second transfer curve"

    # Mirror the second curve about the diagonal
    set mirrored {}
    foreach point $curve_b {
        lassign $point vin vout
        lappend mirrored [list $vout $vin]
    }

    # Rotate both by 45 degrees, so a square's diagonal is a vertical gap
    set a [rotated $curve_a]
    set b [rotated $mirrored]
    set low [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set high [expr {min([lindex $a end 0], [lindex $b end 0])}]
    if {$high <= $low} {
        error "the two transfer curves do not overlap"
    }

    # Find the widest gap on each side of the first curve, at the corners of either curve
    set above -inf
    set below -inf
    foreach point [concat $a $b] {
        set u [lindex $point 0]
        if {$u < $low || $u > $high} {
            continue
        }
        set gap [expr {[interpolate $a $u] - [interpolate $b $u]}]
        set above [expr {max($above, $gap)}]
        set below [expr {max($below, -$gap)}]
    }

    # Take the side of each square from its diagonal
    return [list [expr {1000.0 * $above / 2.0}] [expr {1000.0 * $below / 2.0}]]
}

# Read static noise margin in mV, the smaller lobe of the butterfly
proc inuwel::snm_mv {curve_a curve_b} {
    return [tcl::mathfunc::min {*}[snm_lobes_mv $curve_a $curve_b]]
}

# Write trip in mV, the bit-line voltage where q first falls through half the supply
proc inuwel::trip_mv {sweep args} {
    check_curve $sweep "bit-line sweep"
    set supply {}
    foreach {option value} $args {
        switch -- $option {
            -supply {set supply [number $value supply]}
            default {error "inuwel::trip_mv: unknown option $option"}
        }
    }

    # Take the supply from the sweep's start, where bl sits at VSMA
    if {$supply eq {}} {
        set supply [lindex $sweep 0 0]
    }
    set half [expr {$supply / 2.0}]
    if {[lindex $sweep 0 1] <= $half} {
        error "q starts at [lindex $sweep 0 1] V, so the cell does not hold a one"
    }

    # Walk the sweep as it was run, bl falling
    set previous {}
    foreach point $sweep {
        lassign $point bl q
        if {$previous ne {}} {
            lassign $previous last_bl last_q
            if {$bl > $last_bl} {
                error "the bit line rises from $last_bl to $bl V, so this is no downward sweep"
            }
            if {$last_q > $half && $q <= $half} {
                return [expr {1000.0 * ($last_bl + ($half - $last_q) * ($bl - $last_bl) / double($q - $last_q))}]
            }
        }
        set previous $point
    }
    error "q never falls through $half V, so the cell was not written"
}

# Read and write margins of the cell with the word line from the driver at one code
proc inuwel::cell_margins {name code args} {
    variable stdcells
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "the code '$code' is not an integer from 0 to 15"
    }
    set vdd $::env(SIGNOFF_VDD)
    set low 0.0
    foreach {option value} $args {
        switch -- $option {
            -vdd {set vdd $value}
            -low {set low [number $value "the write ramp's low end"]}
            default {error "inuwel::cell_margins: unknown option $option"}
        }
    }
    set vdd [number $vdd VDD]
    set vsm [number $::env(SIGNOFF_VSM) VSM]
    set folder $::env(SIGNOFF_DIR)
    set curves [file join $folder $name.curves]
    set sweep [file join $folder $name.sweep]
    file delete $curves $sweep

    # Drive select and code bits from VDD buffers
    set inputs "vsel sel_source 0 dc {vdd} pwl(0 0 1n 0 2n {vdd})\nxbsel sel sel_source vdd 0 sg13g2_buf_1\n"
    for {set k 0} {$k < 4} {incr k} {
        set bit [expr {($code >> $k) & 1}]
        append inputs "vw$k wid${k}_source 0 dc {vdd*$bit} pwl(0 0 1n 0 2n {vdd*$bit})\n"
        append inputs "xbw$k wid$k wid${k}_source vdd 0 sg13g2_buf_1\n"
    }

    # Power the rails up in order for the transient, VSM first
    set deck [header -vdd $vdd]
    append deck ".include $::env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    append deck "vvdd vdd 0 dc {vdd} pwl(0 0 1n 0 2n {vdd})\n"
    append deck "vvsm vsm 0 dc {vsm} pwl(0 0 1n {vsm})\n"
    append deck $inputs
    append deck "xdriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 inuwel_driver\n"

    # Read half cells, bit lines held by the precharge devices
    append deck "vin in 0 0\n"
    append deck "xpre 0 bl blb vsm inuwel_precharge\n"
    append deck "xread0 in out0 bl wl vsm 0 inuwel_halfcell\n"
    append deck "xread1 in out1 blb wl vsm 0 inuwel_halfcell\n"

    # Write a one with blb low, then ramp bl down slowly, both to the low end, which lies below ground where a
    # word line near VDD and a high VSM leave the trip below ground.
    # A DC sweep would need a nodeset, which is lost when the driver forces gmin stepping.
    # The ramp falls at VSM in 300 ns and reads the trip about 3 mV below its DC value, on the safe side.
    # Hold blb low in the DC analyses, so that the operating point finds no metastable cell.
    set ramp_ns [format %.1f [expr {300.0 * ($vsm - $low) / $vsm}]]
    append deck "vbl blw 0 dc {vsm} pwl(0 0 1n {vsm} 10n {vsm} [expr {10 + $ramp_ns}]n $low)\n"
    append deck "vblb blbw 0 dc $low pwl(0 $low 5n $low 6n {vsm})\n"
    append deck "xwrite blw blbw wl vsm 0 inuwel_bitcell\n"

    # Settle the driver from power-up and sweep the write cell, then take the DC point and the read curves
    append deck ".control\n"
    append deck "set wr_singlescale\nset wr_vecnames\n"
    append deck "save wl blw xwrite.q\n"
    # Cap the step at 1 ns, because a longer one stopped the ramp with 'timestep too small' in the
    # kit's select buffer at ff, -40 C, VDD 0.95 V.
    append deck "tran 100p [expr {10 + $ramp_ns}]n 0 1n uic\n"
    append deck "meas tran settled find v(wl) at=9.9n\n"
    append deck "let settled_mv = 1000 * settled\n"
    append deck "print settled_mv\n"
    append deck "wrdata $sweep v(blw) v(xwrite.q)\n"
    append deck "op\n"
    append deck "let level_mv = 1000 * v(wl)\n"
    append deck "print level_mv\n"
    append deck "save out0 out1\n"
    append deck "dc vin 0 $vsm [format %.4g [expr {$vsm / 500.0}]]\n"
    append deck "wrdata $curves v(out0) v(out1)\n"
    append deck ".endc\n"
    set log [simulate $name $deck]

    # Check that the DC point found the driver's settled state
    set level [value $log level_mv]
    set settled [value $log settled_mv]
    if {abs($level - $settled) > 2.0} {
        error [format "the DC word line (%.1f mV) is not the settled one (%.1f mV), so the driver started in a wrong state" $level $settled]
    }

    # Keep the ramp, after the cell was written
    set waves [read_waves $sweep]
    set ramp {}
    foreach bl_point [dict get $waves v(blw)] q_point [dict get $waves v(xwrite.q)] {
        if {[lindex $bl_point 0] >= 10e-9} {
            lappend ramp [list [lindex $bl_point 1] [lindex $q_point 1]]
        }
    }
    set trip [trip_mv $ramp -supply $vsm]

    set waves [read_waves $curves]
    return [dict create level_mv $level rsnm_mv [snm_mv [dict get $waves v(out0)] [dict get $waves v(out1)]] write_trip_mv $trip]
}
