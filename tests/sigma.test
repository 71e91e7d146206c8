# Margins in sigma

package require tcltest
namespace import tcltest::*
package require inuwel

set cases [file join [file dirname [file normalize [info script]]] cases]

# Sample of n draws with exactly the given mean and sample sigma, spread as normal quantiles
proc drawn {mean sigma {count 200}} {
    set values {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend values [inuwel::tail_k [expr {1.0 - ($i - 0.5) / $count}]]
    }
    lassign [inuwel::mean_sigma $values] center spread
    return [lmap value $values {expr {$mean + $sigma * ($value - $center) / $spread}}]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

puts "normal tails"

test tail-1 {half of a normal lies above its mean} -body {
    near [inuwel::tail 0] 0.5 1e-7
} -result ok

test tail-2 {5% lies above 1.645 sigma} -body {
    near [inuwel::tail 1.6449] 0.05 1e-5
} -result ok

test tail-3 {the tail at 6 sigma is 9.87e-10} -body {
    near [expr {[inuwel::tail 6] / 9.8659e-10}] 1.0 1e-4
} -result ok

test tail-4 {a negative k has the upper tail} -body {
    near [inuwel::tail -1.6449] 0.95 1e-5
} -result ok

test tail-5 {k from its tail, at 3 and 6 sigma} -body {
    list [near [inuwel::tail_k [inuwel::tail 3]] 3 1e-6] [near [inuwel::tail_k [inuwel::tail 6]] 6 1e-6]
} -result {ok ok}

test tail-6 {a tail of one or more gives minus infinity} -body {
    inuwel::tail_k 1.2
} -result -Inf

test tail-7 {a garbled probability fails} -body {
    inuwel::tail_k 0.0x1
} -returnCodes error -match glob -result {*not a number*}

puts "mean and sigma"

test spread-1 {a known sample} -body {
    lassign [inuwel::mean_sigma {1 2 3 4 5}] mean sigma
    list [near $mean 3 1e-12] [near $sigma 1.5811388 1e-6]
} -result {ok ok}

test spread-2 {a drawn sample keeps its mean and sigma} -body {
    lassign [inuwel::mean_sigma [drawn 250.0 12.0]] mean sigma
    list [near $mean 250 1e-9] [near $sigma 12 1e-9]
} -result {ok ok}

test spread-3 {one value has no sigma} -body {
    inuwel::mean_sigma {3}
} -returnCodes error -match glob -result {*has no sigma*}

test spread-4 {a garbled value fails} -body {
    inuwel::mean_sigma {1 2 three}
} -returnCodes error -match glob -result {*not a number*}

puts "k of two sides"

test k-1 {one side alone far above the other gives that side's k} -body {
    set margin [inuwel::sigma_margin [drawn 240.0 12.0] [drawn 600.0 12.0] 120]
    list [near [dict get $margin k_1] 10 1e-9] [near [dict get $margin k] 10 1e-6]
} -result {ok ok}

test k-2 {the standard error at k 6 from 200 draws} -body {
    near [inuwel::k_error 6 200] [expr {sqrt(19.0 / 200)}] 1e-12
} -result ok

test k-3 {two equal sides at 5 sigma add to 4.86} -body {
    set margin [inuwel::sigma_margin [drawn 250.0 20.0] [drawn 250.0 20.0] 150]
    list [near [dict get $margin k] 4.8648 1e-3] [near [dict get $margin bound] [expr {4.8648 - 1.645 * sqrt((1 + 4.8648 ** 2 / 2) / 200)}] 1e-3]
} -result {ok ok}

test k-4 {unequal sides, the weaker first} -body {
    set margin [inuwel::sigma_margin [drawn 270.0 20.0] [drawn 330.0 20.0] 150]
    list [near [dict get $margin k_1] 6 1e-9] [near [dict get $margin k_2] 9 1e-9] [near [dict get $margin k] 6 1e-3]
} -result {ok ok ok}

test k-5 {unequal sides, the weaker second} -body {
    set margin [inuwel::sigma_margin [drawn 330.0 20.0] [drawn 270.0 20.0] 150]
    list [near [dict get $margin k_1] 9 1e-9] [near [dict get $margin k_2] 6 1e-9] [near [dict get $margin k] 6 1e-3]
} -result {ok ok ok}

test k-6 {a mean below the limit gives a negative k} -body {
    near [dict get [inuwel::sigma_margin [drawn 130.0 10.0] [drawn 400.0 10.0] 150] k] -2 1e-6
} -result ok

test k-7 {a doubled sigma halves k} -body {
    set narrow [dict get [inuwel::sigma_margin [drawn 270.0 10.0] [drawn 900.0 10.0] 150] k]
    set wide [dict get [inuwel::sigma_margin [drawn 270.0 20.0] [drawn 900.0 20.0] 150] k]
    list [near $narrow 12 1e-4] [near $wide 6 1e-4]
} -result {ok ok}

test k-8 {sides of unequal draws fail} -body {
    inuwel::sigma_margin [drawn 270.0 10.0] [drawn 270.0 10.0 199] 150
} -returnCodes error -match glob -result {*200 and 199 draws*}

test k-9 {draws without spread fail} -body {
    inuwel::sigma_margin [lrepeat 200 270.0] [drawn 270.0 10.0] 150
} -returnCodes error -match glob -result {*no spread*}

puts "worst of several"

test worst-1 {the lowest bound wins when it comes first} -body {
    inuwel::worst_sigma {a {bound 4.5} b {bound 6.0}}
} -result a

test worst-2 {the lowest bound wins when it comes last} -body {
    inuwel::worst_sigma {b {bound 6.0} a {bound 4.5}}
} -result a

test worst-3 {nothing to pick from fails} -body {
    inuwel::worst_sigma {}
} -returnCodes error -match glob -result {*no sigma margins*}

puts "sweep files"

test sweeps-1 {two appended sweeps} -body {
    set blocks [inuwel::read_sweeps [file join $cases sweeps_ok.txt] 3]
    list [llength $blocks] [dict get [lindex $blocks 1] v(out0)]
} -result {2 {1.10000000e+00 6.00000000e-01 1.00000000e-01}}

test sweeps-2 {a sweep cut short fails} -body {
    inuwel::read_sweeps [file join $cases sweeps_cut.txt] 3
} -returnCodes error -match glob -result {*does not hold 3 numbers*}

test sweeps-3 {a garbled number fails} -body {
    inuwel::read_sweeps [file join $cases sweeps_garbled.txt] 3
} -returnCodes error -match glob -result {*not numeric*}

test sweeps-4 {a sweep of the wrong length fails} -body {
    inuwel::read_sweeps [file join $cases sweeps_ok.txt] 4
} -returnCodes error -match glob -result {*holds 3 points, not 4*}

test sweeps-5 {a missing file fails} -body {
    inuwel::read_sweeps [file join $cases no_such_sweeps.txt] 3
} -returnCodes error -match glob -result {*no sweep file*}

puts "lobes and trips from sweeps"

# Read sweep of two ideal inverters on 1 V, switching at the given inputs
proc read_block {first second} {
    set block [dict create v(in) {} v(out0) {} v(out1) {}]
    for {set i 0} {$i <= 1000} {incr i} {
        set vin [expr {$i / 1000.0}]
        dict lappend block v(in) $vin
        dict lappend block v(out0) [expr {$vin < $first ? 1.0 : 0.0}]
        dict lappend block v(out1) [expr {$vin < $second ? 1.0 : 0.0}]
    }
    return $block
}

test lobes-1 {unequal lobes keep their order} -body {
    lassign [inuwel::read_lobes [read_block 0.4 0.55]] first second
    list [near $first 400 2] [near $second 550 2]
} -result {ok ok}

test lobes-2 {swapped inverters swap the lobes} -body {
    lassign [inuwel::read_lobes [read_block 0.55 0.4]] first second
    list [near $first 550 2] [near $second 400 2]
} -result {ok ok}

# Write sweep along the path, the bl side flipping at one bit-line voltage and the blb side at another
proc write_block {path bl_trip blb_trip} {
    set block [dict create v(blw) {} v(blbw) {} v(xwrite.q) {} v(xwrite.qb) {}]
    set q 1
    set at 0
    foreach segment $path {
        lassign $segment points bl_from bl_to blb_from blb_to
        set first [expr {$at == 0 ? 0 : 1}]
        for {set i $first} {$i <= $points} {incr i} {
            set bl [expr {$bl_from + ($bl_to - $bl_from) * $i / double($points)}]
            set blb [expr {$blb_from + ($blb_to - $blb_from) * $i / double($points)}]
            if {$q && $bl < $bl_trip} {
                set q 0
            } elseif {!$q && $blb < $blb_trip} {
                set q 1
            }
            dict lappend block v(blw) $bl
            dict lappend block v(blbw) $blb
            dict lappend block v(xwrite.q) [expr {$q ? 1.14 : 0.0}]
            dict lappend block v(xwrite.qb) [expr {$q ? 0.0 : 1.14}]
        }
        incr at $points
    }
    return $block
}

test trips-1 {each side's trip, the bl side higher} -body {
    set path [inuwel::write_path 1.14]
    lmap trip [inuwel::write_trips [write_block $path 0.3011 0.2011] $path 1.14] {format %.0f $trip}
} -result {301 201}

test trips-2 {each side's trip, the blb side higher} -body {
    set path [inuwel::write_path 1.14]
    lmap trip [inuwel::write_trips [write_block $path 0.2011 0.3011] $path 1.14] {format %.0f $trip}
} -result {201 301}

test trips-3 {a trip above the fine ramp fails} -body {
    set path [inuwel::write_path 1.14]
    inuwel::write_trips [write_block $path 0.75 0.3] $path 1.14
} -returnCodes error -match glob -result {*above the fine ramp*}

test trips-4 {a cell that is never written fails} -body {
    set path [inuwel::write_path 1.14]
    inuwel::write_trips [write_block $path -1 0.3] $path 1.14
} -returnCodes error -match glob -result {*never falls*}

test trips-5 {the path's points match its sweep} -body {
    set path [inuwel::write_path 1.14]
    list [inuwel::path_points $path] [llength [dict get [write_block $path 0.3 0.3] v(blw)]]
} -result {681 681}

test trips-6 {a path run below ground reads a trip below ground on either side} -body {
    set path [inuwel::write_path 1.14 -0.3]
    list [lmap trip [inuwel::write_trips [write_block $path -0.0711 -0.1211] $path 1.14] {format %.0f $trip}] \
        [lmap trip [inuwel::write_trips [write_block $path -0.1211 -0.0711] $path 1.14] {format %.0f $trip}]
} -result {{-71 -121} {-121 -71}}

test trips-7 {the path below ground starts by writing a one from the low end, and has the points of its longer ramps} -body {
    set path [inuwel::write_path 1.14 -0.3]
    list [lindex $path 0] [lindex $path 2] [inuwel::path_points $path] [inuwel::path_points [inuwel::write_path 1.14]]
} -result {{20 1.14 1.14 -0.3 1.14} {450 0.6 -0.3 1.14 1.14} 981 681}

test trips-8 {a low end at or above the fine ramp's top, or garbled, fails} -body {
    list [catch {inuwel::write_path 1.14 0.7} one] $one [catch {inuwel::write_path 1.14 -0.x} two]
} -match glob -result {1 {*not below the fine ramp*} 1}

puts "mismatch header"

test mismatch-1 {the corner's MOS sections become their mismatch twins, without a seed} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
} -body {
    set text [inuwel::mismatch_header]
    list [regexp {cornerMOSlv\.lib mos_ss_mismatch\n} $text] [regexp {cornerMOShv\.lib mos_ss_mismatch\n} $text] [regexp {seed=} $text] [regexp {res_wcs\n} $text]
} -result {1 1 0 1}

test mismatch-2 {a header without a MOS corner fails} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_no_mos.spice]
} -body {
    inuwel::mismatch_header
} -returnCodes error -match glob -result {*names no MOS corner*}

