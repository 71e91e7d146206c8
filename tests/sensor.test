# Sensor measurements

package require tcltest
namespace import tcltest::*
package require inuwel

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests sensor_cases]
file mkdir $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

# Write a period table of seed, n period and p period lines
proc period_table {name lines} {
    global scratch
    set path [file join $scratch $name]
    inuwel::write_file $path [join $lines \n]\n
    return $path
}

puts "ring counts from period tables"

test counts-1 {periods of 2.56 and 3.2 ns give 50 and 40 counts in the gate} -body {
    set counts [inuwel::ring_counts [period_table ok.txt {{1 2.56E-09 3.2E-09} {2 3.2E-09 2.56E-09}}] 2 1]
    list [lmap count [dict get $counts count_n] {format %.4f $count}] [lmap count [dict get $counts count_p] {format %.4f $count}]
} -result {{50.0000 40.0000} {40.0000 50.0000}}

test counts-2 {a table from a later first seed} -body {
    dict get [inuwel::ring_counts [period_table later.txt {{26 2.56E-09 3.2E-09}}] 1 26] count_p
} -result 40.0

test counts-3 {a cut table fails} -body {
    inuwel::ring_counts [period_table cut.txt {{1 2.56E-09 3.2E-09}}] 2 1
} -returnCodes error -match glob -result {*holds 1 draws, not 2}

test counts-4 {a garbled period fails} -body {
    inuwel::ring_counts [period_table garbled.txt {{1 2.56E-09 $&period_p}}] 1 1
} -returnCodes error -match glob -result {*not a number*}

test counts-5 {a line without both periods fails} -body {
    inuwel::ring_counts [period_table short.txt {{1 2.56E-09}}] 1 1
} -returnCodes error -match glob -result {*does not hold a seed and two periods}

test counts-6 {a draw out of order fails} -body {
    inuwel::ring_counts [period_table order.txt {{2 2.56E-09 3.2E-09} {1 2.56E-09 3.2E-09}}] 2 1
} -returnCodes error -match glob -result {*not the draw of seed 1}

test counts-7 {a missing table fails} -body {
    inuwel::ring_counts [file join $scratch none.txt] 1 1
} -returnCodes error -match glob -result {there is no period table*}

puts "sigma bounds"

test bound-1 {the upper 95% bound of a sigma from 100 draws is 1.134 times it} -body {
    near [inuwel::sigma_bound 0.5 100] [expr {0.5 * 1.1335}] 0.001
} -result ok

test bound-2 {from 40 draws it is 1.232 times it} -body {
    near [inuwel::sigma_bound 1.0 40] 1.2320 0.003
} -result ok

test bound-3 {more draws give a tighter bound} -body {
    expr {[inuwel::sigma_bound 1.0 200] < [inuwel::sigma_bound 1.0 100]}
} -result 1

test bound-4 {one draw gives no bound} -body {
    inuwel::sigma_bound 1.0 1
} -returnCodes error -match glob -result {*no bound*}

test bound-5 {a garbled sigma fails} -body {
    inuwel::sigma_bound 0.5x 100
} -returnCodes error -match glob -result {*not a number*}

puts "code sigma"

test code-1 {count sigmas through known weights} -body {
    near [inuwel::code_sigma 0.5 0.3 {10 -0.8 0.6}] [expr {hypot(0.4, 0.18)}] 1e-9
} -result ok

test code-2 {the swapped sigmas give another code sigma} -body {
    near [inuwel::code_sigma 0.3 0.5 {10 -0.8 0.6}] [expr {hypot(0.24, 0.3)}] 1e-9
} -result ok

test code-3 {twice the count sigmas give twice the code sigma} -body {
    near [inuwel::code_sigma 1.0 0.6 {10 -0.8 0.6}] [expr {2 * hypot(0.4, 0.18)}] 1e-9
} -result ok

test code-4 {a negative count sigma fails} -body {
    inuwel::code_sigma -0.5 0.3 {10 -0.8 0.6}
} -returnCodes error -match glob -result {*negative*}

test code-5 {a garbled count sigma fails} -body {
    inuwel::code_sigma 0.5 abc {10 -0.8 0.6}
} -returnCodes error -match glob -result {*not a number*}

puts "calibrated count sigmas"

test sigma-1 {a corner's two sigmas} -setup {
    set saved [expr {[info exists inuwel::calibration::count_sigma] ? $inuwel::calibration::count_sigma : {}}]
    set inuwel::calibration::count_sigma {tt {0.30 0.25} ss {0.28 0.21}}
} -body {
    list [inuwel::count_sigma tt] [inuwel::count_sigma ss]
} -cleanup {
    set inuwel::calibration::count_sigma $saved
} -result {{0.30 0.25} {0.28 0.21}}

test sigma-2 {a corner that the calibration lacks fails} -setup {
    set saved [expr {[info exists inuwel::calibration::count_sigma] ? $inuwel::calibration::count_sigma : {}}]
    set inuwel::calibration::count_sigma {tt {0.30 0.25}}
} -body {
    inuwel::count_sigma nokit
} -cleanup {
    set inuwel::calibration::count_sigma $saved
} -returnCodes error -match glob -result {*no count sigmas for corner 'nokit'}

test sigma-3 {a garbled sigma fails} -setup {
    set saved [expr {[info exists inuwel::calibration::count_sigma] ? $inuwel::calibration::count_sigma : {}}]
    set inuwel::calibration::count_sigma {tt {0.30 x}}
} -body {
    inuwel::count_sigma tt
} -cleanup {
    set inuwel::calibration::count_sigma $saved
} -returnCodes error -match glob -result {*not a number*}

