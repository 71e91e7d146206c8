# Calibration of the fuse-code map

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require inuwel

set corners {tt ss ff sf fs}
set temps {-40 125}
set vdds {0.95 1.05}
set vsms {1.14 1.26}
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

set firsts {1 26 51 76}
set chunk 25

# Run the calibration bench at every corner and both temperatures, and the ring mismatch bench at every corner
# in chunks of draws, both at once
if {"-reuse" ni $argv} {
    puts "calibrate: running the calibration bench at $corners, $temps C, and the ring mismatch bench at $corners, seeds from $firsts"
    set runs [list \
        [open "|signoff sim signoff/inuwel.toml calibration --corner [join $corners ,] --at temp=[join $temps ,] -j 4 2>@1" r] \
        [open "|signoff sim signoff/inuwel.toml ring_mismatch_calibration --corner [join $corners ,] --at first=[join $firsts ,] -j 4 2>@1" r]]
    foreach run $runs {
        while {[gets $run line] >= 0} {
            puts $line
        }
    }
    foreach run $runs {
        close $run
    }
}

# Read each corner's ring draws and take each count's sigma with its upper 95% bound
set sensor [dict create]
set sensor_views [dict create]
foreach corner $corners {
    set counts [dict create count_n {} count_p {}]
    foreach first $firsts {
        set folder [file join $root build signoff inuwel.sim.ring_mismatch_calibration spec ring_mismatch_calibration ${corner}_first_$first.0]
        set cells [inuwel::read_file [file join $folder cells.spice]]
        dict set sensor_views [expr {[regexp -line {^\* inuwel_sensor, extracted} $cells] ? "extracted layout" : "schematic"}] $corner 1
        set drawn [inuwel::ring_counts [file join $folder rings_periods.txt] $chunk $first]
        foreach ring {n p} {
            dict lappend counts count_$ring {*}[dict get $drawn count_$ring]
        }
    }
    set draws_rings [llength [dict get $counts count_n]]
    foreach ring {n p} {
        lassign [inuwel::mean_sigma [dict get $counts count_$ring]] mean sigma
        dict set sensor $corner $ring [list $mean $sigma [inuwel::sigma_bound $sigma $draws_rings]]
    }
    puts [format "calibrate: corner %s rings under mismatch, %d draws: n count %.2f sigma %.3f bound %.3f, p count %.2f sigma %.3f bound %.3f" \
        $corner $draws_rings {*}[dict get $sensor $corner n] {*}[dict get $sensor $corner p]]
}

# Read each corner's tables, one a temperature
set found [dict create]
set views [dict create]
foreach corner $corners {
    set paths [lsort [glob -nocomplain [file join $root build signoff inuwel.sim.calibration spec calibration ${corner}_* calibration.txt]]]
    if {[llength $paths] != [llength $temps]} {
        error "calibrate: found [llength $paths] tables for corner $corner, not [llength $temps]"
    }
    set record [dict create levels {} grid {} check {}]
    foreach path $paths {
        set folder [file dirname $path]

        # Note whether the run simulated the drawn driver, from the cells that signoff gave it
        set cells [inuwel::read_file [file join $folder cells.spice]]
        if {![regexp -line {^\* inuwel_driver} $cells]} {
            error "calibrate: the run $folder holds no inuwel_driver"
        }
        dict set views [expr {[regexp -line {^\* inuwel_driver, extracted} $cells] ? "extracted layout" : "schematic"}] $corner 1

        foreach line [split [string trim [inuwel::read_file $path]] \n] {
            switch -- [lindex $line 0] {
                count {
                    lassign $line - ring count
                    if {[dict exists $record count_$ring] && abs([dict get $record count_$ring] - $count) > 1e-6} {
                        error "calibrate: corner $corner counts ring $ring as [dict get $record count_$ring] and $count"
                    }
                    dict set record count_$ring $count
                }
                level {
                    lassign $line - temp vdd vsm code level
                    dict set record levels [list [expr {round($temp)}] [format %g $vdd] [format %g $vsm]] $code $level
                }
                grid - check {
                    lassign $line kind temp vsm level
                    set temp [expr {round($temp)}]
                    if {[llength $line] != 13} {
                        error "calibrate: the line '$line' of corner $corner is not a grid row"
                    }
                    set rows [expr {[dict exists $record $kind $temp] ? [dict get $record $kind $temp] : {}}]
                    dict set record $kind $temp [linsert $rows end [list $level {*}[lrange $line 4 11]]]
                    dict set record draws [lindex $line 12]
                }
                write_grid {
                    lassign $line - temp vsm level
                    set temp [expr {round($temp)}]
                    if {[llength $line] != 9} {
                        error "calibrate: the line '$line' of corner $corner is not a write grid row"
                    }
                    set rows [expr {[dict exists $record write_grid $temp] ? [dict get $record write_grid $temp] : {}}]
                    dict set record write_grid $temp [linsert $rows end [list $level {*}[lrange $line 4 7]]]
                }
                default {error "calibrate: the line '$line' of corner $corner is not understood"}
            }
        }
    }
    foreach conditions [concat {{25 1 1.2}} [concat {*}[lmap temp $temps {concat {*}[lmap vdd $vdds {lmap vsm $vsms {list $temp $vdd $vsm}}]}]]] {
        if {![dict exists $record levels $conditions] || [dict size [dict get $record levels $conditions]] != 16} {
            error "calibrate: corner $corner lacks the 16 levels at $conditions"
        }
    }
    dict set found $corner $record
}