test mismatch-3 {no word-line level fails before any simulation} -body {
    inuwel::mismatch_margins check {}
} -returnCodes error -match glob -result {*no word-line level*}

test mismatch-4 {a garbled level fails before any simulation} -body {
    inuwel::mismatch_margins check {1.1 1.1V}
} -returnCodes error -match glob -result {*not a number*}

test mismatch-5 {a kind other than read or write fails before any simulation} -body {
    inuwel::mismatch_margins check {1.1} -kind snm
} -returnCodes error -match glob -result {*neither read nor write*}

puts "points that set k"

# Margins of codes 8 and 9 at both supplies, read falling and write rising with the level
proc point_margins {} {
    return [dict create \
        {8 0.95} {level_mv 1057.8 rsnm_mv 275.2 write_trip_mv 259.4} \
        {8 1.05} {level_mv 1099.3 rsnm_mv 259.6 write_trip_mv 303.3} \
        {9 0.95} {level_mv 1070.1 rsnm_mv 270.5 write_trip_mv 275.1} \
        {9 1.05} {level_mv 1105.3 rsnm_mv 257.4 write_trip_mv 313.0}]
}

test points-1 {the read point is the highest level and the write point the lowest} -body {
    inuwel::setting_points [point_margins] {8 9}
} -result {read {9 1.05} write {8 0.95}}

