# Behavioural model: level equation, fit and comparison

package require tcltest
namespace import tcltest::*
package require inuwel

proc millivolts {value} {
    format %.3f [expr {$value * 1e3}]
}

# Build 16 levels (mV) from the model equation
proc model_curve {vt0 gamma {vdd 1.0} {vsm 1.2}} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        expr {[inuwel::model_level $code $vdd $vsm $vt0 $gamma] * 1e3}
    }
}

test model-1 {code 0 gives VDD and code 15 gives VSM} -body {
    list [millivolts [inuwel::model_level 0 1.0 1.2 0.4 0.1]] [millivolts [inuwel::model_level 15 1.0 1.2 0.4 0.1]]
} -result {1000.000 1200.000}

test model-2 {code 8 with no well bias has its hand-worked level} -body {
    # u(VSM) = 0.8, u(VDD) = 0.6, u(wl) = sqrt((8 * 0.64 + 7 * 0.36) / 15) = 0.713676
    millivolts [inuwel::model_level 8 1.0 1.2 0.4 0.0]
} -result 1113.676

test model-3 {well bias on the VDD twins raises the level} -body {
    expr {[inuwel::model_level 8 1.0 1.2 0.4 0.2] > [inuwel::model_level 8 1.0 1.2 0.4 0.0]}
} -result 1

test model-4 {the fit of two levels gives back the whole curve} -body {
    set levels [model_curve 0.45 0.2]
    lassign [inuwel::fit_level 5 [expr {[lindex $levels 5] / 1e3}] 10 [expr {[lindex $levels 10] / 1e3}] 1.0 1.2] vt0 gamma residual
    lassign [inuwel::worst_difference [model_curve $vt0 $gamma] $levels] worst
    list [expr {$worst < 0.01}] [expr {$residual < 0.001}]
} -result {1 1}

test model-5 {the fit holds at the widest rail gap} -body {
    set levels [model_curve 0.3 0.05 0.95 1.26]
    lassign [inuwel::fit_level 4 [expr {[lindex $levels 4] / 1e3}] 11 [expr {[lindex $levels 11] / 1e3}] 0.95 1.26] vt0 gamma
    lassign [inuwel::worst_difference [model_curve $vt0 $gamma 0.95 1.26] $levels] worst
    expr {$worst < 0.01}
} -result 1

test model-6 {levels that no unit ratio gives leave a large residual} -body {
    lassign [inuwel::fit_level 5 1.0400 10 1.1800 1.0 1.2] vt0 gamma residual
    expr {$residual > 5}
} -result 1

test model-7 {fit codes in falling order fail} -body {
    inuwel::fit_level 10 1.14 5 1.07 1.0 1.2
} -returnCodes error -match glob -result {*must rise*}

test model-8 {a level outside the rails fails} -body {
    inuwel::fit_level 5 1.25 10 1.14 1.0 1.2
} -returnCodes error -match glob -result {*outside VDD*}

test model-9 {a garbled level fails} -body {
    inuwel::fit_level 5 1.07x 10 1.14 1.0 1.2
} -returnCodes error -match glob -result {*not a number*}

test model-10 {beta comes back from the current that it gives} -body {
    set level [inuwel::model_level 10 1.0 1.2 0.4 0.1]
    set u_vsm 0.8
    set u_wl [expr {$level - 0.4 - 0.1 * (1.2 - $level)}]
    set current [expr {80e-6 * 10 / 2.0 * ($u_vsm ** 2 - $u_wl ** 2)}]
    format %.3f [expr {[inuwel::model_beta 10 $level $current 1.0 1.2 0.4 0.1] * 1e6}]
} -result 80.000

test model-11 {no current through the VSM twins fails} -body {
    inuwel::model_beta 10 1.1 0 1.0 1.2 0.4 0.1
} -returnCodes error -match glob -result {*no current*}

test difference-1 {the worst difference is found when it comes first} -body {
    set base [model_curve 0.4 0.0]
    inuwel::worst_difference [lreplace $base 0 0 [expr {[lindex $base 0] + 3.0}]] [lreplace $base 9 9 [expr {[lindex $base 9] - 1.0}]]
} -result {3.0 0}

test difference-2 {the worst difference is found when it comes last} -body {
    set base [model_curve 0.4 0.0]
    inuwel::worst_difference [lreplace $base 0 0 [expr {[lindex $base 0] + 1.0}]] [lreplace $base 15 15 [expr {[lindex $base 15] - 3.0}]]
} -result {3.0 15}