# Take k of every code at every condition from the grid, read at each code's level, in both modes. In the assist
# mode the write k adds the held-equivalent depth of its corner, temperature, VDD and VSM from the depth record, and
# is also taken at VSM 1.26 V from the write grid drawn there, because the low codes' writes are hardest there.
set modes {base assist}
set table "Corner | temperature (C) | VDD (V) | code | word line (mV) | read k | read k lower bound | write k | write k lower bound | held-equivalent depth (mV) | assist write k | assist write k lower bound | word line at VSM 1.26 V (mV) | held-equivalent depth at VSM 1.26 V (mV) | assist write k at VSM 1.26 V | lower bound\n"
set corner_worst [dict create base {} assist {}]
dict for {corner record} $found {
    foreach mode $modes {
        set worst_$mode [lrepeat 16 Inf]
        set where_$mode [lrepeat 16 {}]
    }
    set draws [dict get $record draws]
    foreach temp $temps {
        set grid [dict get $record grid $temp]
        set high_grid [dict get $record write_grid $temp]
        foreach vdd $vdds {
            set depth [inuwel::held_depth $corner $temp $vdd 1.14]
            set high_depth [inuwel::held_depth $corner $temp $vdd 1.26]
            foreach code $codes {
                set level [dict get $record levels [list $temp $vdd 1.14] $code]
                set high_level [dict get $record levels [list $temp $vdd 1.26] $code]
                set k [dict create base [inuwel::grid_k $grid [expr {$level / 1000.0}] $draws] \
                    assist [inuwel::grid_k $grid [expr {$level / 1000.0}] $draws $depth]]
                # Take code 15, which sits at VSM to within a few microvolts, at the grid's top
                set high_top [lindex [lsort -real -index 0 $high_grid] end 0]
                if {$high_level / 1000.0 > $high_top && $high_level / 1000.0 - $high_top < 0.001} {
                    set high_level [expr {1000.0 * $high_top}]
                }
                set high [inuwel::write_grid_k $high_grid [expr {$high_level / 1000.0}] $draws $high_depth]
                append table [format "%s | %d | %.2f | %d | %.1f | %.2f | %.2f | %.2f | %.2f | %.1f | %.2f | %.2f | %.1f | %.1f | %.2f | %.2f\n" $corner $temp $vdd $code $level \
                    [dict get $k base read k] [dict get $k base read bound] [dict get $k base write k] [dict get $k base write bound] \
                    $depth [dict get $k assist write k] [dict get $k assist write bound] \
                    $high_level $high_depth [dict get $high k] [dict get $high bound]]
                dict set k assist write_high $high
                foreach mode $modes {
                    foreach kind [expr {$mode eq "assist" ? {read write write_high} : {read write}}] {
                        if {[dict get $k $mode $kind k] < [lindex [set worst_$mode] $code]} {
                            lset worst_$mode $code [dict get $k $mode $kind k]
                            lset where_$mode $code [list [expr {$kind eq "write_high" ? "write at VSM 1.26 V" : $kind}] $temp $vdd]
                        }
                    }
                }
            }
        }
    }
    foreach mode $modes {
        dict set found $corner $mode worst [set worst_$mode]
        dict set found $corner $mode where [set where_$mode]
        dict lappend corner_worst $mode [set worst_$mode]
    }
}