test points-2 {a set of one code picks between its two supplies} -body {
    inuwel::setting_points [point_margins] {9}
} -result {read {9 1.05} write {9 0.95}}

test points-3 {the lowest margin wins in either order of the codes and of the dict} -body {
    set reversed [dict create]
    foreach key [lreverse [dict keys [point_margins]]] {
        dict set reversed $key [dict get [point_margins] $key]
    }
    list [inuwel::setting_points $reversed {9 8}] [inuwel::setting_points [point_margins] {9 8}]
} -result {{read {9 1.05} write {8 0.95}} {read {9 1.05} write {8 0.95}}}

test points-4 {a code without margins fails} -body {
    inuwel::setting_points [point_margins] {8 10}
} -returnCodes error -match glob -result {*no margins of code 10*}

test points-5 {a garbled margin fails} -body {
    set margins [point_margins]
    dict set margins {9 1.05} rsnm_mv 25x
    inuwel::setting_points $margins {8 9}
} -returnCodes error -match glob -result {*not a number*}

test points-6 {a margin without a write trip fails} -body {
    set margins [point_margins]
    dict unset margins {8 0.95} write_trip_mv
    inuwel::setting_points $margins {8 9}
} -returnCodes error -match glob -result {*no write_trip_mv*}

test points-7 {no codes fails} -body {
    inuwel::setting_points [point_margins] {}
} -returnCodes error -match glob -result {*no code*}

