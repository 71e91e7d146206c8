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

cleanupTests