# Check the interpolation at levels between grid points against draws made there
set interpolation {}
dict for {corner record} $found {
    foreach temp $temps {
        foreach row [dict get $record check $temp] {
            set level [lindex $row 0]
            set interpolated [inuwel::grid_k [dict get $record grid $temp] $level [dict get $record draws]]
            set direct [dict create \
                read [inuwel::sides_k {*}[lrange $row 1 4] $inuwel::read_limit_mv [dict get $record draws]] \
                write [inuwel::sides_k {*}[lrange $row 5 8] $inuwel::write_limit_mv [dict get $record draws]]]
            foreach kind {read write} {
                lappend interpolation [list $corner $temp $level $kind [dict get $direct $kind k] [dict get $interpolated $kind k] [dict get $direct $kind error]]
            }
        }
    }
}
set largest [lindex [lsort -real -decreasing -index 0 [lmap row $interpolation {list [expr {abs([lindex $row 4] - [lindex $row 5])}] {*}$row}]] 0]
puts [format "calibrate: interpolation in the level grid is off by at most %.3f in k (%s, %d C, %.3f V, %s), against a standard error of %.2f" \
    [lindex $largest 0] {*}[lrange $largest 1 4] [lindex $largest 7]]

# Pick the best code that every corner could share in each mode, for comparison with the trim
set fixed [dict create]
foreach mode $modes {
    lassign [inuwel::best_code [inuwel::worst_of [dict get $corner_worst $mode]]] fixed_code fixed_k
    dict set fixed $mode $fixed_code
    puts [format "calibrate: %s mode, best fixed code %d, worst k %.2f over the corners" $mode $fixed_code $fixed_k]
}

# Widen the corners' ranges by 10%
set ns [lmap {corner record} $found {dict get $record count_n}]
set ps [lmap {corner record} $found {dict get $record count_p}]
set ratios [lmap n $ns p $ps {expr {$n / $p}}]
set inuwel::calibration::n_range [list [expr {int(floor(0.9 * [tcl::mathfunc::min {*}$ns]))}] [expr {int(ceil(1.1 * [tcl::mathfunc::max {*}$ns]))}]]
set inuwel::calibration::p_range [list [expr {int(floor(0.9 * [tcl::mathfunc::min {*}$ps]))}] [expr {int(ceil(1.1 * [tcl::mathfunc::max {*}$ps]))}]]
set inuwel::calibration::ratio_range [list [format %.4f [expr {0.9 * [tcl::mathfunc::min {*}$ratios]}]] [format %.4f [expr {1.1 * [tcl::mathfunc::max {*}$ratios]}]]]

# Take each corner's count slopes against VDD and temperature at the test conditions from the ring fit record
set test_tolerance {vdd_mv 10 temp_c 5}
set fit_record [inuwel::read_file [file join $root doc ring_fit_record.txt]]
set slopes [dict create]
foreach corner $corners {
    dict set slopes $corner [inuwel::count_slopes $fit_record $corner]
    puts [format "calibrate: corner %s count slopes n %.3f and p %.3f a mV, n %.4f / %.4f and p %.4f / %.4f a degree below / above 25 C" \
        $corner {*}[lmap key {n_vdd p_vdd n_cold n_hot p_cold p_hot} {dict get $slopes $corner $key}]]
}

# Place each corner's count pairs over the rings' mismatch, at the bounds of the count sigmas, and their phase,
# with and without the test tolerance
set index 0
foreach corner $corners {
    incr index
    set record [dict get $found $corner]
    foreach kind {plain tolerant} {
        set tolerance [expr {$kind eq "tolerant" ? [dict merge $test_tolerance [dict get $slopes $corner]] : {}}]
        dict set found $corner pairs_$kind [inuwel::count_pairs [dict get $record count_n] [dict get $record count_p] \
            [lindex [dict get $sensor $corner n] 2] [lindex [dict get $sensor $corner p] 2] 100000 $index $tolerance]
    }
}