puts "grid of levels"

# Grid whose means rise 1 mV and sigmas 0.1 mV for every 10 mV of level
proc grid {levels} {
    lmap level $levels {
        set rise [expr {($level - 1.0) * 100}]
        list $level [expr {250 - $rise}] [expr {12 + 0.1 * $rise}] [expr {260 - $rise}] 12 [expr {250 + $rise}] 20 [expr {255 + $rise}] 20
    }
}

test grid-1 {a level between grid points is interpolated} -body {
    lmap value [inuwel::grid_sides [grid {1.0 1.02 1.04}] 1.03] {format %.2f $value}
} -result {247.00 12.30 257.00 12.00 253.00 20.00 258.00 20.00}

test grid-2 {an unsorted grid gives the same result} -body {
    lmap value [inuwel::grid_sides [grid {1.04 1.0 1.02}] 1.03] {format %.2f $value}
} -result {247.00 12.30 257.00 12.00 253.00 20.00 258.00 20.00}

test grid-3 {a level on a grid point and at both ends} -body {
    list [lindex [inuwel::grid_sides [grid {1.0 1.02 1.04}] 1.02] 0] [lindex [inuwel::grid_sides [grid {1.0 1.02 1.04}] 1.0] 0] [lindex [inuwel::grid_sides [grid {1.0 1.02 1.04}] 1.04] 0]
} -result {248.0 250.0 246.0}

