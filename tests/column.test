# Column measurements

package require tcltest
namespace import tcltest::*
package require inuwel

# A test that passes at and above a known threshold, and records where it was asked
proc above {threshold level} {
    lappend ::asked $level
    expr {$level >= $threshold}
}

test bisect-1 {finds a known threshold within its last step} -body {
    set found [inuwel::bisect 0.3 1.2 8 {above 0.8}]
    list [expr {$found >= 0.8}] [expr {$found - 0.8 <= 0.9 / 256}]
} -result {1 1}

test bisect-2 {a threshold near the low end is not taken for one near the high end} -body {
    set low [inuwel::bisect 0.3 1.2 8 {above 0.35}]
    set high [inuwel::bisect 0.3 1.2 8 {above 1.15}]
    list [format %.3f $low] [format %.3f $high]
} -result {0.353 1.151}

test bisect-3 {asks the high end, the low end, then exactly the number of steps} -body {
    set ::asked {}
    inuwel::bisect 0 1 5 {above 0.6}
    list [lrange $::asked 0 1] [llength $::asked]
} -result {{1 0} 7}

test bisect-4 {a test that fails at the high end fails with its own code} -body {
    catch {inuwel::bisect 0.3 1.2 8 {above 2}} message options
    list $message [dict get $options -errorcode]
} -result {{the test fails at the high end 1.2} {INUWEL BISECT HIGH}}

test bisect-5 {a test that passes at the low end fails} -body {
    inuwel::bisect 0.3 1.2 8 {above 0}
} -returnCodes error -match glob -result {*passes at the low end*}

test bisect-6 {a reversed range fails} -body {
    inuwel::bisect 1.2 0.3 8 {above 0.8}
} -returnCodes error -match glob -result {*not above the low end*}

test bisect-7 {a garbled step count fails} -body {
    inuwel::bisect 0.3 1.2 eight {above 0.8}
} -returnCodes error -match glob -result {*whole number of steps*}

test bisect-8 {a test that answers neither 1 nor 0 fails} -body {
    inuwel::bisect 0.3 1.2 8 {format maybe}
} -returnCodes error -match glob -result {*not 1 or 0*}

# Stored cells and their q waveforms
set stored [dict create xrow0 1 xcol1 0 xcol2 1]
set waves [dict create \
    v(xcolumn.xrow0.q) {{0 1.2} {1e-9 0.0}} \
    v(xcolumn.xcol1.q) {{0 0.0} {1e-9 0.1}} \
    v(xcolumn.xcol2.q) {{0 1.2} {1e-9 0.5}}]

test lost-1 {finds the cell that crossed half the supply, and skips the exception} -body {
    inuwel::lost_cells $waves $stored 0.6 xcolumn xrow0
} -result xcol2

test lost-2 {without the exception the written cell counts too} -body {
    inuwel::lost_cells $waves $stored 0.6 xcolumn
} -result {xrow0 xcol2}

test lost-3 {a missing cell fails} -body {
    inuwel::lost_cells $waves [dict create xcol3 1] 0.6 xcolumn
} -returnCodes error -match glob -result {*no v(xcolumn.xcol3.q)*}

test lost-4 {the instance names the nodes} -body {
    set array_waves [dict create]
    dict for {node samples} $waves {
        dict set array_waves [string map {xcolumn xarray} $node] $samples
    }
    list [inuwel::lost_cells $array_waves $stored 0.6 xarray xrow0] [catch {inuwel::lost_cells $array_waves $stored 0.6 xcolumn}]
} -result {xcol2 1}

test deck-1 {a column run is a write or a read} -body {
    inuwel::column_deck erase 1.0 1000 $stored
} -returnCodes error -match glob -result {*not 'erase'*}

puts "unselected cells' moves"