# Search each mode's map on a coarse grid of weights, then on a fine one around the best, each with its best offset,
# over the codes that the sensor gives with the test tolerance
proc steps {from to step} {
    set values {}
    for {set i 0} {$from + $i * $step <= $to + 1e-9} {incr i} {
        lappend values [format %.4g [expr {$from + $i * $step}]]
    }
    return $values
}
set maps [dict create]
foreach mode $modes {
    set search [dict create]
    dict for {corner record} $found {
        dict set search $corner [dict create pairs [dict get $record pairs_tolerant] margins [dict get $record $mode worst]]
    }
    puts "calibrate: $mode mode, searching the map's weights, n -1.5 to -0.2 and p 0.1 to 1.4 in steps of 0.02"
    lassign [inuwel::search_map $search [steps -1.5 -0.2 0.02] [steps 0.1 1.4 0.02]] coefficients worst stretch
    puts [format "calibrate: %s mode, coarse search gives %s, worst k %.2f over offsets %.2f wide" $mode $coefficients $worst $stretch]
    lassign $coefficients - n_weight p_weight
    lassign [inuwel::search_map $search [steps [expr {$n_weight - 0.03}] [expr {$n_weight + 0.03}] 0.0025] [steps [expr {$p_weight - 0.03}] [expr {$p_weight + 0.03}] 0.0025]] coefficients worst stretch
    puts [format "calibrate: %s mode, fine search gives %s, worst k %.2f over offsets %.2f wide" $mode $coefficients $worst $stretch]
    dict set maps $mode $coefficients
}
set inuwel::calibration::coefficients [dict get $maps base]
set inuwel::calibration::assist [dict create coefficients [dict get $maps assist]]

# Codes of each corner and mode by phase alone, and by phase and the rings' mismatch with and without the tolerance
dict for {corner record} $found {
    set n_phase [inuwel::possible_counts [dict get $record count_n] 1]
    set p_phase [inuwel::possible_counts [dict get $record count_p] 1]
    foreach mode $modes {
        set coefficients [dict get $maps $mode]
        dict set found $corner $mode phase_codes [inuwel::count_codes $n_phase $p_phase $mode]
        foreach kind {plain tolerant} {
            dict set found $corner $mode codes_$kind [inuwel::window_codes [inuwel::code_window [dict get $record pairs_$kind] $coefficients]]
        }
        dict set found $corner $mode target [inuwel::map_code [dict get $record count_n] [dict get $record count_p] $coefficients]
    }
}

# Write the calibration that fuse_code reads
set typical [dict create]
foreach mode $modes {
    dict set typical $mode [inuwel::fuse_code -mode $mode [expr {round([dict get $found tt count_n])}] [expr {round([dict get $found tt count_p])}]]
}
set text "# Fuse-code calibration\n# Generated by scripts/calibrate.tcl (make calibrate) from the calibration bench at the five corners. Do not edit.\n\n"
append text "namespace eval inuwel::calibration {\n"
append text "    variable coefficients {[dict get $maps base]}\n"
append text "    variable n_range {$inuwel::calibration::n_range}\n"
append text "    variable p_range {$inuwel::calibration::p_range}\n"
append text "    variable ratio_range {$inuwel::calibration::ratio_range}\n"
append text "    variable typical_code [dict get $typical base]\n"
append text "    variable count_draws $draws_rings\n"
append text "    variable count_sigma {\n"
dict for {corner rings} $sensor {
    append text [format "        %s {%.4f %.4f}\n" $corner [lindex [dict get $rings n] 2] [lindex [dict get $rings p] 2]]
}
append text "    }\n"
append text "    variable test_tolerance {$test_tolerance}\n"
append text "    variable count_slopes {\n"
dict for {corner values} $slopes {
    append text "        $corner {[join [lmap {key value} $values {format "%s %.5f" $key $value}] { }]}\n"
}
append text "    }\n"
append text "    variable fixed_code [dict get $fixed base]\n"
append text "    variable assist {\n"
append text "        coefficients {[dict get $maps assist]}\n"
append text "        fixed_code [dict get $fixed assist]\n"
append text "        typical_code [dict get $typical assist]\n"
append text "    }\n"
append text "    variable targets {\n"