puts "skewed model header"

test skew-1 {the nMOS of one section and the pMOS of another} -setup {
    set saved [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
} -body {
    set text [inuwel::skewed_header ff tt]
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    regexp -- {(?s)\.LIB mos_ff\n(.*?)\.ENDL} [inuwel::read_file $library] -> fast
    regexp -- {(?s)\.LIB mos_tt\n(.*?)\.ENDL} [inuwel::read_file $library] -> typical
    regexp -line -- {^\s*(\.param\s+sg13g2_lv_nmos_ctl\s*=.*)$} $fast -> n_card
    regexp -line -- {^\s*(\.param\s+sg13g2_lv_pmos_ctl\s*=.*)$} $typical -> p_card
    list [expr {[string first [string trim $n_card] $text] >= 0}] [expr {[string first [string trim $p_card] $text] >= 0}] \
        [regexp {cornerMOSlv\.lib\s+mos_} $text] [regexp -line {^\.include .*sg13g2_moslv_mod\.lib$} $text] \
        [regexp -line {^\.temp 25$} $text] [regexp -line {^\.param vdd=1\.0$} $text]
} -cleanup {
    set env(SIGNOFF_HEADER) $saved
} -result {1 1 0 1 1 1}

test skew-2 {a header without a low-voltage MOS corner fails} -setup {
    set saved [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
    set env(SIGNOFF_HEADER) [file join $cases header_no_mos.spice]
} -body {
    inuwel::skewed_header ff tt
} -cleanup {
    set env(SIGNOFF_HEADER) $saved
} -returnCodes error -match glob -result {*names no low-voltage MOS corner section}

test skew-3 {a section that the kit lacks fails} -setup {
    set saved [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
} -body {
    inuwel::skewed_header nokit tt
} -cleanup {
    set env(SIGNOFF_HEADER) $saved
} -returnCodes error -match glob -result {*holds no section mos_nokit}

puts "ring outputs held by the clamps"

test clamped-1 {a ring output above a tenth of VDD before the release is named, the other not} -body {
    inuwel::clamped_rings [dict create v(ro_n) {{0 0} {1e-9 0.02} {2e-9 0.9}} v(ro_p) {{0 0} {1e-9 0.15} {2e-9 0.0}}] 1.0 0 1.5e-9
} -result p

test clamped-2 {both the other way round} -body {
    inuwel::clamped_rings [dict create v(ro_n) {{0 0} {1e-9 0.15} {2e-9 0.0}} v(ro_p) {{0 0} {1e-9 0.02} {2e-9 0.9}}] 1.0 0 1.5e-9
} -result n

test clamped-3 {a rise after the release is no fault} -body {
    inuwel::clamped_rings [dict create v(ro_n) {{0 0} {1e-9 0.05} {2e-9 1.0}} v(ro_p) {{0 0} {1e-9 0.05} {2e-9 1.0}}] 1.0 0 1.5e-9
} -result {}

test clamped-4 {the limit scales with VDD} -body {
    inuwel::clamped_rings [dict create v(ro_n) {{0 0} {1e-9 0.15} {2e-9 0.0}} v(ro_p) {{0 0} {1e-9 0.15} {2e-9 0.0}}] 2.0 0 1.5e-9
} -result {}

test clamped-5 {a missing ring fails} -body {
    inuwel::clamped_rings [dict create v(ro_n) {{0 0} {1e-9 0.0}}] 1.0 0 1.5e-9
} -returnCodes error -match glob -result {*hold no v(ro_p)*}

test clamped-6 {a garbled sample fails} -body {
    inuwel::clamped_rings [dict create v(ro_n) {{0 0} {1e-9 high}} v(ro_p) {{0 0} {1e-9 0.0}}] 1.0 0 1.5e-9
} -returnCodes error -match glob -result {*not a time and a value*}

puts "calibrated test tolerance"

proc with_tolerance {body} {
    foreach name {test_tolerance count_slopes} {
        set saved($name) [expr {[info exists inuwel::calibration::$name] ? [set inuwel::calibration::$name] : {}}]
    }
    set inuwel::calibration::test_tolerance {vdd_mv 10 temp_c 5}
    set inuwel::calibration::count_slopes {tt {n_vdd 0.15 p_vdd 0.1 n_cold 0.04 n_hot 0.02 p_cold 0.01 p_hot 0.02}}
    set code [catch {uplevel 1 $body} result]
    foreach name {test_tolerance count_slopes} {
        set inuwel::calibration::$name $saved($name)
    }
    return -code $code $result
}

test tolerance-1 {a corner's tolerance joins the bounds and its slopes} -body {
    with_tolerance {lmap key {vdd_mv temp_c n_vdd p_hot} {dict get [inuwel::test_tolerance tt] $key}}
} -result {10 5 0.15 0.02}

test tolerance-2 {a corner without slopes fails} -body {
    with_tolerance {inuwel::test_tolerance nokit}
} -returnCodes error -match glob -result {*no count slopes for corner 'nokit'}

test tolerance-3 {a garbled slope fails} -body {
    with_tolerance {
        set inuwel::calibration::count_slopes {tt {n_vdd 0.15 p_vdd x n_cold 0.04 n_hot 0.02 p_cold 0.01 p_hot 0.02}}
        inuwel::test_tolerance tt
    }
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