set move_stored [dict create xrow0 1 xcol1 0 xcol2 1]
set move_waves [dict create \
    v(xcolumn.xrow0.q) {{0 1.2} {1e-9 0.0}} v(xcolumn.xrow0.qb) {{0 0.0} {1e-9 1.2}} \
    v(xcolumn.xcol1.q) {{0 0.0} {1e-9 0.03}} v(xcolumn.xcol1.qb) {{0 1.2} {1e-9 1.19}} \
    v(xcolumn.xcol2.q) {{0 1.2} {1e-9 1.15}} v(xcolumn.xcol2.qb) {{0 0.0} {1e-9 0.02}}]

test move-1 {the largest move of an unselected node from its rail, the written cell left out} -body {
    lassign [inuwel::disturbance $move_waves $move_stored 1.2 xcolumn xrow0] move where
    list [format %.1f $move] $where
} -result {50.0 xcol2.q}

test move-2 {the move of a low node counts upward, of a high node downward} -body {
    set waves [dict replace $move_waves v(xcolumn.xcol2.q) {{0 1.2} {1e-9 1.2}} v(xcolumn.xcol1.q) {{0 0.0} {1e-9 0.08}}]
    lassign [inuwel::disturbance $waves $move_stored 1.2 xcolumn xrow0] move where
    list [format %.1f $move] $where
} -result {80.0 xcol1.q}

test move-3 {without the exception the written cell's flip is the largest move} -body {
    lindex [inuwel::disturbance $move_waves $move_stored 1.2 xcolumn] 1
} -result {xrow0.q}

test move-4 {a missing node fails} -body {
    inuwel::disturbance [dict remove $move_waves v(xcolumn.xcol1.qb)] $move_stored 1.2 xcolumn xrow0
} -returnCodes error -match glob -result {*no v(xcolumn.xcol1.qb)*}

test move-5 {a garbled level fails} -body {
    inuwel::disturbance [dict replace $move_waves v(xcolumn.xcol1.qb) {{0 1.2} {1e-9 1.x}}] $move_stored 1.2 xcolumn xrow0
} -returnCodes error -match glob -result {*not a number*}

test deck-2 {a column run has a base or an assist mode} -body {
    inuwel::column_deck write 1.0 1000 $stored -mode turbo
} -returnCodes error -match glob -result {*neither base nor assist*}

test deck-3 {a boost time outside the write time fails} -body {
    list [catch {inuwel::column_deck write 1.0 1000 $stored -mode assist -boost 2.5} one] $one \
        [catch {inuwel::column_deck write 1.0 1000 $stored -mode assist -boost 0} two]
} -match glob -result {1 {*does not lie within the write time*} 1}

puts "recorded depths"

proc with_depths {depths body} {
    set saved [expr {[info exists inuwel::assist_depth::depths] ? $inuwel::assist_depth::depths : {}}]
    set inuwel::assist_depth::depths $depths
    set code [catch {uplevel 1 $body} result]
    set inuwel::assist_depth::depths $saved
    return -code $code $result
}

test depth-1 {the depth of a corner, temperature, VDD and VSM, each key written its own way} -body {
    with_depths {{tt -40 0.95 1.14} 96.5 {tt -40 0.95 1.26} 104.0 {ss 125 0.95 1.14} 88.0} {
        list [inuwel::held_depth tt -40 0.95 1.14] [inuwel::held_depth tt -40.0 0.950 1.26] [inuwel::held_depth ss 125 0.95 1.140]
    }
} -result {96.5 104.0 88.0}

test depth-2 {a corner or VSM without a depth fails} -body {
    with_depths {{tt -40 0.95 1.14} 96.5} {
        list [catch {inuwel::held_depth nokit -40 0.95 1.14} one] $one [catch {inuwel::held_depth tt -40 0.95 1.2} two] $two
    }
} -match glob -result {1 {*no depth of nokit*} 1 {*VSM 1.2 V}}

test depth-3 {a negative or garbled depth fails} -body {
    with_depths {{tt -40 0.95 1.14} -3.0 {tt 125 0.95 1.14} 9x} {
        list [catch {inuwel::held_depth tt -40 0.95 1.14} one] $one [catch {inuwel::held_depth tt 125 0.95 1.14} two] $two
    }
} -match glob -result {1 {*below zero} 1 {*not a number*}}

cleanupTests