test difference-3 {a model below the transistors counts as much as one above} -body {
    set base [model_curve 0.4 0.0]
    lindex [inuwel::worst_difference [lreplace $base 6 6 [expr {[lindex $base 6] - 2.5}]] $base] 0
} -result 2.5

test difference-4 {a short list fails} -body {
    inuwel::worst_difference [lrange [model_curve 0.4 0.0] 0 14] [model_curve 0.4 0.0]
} -returnCodes error -match glob -result {*15 values, not 16*}

test difference-5 {a garbled level fails} -body {
    inuwel::worst_difference [lreplace [model_curve 0.4 0.0] 3 3 nan] [model_curve 0.4 0.0]
} -returnCodes error -match glob -result {*not a number*}

test strengths-1 {sf is slow nMOS and fast pMOS} -body {
    inuwel::strengths sf
} -result {-1 1}

test strengths-2 {fs is fast nMOS and slow pMOS} -body {
    inuwel::strengths fs
} -result {1 -1}

test strengths-3 {an unknown process fails} -body {
    inuwel::strengths xx
} -returnCodes error -match glob -result {*not one of*}

test fit-1 {a plane through exact points comes back} -body {
    set rows {}
    set values {}
    foreach x {0 1 2 3} y {0 2 1 3} {
        lappend rows [list 1.0 $x $y]
        lappend values [expr {2.0 + 0.5 * $x - 0.25 * $y}]
    }
    lmap value [inuwel::least_squares $rows $values] {format %.4f $value}
} -result {2.0000 0.5000 -0.2500}

test fit-2 {the line through scattered points splits the scatter} -body {
    lmap value [inuwel::least_squares {{1 0} {1 1} {1 2} {1 3}} {1.0 3.0 5.0 9.0}] {format %.4f $value}
} -result {0.6000 2.6000}

test fit-3 {dependent terms fail} -body {
    inuwel::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*not independent*}

test fit-4 {too few points fail} -body {
    inuwel::least_squares {{1 0 0} {1 1 0}} {1 2}
} -returnCodes error -match glob -result {*can't fit 3 terms*}

test fit-5 {a garbled value fails} -body {
    inuwel::least_squares {{1 0} {1 1} {1 2}} {1 2x 3}
} -returnCodes error -match glob -result {*not a number*}

# Read the fitted tt frequencies from the model's include file
proc fitted {name} {
    set text [inuwel::read_file [file join [file dirname [file dirname [file normalize [info script]]]] model ring_fit.vams]]
    regexp -line "^`define $name (\\S+)" $text -> value
    return $value
}

test counts-1 {at tt, 25 C and 1.0 V each count is the fitted frequency times 128 ns} -body {
    set folder [tcltest::makeDirectory model_counts]
    lassign [lindex [inuwel::model_counts {{tt 25 1.0}} $folder] 0] n p
    list [format %.3f [expr {$n / ([fitted RING_N_F0] * 128e-9)}]] [format %.3f [expr {$p / ([fitted RING_P_F0] * 128e-9)}]]
} -result {1.000 1.000}

test counts-2 {slow nMOS lowers the n count and fast pMOS raises the p count, and fs the other way} -body {
    set folder [tcltest::makeDirectory model_counts]
    lassign [inuwel::model_counts {{tt 25 1.0} {sf 25 1.0} {fs 25 1.0}} $folder] typical slow_fast fast_slow
    list [expr {[lindex $slow_fast 0] < [lindex $typical 0]}] [expr {[lindex $slow_fast 1] > [lindex $typical 1]}] \
        [expr {[lindex $fast_slow 0] > [lindex $typical 0]}] [expr {[lindex $fast_slow 1] < [lindex $typical 1]}]
} -result {1 1 1 1}

test counts-3 {a higher VDD gives more counts} -body {
    set folder [tcltest::makeDirectory model_counts]
    lassign [inuwel::model_counts {{tt 25 0.95} {tt 25 1.05}} $folder] low high
    expr {[lindex $high 0] > [lindex $low 0] && [lindex $high 1] > [lindex $low 1]}
} -result 1

test counts-4 {a garbled temperature fails} -body {
    inuwel::model_counts {{tt 2x5 1.0}} [tcltest::makeDirectory model_counts]
} -returnCodes error -match glob -result {*not a number*}

test counts-5 {an unknown process fails} -body {
    inuwel::model_counts {{nokit 25 1.0}} [tcltest::makeDirectory model_counts]
} -returnCodes error -match glob -result {*not one of*}

cleanupTests
