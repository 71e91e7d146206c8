# Fuse-code trim

package require tcltest
namespace import tcltest::*
package require inuwel

# Use a calibration of known shape, so the tests do not follow the committed one
proc use_test_calibration {} {
    set inuwel::calibration::coefficients {10.0 -0.3 0.2}
    set inuwel::calibration::n_range {30 60}
    set inuwel::calibration::p_range {30 60}
    set inuwel::calibration::ratio_range {0.8 1.25}
}

test fuse-1 {a known pair gives its code} -setup use_test_calibration -body {
    inuwel::fuse_code 40 38
} -result 6

test fuse-2 {the swapped pair gives another code} -setup use_test_calibration -body {
    inuwel::fuse_code 38 40
} -result 7

test fuse-3 {codes clamp at the top of the fuse range} -setup {
    use_test_calibration
    set inuwel::calibration::coefficients {30.0 -0.2 0.1}
} -body {
    inuwel::fuse_code 40 40
} -result 15

test fuse-3b {codes clamp at the bottom of the fuse range} -setup {
    use_test_calibration
    set inuwel::calibration::coefficients {-20.0 0.1 0.1}
} -body {
    inuwel::fuse_code 40 40
} -result 0

test fuse-4 {a dead ring fails} -setup use_test_calibration -body {
    inuwel::fuse_code 0 40
} -returnCodes error -match glob -result {*dead or saturated*}

test fuse-5 {a saturated count fails} -setup use_test_calibration -body {
    inuwel::fuse_code 40 255
} -returnCodes error -match glob -result {*dead or saturated*}

test fuse-6 {a count of 300 fails} -setup use_test_calibration -body {
    inuwel::fuse_code 300 40
} -returnCodes error -match glob -result {*dead or saturated*}

test fuse-7 {a missing argument fails} -setup use_test_calibration -body {
    inuwel::fuse_code 40
} -returnCodes error -match glob -result {usage:*}

test fuse-8 {a garbled count fails} -setup use_test_calibration -body {
    inuwel::fuse_code 4x 40
} -returnCodes error -match glob -result {*not an integer*}

test fuse-9 {a count outside the calibrated range fails} -setup use_test_calibration -body {
    inuwel::fuse_code 61 55
} -returnCodes error -match glob -result {*outside the calibrated range 30 to 60*}

test fuse-10 {an n/p ratio outside its range fails} -setup use_test_calibration -body {
    inuwel::fuse_code 59 31
} -returnCodes error -match glob -result {*ratio*}

test counts-1 {either phase of a 300 MHz ring over 128 ns} -body {
    inuwel::possible_counts 300e6 128e-9
} -result {38 39}

test counts-2 {a ring with a whole number of periods gives one count} -body {
    inuwel::possible_counts 312.5e6 128e-9
} -result {40}

test counts-3 {a stopped ring fails} -body {
    inuwel::possible_counts 0 128e-9
} -returnCodes error -match glob -result {*gives no count*}

test best-1 {the largest margin wins when neighbours do not count} -body {
    inuwel::best_code {5 9 30 12 8}
} -result {2 30}

test best-2 {a weak neighbour one code away moves the pick} -body {
    inuwel::best_code {5 9 30 12 8 20 22 21 3} {-1 0 1}
} -result {6 20}

test best-3 {the same margins in reverse order give the mirrored pick} -body {
    inuwel::best_code [lreverse {5 9 30 12 8 20 22 21 3}] {-1 0 1}
} -result {2 20}

test best-4 {the end codes have one neighbour} -body {
    inuwel::best_code {40 39 2 3} {-1 0 1}
} -result {0 39}

test best-5 {a garbled margin fails} -body {
    inuwel::best_code {5 x 7} {-1 0 1}
} -returnCodes error -match glob -result {*not a number*}

test best-6 {no margins fail} -body {
    inuwel::best_code {} {-1 0 1}
} -returnCodes error -match glob -result {*no margins*}

test best-7 {offsets of a fraction reach the codes they round to} -body {
    list [inuwel::reached 5 {-0.7 -0.2 0.3 0.6}] [inuwel::reached 0 {-0.7 0.6}] [inuwel::reached 15 {0.3 0.6}]
} -result {{4 5 6} {0 1} 15}