# Record each corner's codes and their worst k in a mode
proc worst_over {record mode codes} {
    set worst {}
    foreach code $codes {
        set k [lindex [dict get $record $mode worst] $code]
        if {$worst eq {} || $k < [lindex $worst 0]} {
            set worst [list $k $code {*}[lindex [dict get $record $mode where] $code]]
        }
    }
    return [format "%.2f (code %d, %s at %d C, VDD %.2f V)" {*}$worst]
}
set record ""
foreach mode $modes {
    set fixed_code [dict get $fixed $mode]
    set typical_code [dict get $typical $mode]
    append record "[string totitle $mode] mode, map [dict get $maps $mode]\n"
    append record "Corner | n count | p count | n count sigma (mean, sigma, bound) | p count sigma (mean, sigma, bound) | code sigma | codes by phase | codes by phase and mismatch | codes with the test tolerance | target code | fused code | worst k, trimmed | worst k, trimmed without the tolerance | worst k, fixed code $fixed_code | worst k, typical code $typical_code | target level (mV) | level error before trim (mV) | level error after trim (mV)\n"
    dict for {corner data} $found {
        set n [dict get $data count_n]
        set p [dict get $data count_p]
        set nominal [dict get $data levels {25 1 1.2}]
        set target_code [dict get $data $mode target]
        set fused [inuwel::fuse_code -mode $mode [expr {round($n)}] [expr {round($p)}]]
        set target [dict get $nominal $target_code]
        set rings [dict get $sensor $corner]
        if {$mode eq "base"} {
            append text [format "        %s %.1f\n" $corner $target]
        }
        append record [format "%s | %.2f | %.2f | %.2f, %.3f, %.3f | %.2f, %.3f, %.3f | %.3f | %s | %s | %s | %d | %d | %s | %s | %s | %s | %.1f | %.1f | %.1f\n" $corner $n $p \
            {*}[dict get $rings n] {*}[dict get $rings p] [inuwel::code_sigma [lindex [dict get $rings n] 2] [lindex [dict get $rings p] 2] [dict get $maps $mode]] \
            [dict get $data $mode phase_codes] [dict get $data $mode codes_plain] [dict get $data $mode codes_tolerant] $target_code $fused \
            [worst_over $data $mode [dict get $data $mode codes_tolerant]] [worst_over $data $mode [dict get $data $mode codes_plain]] \
            [worst_over $data $mode $fixed_code] [worst_over $data $mode $typical_code] \
            $target [expr {[dict get $nominal $typical_code] - $target}] [expr {[dict get $nominal $fused] - $target}]]
    }
    append record "Best fixed code of the $mode mode $fixed_code.\n\n"
}
append text "    }\n}\n"
inuwel::write_file [file join $root tcl calibration.tcl] $text

# Write the records
set views_text [join [lmap {view names} $views {format "%s at %s" $view [join [dict keys $names] {, }]}] {, and }]
set note "k is taken from $draws draws of the cell's devices a level, on a grid of word-line levels 20 mV apart read at each code's level, and assumes normal lobes. Each k adds the tails of both read lobes or both write sides, and reads -inf where both tails together reach one. Worst k is over -40 and 125 C and VDD 0.95 and 1.05 V at VSM 1.14 V. In the assist mode the read k is the base mode's, and the write k adds the held-equivalent depth of the corner, temperature, VDD and VSM ($inuwel::assist_depth::source) to both write sides' trips, over the same draws, and is also taken at VSM 1.26 V from a write grid drawn there."
append record "$note\n"
set sensor_text [join [lmap {view names} $sensor_views {format "%s at %s" $view [join [dict keys $names] {, }]}] {, and }]
append record "Count sigmas from $draws_rings fixed-seed draws of both rings a corner under the kit's mismatch sections at 25 C and VDD 1.0 V, with the sensor as $sensor_text. The bound is the upper 95% bound of the sigma, and the code sigma carries both bounds through the map's weights. The codes by phase and mismatch lie between the 0.135% and 99.865% points of 100000 fixed-seed draws of both counts, each with a normal error of the bound sigma and a uniform phase. The codes with the test tolerance add to each draw one uniform VDD error within [dict get $test_tolerance vdd_mv] mV and one uniform temperature error within [dict get $test_tolerance temp_c] C, through each corner's count slopes from the simulated counts of doc/ring_fit_record.txt, and each map is searched over those codes.\n"
append record [format "Interpolation in the level grid against draws made between grid points: at most %.3f in k, against a standard error of %.2f there.\n" [lindex $largest 0] [lindex $largest 7]]
inuwel::write_file [file join $root doc calibration_record.txt] "# Generated by scripts/calibrate.tcl (make calibrate) from the calibration bench, with the driver as $views_text\n$record"
set check_text "Interpolation check: corner | temperature (C) | level (V) | kind | k from draws at the level | k interpolated | standard error\n"
foreach row $interpolation {
    append check_text [format "%s | %d | %.3f | %s | %.3f | %.3f | %.3f\n" {*}$row]
}
inuwel::write_file [file join $root doc sigma_table.txt] "# Generated by scripts/calibrate.tcl (make calibrate) from the calibration bench, with the driver as $views_text\n# $note\n$table\n$check_text"
puts "calibrate: wrote tcl/calibration.tcl, doc/calibration_record.txt and doc/sigma_table.txt"
puts $record