test grid-4 {a level outside the grid fails} -body {
    inuwel::grid_sides [grid {1.0 1.02 1.04}] 1.05
} -returnCodes error -match glob -result {*outside the grid*}

test grid-5 {a garbled row fails} -body {
    inuwel::grid_sides [list {1.0 250 12 260 12 250 20 255 20} {1.02 248 12 x 12 252 20 257 20}] 1.01
} -returnCodes error -match glob -result {*not a number*}

test grid-6 {a short row fails} -body {
    inuwel::grid_sides [list {1.0 250 12 260 12 250 20 255 20} {1.02 248 12 12 252 20 257 20}] 1.01
} -returnCodes error -match glob -result {*four means and sigmas*}

test grid-7 {k from the grid, read falling and write rising with the level} -body {
    set low [inuwel::grid_k [grid {1.0 1.02 1.04}] 1.0 200]
    set high [inuwel::grid_k [grid {1.0 1.02 1.04}] 1.04 200]
    list [near [dict get $low read k_1] [expr {130 / 12.0}] 1e-9] [near [dict get $low write k_1] 5 1e-9] \
        [expr {[dict get $high read k] < [dict get $low read k]}] [expr {[dict get $high write k] > [dict get $low write k]}]
} -result {ok ok 1 1}

test grid-8 {a held-equivalent depth adds to both write sides and leaves the reads alone} -body {
    set plain [inuwel::grid_k [grid {1.0 1.02 1.04}] 1.0 200]
    set assisted [inuwel::grid_k [grid {1.0 1.02 1.04}] 1.0 200 100]
    list [near [dict get $assisted write k_1] 10 1e-9] [near [dict get $assisted write k_2] 10.25 1e-9] \
        [near [dict get $assisted write mean_1] [expr {[dict get $plain write mean_1] + 100}] 1e-9] \
        [expr {[dict get $assisted read k] == [dict get $plain read k]}]
} -result {ok ok ok 1}

test grid-9 {a depth of half as much adds half as much k} -body {
    set half [inuwel::grid_k [grid {1.0 1.02 1.04}] 1.0 200 50]
    near [dict get $half write k_1] 7.5 1e-9
} -result ok

test grid-10 {a negative or garbled depth fails} -body {
    list [catch {inuwel::grid_k [grid {1.0 1.02 1.04}] 1.0 200 -20} one] $one [catch {inuwel::grid_k [grid {1.0 1.02 1.04}] 1.0 200 1o0} two]
} -match glob -result {1 {*negative*} 1}

test grid-11 {k from a grid of write draws alone matches the full grid's write k} -body {
    set full [grid {1.0 1.02 1.04}]
    set writes [lmap row $full {list [lindex $row 0] {*}[lrange $row 5 8]}]
    set alone [inuwel::write_grid_k $writes 1.03 200 40]
    set both [dict get [inuwel::grid_k $full 1.03 200 40] write]
    list [near [dict get $alone k] [dict get $both k] 1e-12] [near [dict get $alone k_1] [expr {(253 + 40 - 150) / 20.0}] 1e-9]
} -result {ok ok}

test grid-12 {a write grid row of the full grid's width fails} -body {
    inuwel::write_grid_k [grid {1.0 1.02 1.04}] 1.03 200
} -returnCodes error -match glob -result {*two means and sigmas*}

cleanupTests