test best-8 {one-sided offsets move the pick away from the weak side} -body {
    list [inuwel::best_code {1 2 9 8 7 3 1} {0 0.6}] [inuwel::best_code {1 2 9 8 7 3 1} {-0.6 0}]
} -result {{2 8} {3 8}}

test best-9 {a garbled offset fails} -body {
    inuwel::best_code {1 2 3} {0 1x}
} -returnCodes error -match glob -result {*not a number*}

test codes-1 {every pair of counts is mapped, each code once} -body {
    list [inuwel::count_codes {45 46} {46 47}] [inuwel::count_codes {46} {46}] [inuwel::count_codes {46 45} {47 46}]
} -result [list [lsort -integer -unique [list [inuwel::fuse_code 45 46] [inuwel::fuse_code 45 47] [inuwel::fuse_code 46 46] [inuwel::fuse_code 46 47]]] [inuwel::fuse_code 46 46] [lsort -integer -unique [list [inuwel::fuse_code 45 46] [inuwel::fuse_code 45 47] [inuwel::fuse_code 46 46] [inuwel::fuse_code 46 47]]]]

test codes-2 {a bad count fails} -body {
    inuwel::count_codes {46 0} {46}
} -returnCodes error -match glob -result {*dead or saturated*}

test worst-1 {the worst of each code over corners, in either order} -body {
    list [inuwel::worst_of {{5 9 30} {7 2 31}}] [inuwel::worst_of {{7 2 31} {5 9 30}}]
} -result {{5 2 30} {5 2 30}}

test worst-2 {lists of unequal length fail} -body {
    inuwel::worst_of {{5 9 30} {7 2}}
} -returnCodes error -match glob -result {*differ in length*}

test exact-1 {the map at the exact periods, where the counts of one phase give another code} -setup use_test_calibration -body {
    list [inuwel::exact_code 40.9 38.4] [inuwel::fuse_code 40 38]
} -result {5 6}

test exact-2 {the swapped periods give another code} -setup use_test_calibration -body {
    inuwel::exact_code 38.4 40.9
} -result 7

test exact-3 {coefficients given override the calibration's} -setup use_test_calibration -body {
    inuwel::exact_code 40.9 38.4 {0.0 0.1 0.1}
} -result 8

