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

cleanupTests