test exact-4 {a garbled period count fails} -setup use_test_calibration -body {
    inuwel::exact_code 40.9 3x.4
} -returnCodes error -match glob -result {*p ring's periods*not a number*}

test exact-5 {a stopped ring fails} -setup use_test_calibration -body {
    inuwel::exact_code 0 38.4
} -returnCodes error -match glob -result {*n ring gives 0 periods*}

test exact-6 {a missing period count fails} -setup use_test_calibration -body {
    inuwel::exact_code 40.9
} -returnCodes error -match glob -result {wrong # args*}

puts "count pairs under mismatch and phase"

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

# Weight of each pair in a list of count pairs, zero where it is missing
proc pair_weight {pairs n p} {
    foreach row $pairs {
        if {[lindex $row 0] == $n && [lindex $row 1] == $p} {
            return [lindex $row 2]
        }
    }
    return 0
}

# Mean and sigma of one ring's count over weighted pairs
proc ring_spread {pairs column} {
    set mean 0.0
    foreach row $pairs {
        set mean [expr {$mean + [lindex $row $column] * [lindex $row 2]}]
    }
    set square 0.0
    foreach row $pairs {
        set square [expr {$square + ([lindex $row $column] - $mean) ** 2 * [lindex $row 2]}]
    }
    return [list $mean [expr {sqrt($square)}]]
}

test pairs-1 {with no mismatch each ring counts either rounding, as often as its fraction says} -body {
    set pairs [inuwel::count_pairs 46.3 40.6 0 0 20000]
    list [llength $pairs] [near [pair_weight $pairs 46 40] 0.28 0.01] [near [pair_weight $pairs 46 41] 0.42 0.01] \
        [near [pair_weight $pairs 47 40] 0.12 0.01] [near [pair_weight $pairs 47 41] 0.18 0.01]
} -result {4 ok ok ok ok}

test pairs-2 {a count sigma of one spreads the count by one and the phase's sixth} -body {
    set pairs [inuwel::count_pairs 46.3 40.6 1.0 0.5 40000]
    lassign [ring_spread $pairs 0] n_mean n_sigma
    lassign [ring_spread $pairs 1] p_mean p_sigma
    list [near $n_mean 46.3 0.02] [near $n_sigma [expr {sqrt(1 + 1 / 6.0)}] 0.02] [near $p_mean 40.6 0.02] [near $p_sigma [expr {sqrt(0.25 + 1 / 6.0)}] 0.02]
} -result {ok ok ok ok}

test pairs-3 {the same seed gives the same pairs} -body {
    expr {[inuwel::count_pairs 46.3 40.6 0.3 0.2 5000 7] eq [inuwel::count_pairs 46.3 40.6 0.3 0.2 5000 7]}
} -result 1

test pairs-4 {a garbled sigma fails} -body {
    inuwel::count_pairs 46.3 40.6 0.3x 0.2
} -returnCodes error -match glob -result {*not a number*}

test pairs-5 {a negative sigma fails} -body {
    inuwel::count_pairs 46.3 40.6 0.3 -0.2
} -returnCodes error -match glob -result {*negative*}

test pairs-6 {a missing sigma fails} -body {
    inuwel::count_pairs 46.3 40.6 0.3
} -returnCodes error -match glob -result {wrong # args*}

puts "code windows"

test window-1 {a tail below the 0.135% point is left out} -body {
    inuwel::code_window {{40 40 0.001} {41 40 0.998} {42 40 0.001}} {-35 1 0}
} -result {6 6}

test window-2 {a tail above the 0.135% point is kept, on both sides} -body {
    inuwel::code_window {{40 40 0.002} {41 40 0.996} {42 40 0.002}} {-35 1 0}
} -result {5 7}

test window-3 {a lopsided tail moves only its own end, in either direction} -body {
    list [inuwel::code_window {{40 40 0.002} {41 40 0.997} {42 40 0.001}} {-35 1 0}] \
        [inuwel::code_window {{40 40 0.001} {41 40 0.997} {42 40 0.002}} {-35 1 0}]
} -result {{5 6} {6 7}}

test window-4 {with no mismatch the window holds the codes of both roundings} -setup {
    set saved $inuwel::calibration::coefficients
    set inuwel::calibration::coefficients {21.5 -0.74 0.52}
} -body {
    set window [inuwel::code_window [inuwel::count_pairs 46.3 46.6 0 0 20000] $inuwel::calibration::coefficients]
    expr {[inuwel::window_codes $window] eq [lsort -integer -unique [concat {*}[lmap n {46 47} {lmap p {46 47} {inuwel::map_code $n $p $inuwel::calibration::coefficients}}]]]}
} -cleanup {
    set inuwel::calibration::coefficients $saved
} -result 1

test window-5 {a mismatch of one count widens the window on both sides} -body {
    set narrow [inuwel::code_window [inuwel::count_pairs 46.3 46.6 0 0 20000] {21.5 -0.74 0.52}]
    set wide [inuwel::code_window [inuwel::count_pairs 46.3 46.6 1.0 1.0 100000] {21.5 -0.74 0.52}]
    list [expr {[lindex $wide 0] < [lindex $narrow 0]}] [expr {[lindex $wide 1] > [lindex $narrow 1]}]
} -result {1 1}

test window-6 {weights that do not add up to one fail} -body {
    inuwel::code_window {{40 40 0.3} {41 40 0.3}} {-35 1 0}
} -returnCodes error -match glob -result {*add up to*}

test window-7 {a garbled pair fails} -body {
    inuwel::code_window {{40 40}} {-35 1 0}
} -returnCodes error -match glob -result {*not n, p and a weight*}

puts "map search"

# Two corners whose best codes lie 5 codes apart for counts 10 apart
proc two_corners {} {
    set low [lrepeat 16 1.0]
    lset low 3 5.0
    lset low 2 4.0
    set high [lrepeat 16 1.0]
    lset high 8 6.0
    lset high 9 4.5
    return [dict create \
        slow [dict create pairs {{40 40 1.0}} margins $low] \
        fast [dict create pairs {{50 40 1.0}} margins $high]]
}

test search-1 {the weight and offset that put each corner on its best code} -body {
    inuwel::search_map [two_corners] {0.3 0.5 0.7} {0}
} -result {{-17 0.5 0} 5.0 1.0}

test search-2 {the corners swapped give the mirrored weight} -body {
    set corners [two_corners]
    dict set corners slow pairs {{50 40 1.0}}
    dict set corners fast pairs {{40 40 1.0}}
    inuwel::search_map $corners {-0.7 -0.5 -0.3} {0}
} -result {{28 -0.5 0} 5.0 1.0}

test search-3 {a corner whose window spans two codes is judged by the worse} -body {
    set corners [two_corners]
    dict set corners fast pairs {{49 40 0.5} {51 40 0.5}}
    lindex [inuwel::search_map $corners {0.5} {0}] 1
} -result 4.5

test search-3b {of two weights with the same worst, the one with the wider stretch of offsets wins, in either order} -body {
    set low [lrepeat 16 1.0]
    lset low 3 5.0
    lset low 4 5.0
    set high [lrepeat 16 1.0]
    lset high 8 6.0
    lset high 9 6.0
    set corners [dict create slow [dict create pairs {{40 40 1.0}} margins $low] fast [dict create pairs {{50 40 1.0}} margins $high]]
    list [inuwel::search_map $corners {0.5 0.6} {0}] [inuwel::search_map $corners {0.6 0.5} {0}]
} -result {{{-16.5 0.5 0} 5.0 2.0} {{-16.5 0.5 0} 5.0 2.0}}

test search-3c {a code whose k is minus infinity is never chosen} -body {
    set corners [two_corners]
    dict set corners slow margins [lreplace [dict get $corners slow margins] 2 2 -Inf]
    inuwel::search_map $corners {0.3 0.5 0.7} {0}
} -result {{-17 0.5 0} 5.0 1.0}

test search-4 {a corner with a garbled margin fails} -body {
    set corners [two_corners]
    dict set corners fast margins [lreplace [dict get $corners fast margins] 4 4 x]
    inuwel::search_map $corners {0.5} {0}
} -returnCodes error -match glob -result {*not a number*}

test search-5 {a corner without pairs fails} -body {
    set corners [two_corners]
    dict unset corners fast pairs
    inuwel::search_map $corners {0.5} {0}
} -returnCodes error -match glob -result {*holds no pairs*}

test mode-1 {the assist mode maps the same counts through its own coefficients} -setup {
    use_test_calibration
    set inuwel::calibration::assist {coefficients {4.0 -0.3 0.2}}
} -body {
    list [inuwel::fuse_code 40 38] [inuwel::fuse_code -mode base 40 38] [inuwel::fuse_code -mode assist 40 38] [inuwel::fuse_code -mode assist 38 40]
} -result {6 6 0 1}

test mode-2 {an unknown mode fails} -setup use_test_calibration -body {
    inuwel::fuse_code -mode fast 40 38
} -returnCodes error -match glob -result {*neither base nor assist*}

test mode-3 {a calibration without the assist map fails in the assist mode} -setup {
    use_test_calibration
    unset -nocomplain inuwel::calibration::assist
} -body {
    inuwel::fuse_code -mode assist 40 38
} -returnCodes error -match glob -result {*no map for the assist mode*}

test mode-4 {a mode without counts fails} -setup use_test_calibration -body {
    inuwel::fuse_code -mode assist 40
} -returnCodes error -match glob -result {usage:*}

test mode-5 {the assist mode checks its counts like the base mode} -setup {
    use_test_calibration
    set inuwel::calibration::assist {coefficients {4.0 -0.3 0.2}}
} -body {
    inuwel::fuse_code -mode assist 0 38
} -returnCodes error -match glob -result {*dead or saturated*}

# Slopes of 1 n period and 0.5 p period a mV, 0.1 and 0.2 a degree below 25 C, 0.3 and 0.4 above
proc slopes {} {
    return {vdd_mv 10 temp_c 5 n_vdd 1.0 p_vdd 0.5 n_cold 0.1 n_hot 0.3 p_cold 0.2 p_hot 0.4}
}

test shift-1 {a VDD error moves each ring by its own slope} -body {
    list [inuwel::test_shift [slopes] 10 0] [inuwel::test_shift [slopes] -10 0]
} -result {{10.0 5.0} {-10.0 -5.0}}

test shift-2 {a temperature error takes the cold slope below 25 C and the hot slope above} -body {
    lmap value [concat [inuwel::test_shift [slopes] 0 -5] [inuwel::test_shift [slopes] 0 5]] {format %.2f $value}
} -result {-0.50 -1.00 1.50 2.00}

test shift-3 {a tolerance without a slope fails} -body {
    inuwel::count_pairs 46.5 40.5 0 0 1000 1 {vdd_mv 10 temp_c 5 n_vdd 1.0}
} -returnCodes error -match glob -result {*holds no p_vdd*}

test shift-4 {a garbled slope fails} -body {
    inuwel::count_pairs 46.5 40.5 0 0 1000 1 [dict replace [slopes] n_hot 0.x]
} -returnCodes error -match glob -result {*not a number*}

test shift-5 {no tolerance leaves the pairs as they were} -body {
    expr {[inuwel::count_pairs 46.3 40.6 0.4 0.3 5000 3] eq [inuwel::count_pairs 46.3 40.6 0.4 0.3 5000 3 {}]}
} -result 1

test shift-6 {a VDD tolerance of 10 mV at 1 period a mV spreads the n counts over 21 periods and the phase} -body {
    set tolerance [dict replace [slopes] temp_c 0 p_vdd 0.0]
    set counts [lsort -integer -unique [lmap row [inuwel::count_pairs 46.5 40.5 0 0 20000 1 $tolerance] {lindex $row 0}]]
    set ps [lsort -integer -unique [lmap row [inuwel::count_pairs 46.5 40.5 0 0 20000 1 $tolerance] {lindex $row 1}]]
    list [lindex $counts 0] [lindex $counts end] $ps
} -result {36 57 {40 41}}

test shift-7 {the tolerance widens the code window at a known map} -body {
    set coefficients {0.0 0.1 0.0}
    set narrow [inuwel::code_window [inuwel::count_pairs 46.5 40.5 0 0 20000 1] $coefficients]
    set wide [inuwel::code_window [inuwel::count_pairs 46.5 40.5 0 0 20000 1 [dict replace [slopes] temp_c 0]] $coefficients]
    list $narrow $wide
} -result {{5 5} {4 6}}

set record "Process | temp (C) | VDD (V) | n count | n model | p count | p model | worst error (%)
tt | -40.0 | 1.0 | 47.65 | 47.95 | 33.52 | 33.29 | 0.67
tt | 125.0 | 1.0 | 52.50 | 52.61 | 36.64 | 36.52 | 0.35
tt | 25.0 | 0.95 | 42.57 | 42.14 | 29.28 | 29.54 | 1.01
tt | 25.0 | 1.0 | 50.15 | 49.74 | 34.16 | 34.53 | 1.08
tt | 25.0 | 1.05 | 58.02 | 57.66 | 39.24 | 39.72 | 1.23
ss | 25.0 | 1.0 | 36.42 | 36.14 | 23.97 | 24.31 | 1.43"

test slopes-1 {the slopes of a process from the simulated counts of the ring fit record} -body {
    set slopes [inuwel::count_slopes $record tt]
    lmap key {n_vdd p_vdd n_cold n_hot p_cold p_hot} {format %.4f [dict get $slopes $key]}
} -result {0.1545 0.0996 0.0385 0.0235 0.0098 0.0248}

test slopes-2 {a process without its rows fails} -body {
    inuwel::count_slopes $record ss
} -returnCodes error -match glob -result {*holds no counts of ss at 25 C and VDD 0.95 V*}

test slopes-3 {a garbled count fails} -body {
    inuwel::count_slopes [string map {58.02 5x.02} $record] tt
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
